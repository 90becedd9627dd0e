comparator input-referred noise estimate
.option num_threads=1
.csparam half={vdd/2}
.csparam latch_level={vdd - 0.35}

* This is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
* are silent in transient. The preamplifier drives the latch's input pair, biased as during
* evaluation (tail on, drains near the precharge level through noiseless loads). The pair's output
* noise, preamplifier included, is averaged over the integration window T and referred to the
* input by the DC gain: sigma^2 = integral of S(f) sinc^2(pi f T) df / A^2, which is S / 2T A^2
* for white noise. T runs from the strobe to the point where the latch outputs have fallen by a
* PMOS threshold (0.35 V) and regeneration takes over, taken from a transient of the whole
* comparator.

* supply and bias
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vss vss 0 0
xbias vdd vss vbn vbp vcn vcp bias

* whole comparator for the integration window
vin in_s 0 0.60005
rin in_s in 1k
xcl in vss cap_cmim w=25.76u l=25.76u
vref ref_s 0 0.6
rref ref_s ref 1k
xcr ref vss cap_cmim w=25.76u l=25.76u
vclk clk_s 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
rclk clk_s clk 100
xdut vdd vss in ref clk dec vbn comparator

* preamplifier and latch input pair, drains held near 1.0 V by noiseless 100 ohm loads
vbias_in pin 0 dc 0.6 ac 1
vbias_ref pref 0 dc 0.6
vbias_drain pdrain 0 dc 1.0
xpreamp vdd vss pin pref pre_p pre_n vbn comparator_preamp
xpair vdd vss pre_p pre_n vdd int_p int_n comparator_input
rload_p int_p pdrain 100 noisy=0
rload_n int_n pdrain 100 noisy=0

.control
set num_threads=1

* integration window
save v(clk) v(xdut.out_a) v(xdut.out_b)
tran 5p 8n
let out_mean = (v(xdut.out_a) + v(xdut.out_b)) / 2
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_latch when out_mean=$&latch_level fall=1
let window = t_latch - t_clk
let window_ns = window * 1e9
set window_s = "$&window"
set window_text = "$&window_ns"

* output noise over the window, referred to the input by the gain at 1 kHz
delete all
noise v(int_p,int_n) vbias_in dec 20 1k 100g
setplot noise1
let f = frequency
let x = pi * f * $window_s
let weight = (sin(x) / x)^2
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let density = onoise_spectrum^2 * weight
let variance = integ(density)
let sigma_mv = sqrt(variance[length(variance) - 1]) / gain * 1e3
* white density at 10 MHz, point 80 of the sweep
let white_nv = inoise_spectrum[80] * 1e9

* report
echo "window_ns = $window_text"
echo "white_density_nv = $&white_nv"
echo "noise_mv_rms = $&sigma_mv"
.endc
.end
