Comparator input-referred noise, an estimate from .noise
.include {{header}}
.include {{netlist}}
.option num_threads=1
.csparam half={vdd/2}
.csparam latch_level={vdd-0.35}

* ngspice has no periodic noise analysis and its devices are silent in transient. The
* preamplifier drives the latch's input pair, biased as in evaluation with its drains held near
* the precharge level by noiseless loads. The pair's output noise is weighted by the window T
* from the strobe to the point where regeneration takes over, sigma^2 = integral of
* S(f) sinc^2(pi f T) df, and referred to the input by the gain at the lowest frequency.

* supply and bias
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
xbias vdd 0 vbn vbp vcn vcp bias

* whole comparator for the window, 50 uV overdrive, one strobe
vin in_s 0 {{in_level}}
rin in_s in 1k
xcin in 0 cap_cmim w=25.76u l=25.76u
vref ref_s 0 {{vref2}}
rref ref_s ref 1k
xcref ref 0 cap_cmim w=25.76u l=25.76u
vclk clk_s 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
rclk clk_s clk 100
xdut vdd 0 in ref clk dec vbn comparator

* preamplifier and input pair, drains near 1.0 V through noiseless 100 ohm loads
vpin pin 0 dc {{vref2}} ac 1
vpref pref 0 dc {{vref2}}
vdrain pdrain 0 dc 1.0
xpreamp vdd 0 pin pref pre_p pre_n vbn comparator_preamp
xpair vdd 0 pre_p pre_n vdd int_p int_n comparator_input
rload_p int_p pdrain 100 noisy=0
rload_n int_n pdrain 100 noisy=0

.control
set num_threads=1
set numdgt=10

* window from the strobe to the latch outputs a PMOS threshold below vdd
save v(clk) v(xdut.out_a) v(xdut.out_b)
tran 5p 8n
let out_mean = (v(xdut.out_a) + v(xdut.out_b)) / 2
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_latch when out_mean=$&latch_level fall=1
let window = t_latch - t_clk
set window_s = "$&window"
let figure_window_ns = window * 1e9
print figure_window_ns

* output noise over the window
delete all
noise v(int_p,int_n) vpin dec 20 1k 100g
setplot previous
let x = pi * frequency * $window_s
let weight = (sin(x) / x)^2
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let variance = integ(onoise_spectrum^2 * weight)
let figure_comparator_mv = sqrt(variance[length(variance) - 1]) / gain * 1e3
print figure_comparator_mv
.endc
.end
