net charge left on SUM per bit cycle
.option num_threads=1
* Tighten reltol: at 1e-4 the OUT levels of a frame scatter by tens of uV between runs that
* differ only in their time steps, against 4 uV a cycle for the budget.
.option reltol=1e-5
* A 1 Tohm shunt on every node lets the operating point converge at slow. It takes less
* than 0.1 aC a cycle from SUM.
.option rshunt=1e12

* frame timing, as in the channel deck
.param tclk=5n trst=101n tfr=122.5n tframe=1u

* supply and references through their pins
* Every reference sits at VREF2, so the reservoirs carry no charge and whatever reaches Cf
* through the bit cycles is left by the switches.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvref2 vref2_s 0 0.6
rvref2 vref2_s vref2 50
vvrefp vrefp_s 0 0.6
rvrefp vrefp_s vrefp 50
vvrefn vrefn_s 0 0.6
rvrefn vrefn_s vrefn 50

* clock and controls from the tester, 50 ohm and 100 ps edges
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk_a 50
cclk clk_a 0 100f
vrstn rstn_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrstn rstn_s rstn_a 50
crstn rstn_a 0 50f
vstart start_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rstart start_s start_a 50
cstart start_a 0 50f
vtest test_a 0 0

* comparator replaced by the bench: every decision high in frame 1, low in frame 2
* Icarus under d_cosim runs one sequencer per deck, so the two decision patterns take two
* frames of one copy rather than two copies.
vdec dec_s 0 pwl(0 {vdd} {tfr+tframe+50n} {vdd} {tfr+tframe+50.1n} 0)
rdec dec_s dec 50
cdec dec 0 5f

* sequencer through d_cosim, as in the channel deck
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=1e-12
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model todrive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50p t_fall=50p
aadc [clk_a rstn_a start_a test_a dec] [clk_d rstn_d start_d test_d dec_d] tobits
aseq [clk_d rstn_d start_d test_d dec_d]
+ [cal_d rst_d intg_d dump_d samp_d chg_d bottom_d eq_d park_d shp_d shn_d jp_d jn_d dp_d dn_d alt_d cmp_d inj_d atg_d ped_d
+ valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] seq
adac [cal_d chg_d bottom_d eq_d park_d shp_d shn_d jp_d jn_d dp_d dn_d alt_d cmp_d]
+ [cal_o chg_o bottom_o eq_o park_o shp_o shn_o jp_o jn_o dp_o dn_o alt_o cmp] todrive

* logic outputs through 1 kohm
rcal cal_o cal 1k
rchg chg_o chg 1k
rbottom bottom_o bottom 1k
req eq_o eq 1k
rpark park_o park 1k
rshp shp_o shp 1k
rshn shn_o shn 1k
rjp jp_o jp 1k
rjn jn_o jn 1k
rdp dp_o dp 1k
rdn dn_o dn 1k
ralt alt_o alt 1k

* integrator and bank
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out cal vbn vbp vcn vcp ota
xbank vdd 0 sum vref2 vrefp vrefn chg bottom eq park shp shn jp jn dp dn alt capbank
xcf out sum cap_cmim w=25.76u l=25.76u
xcl out 0 cap_cmim w=25.76u l=25.76u
xwsum sum 0 cparasitic c=50f
xwout out 0 cparasitic c=50f

* corner's Cf in fF, kit formula with area and perimeter terms
bcf cf_v 0 v={25.76*25.76*cap_carea*1e15 + 4*25.76*0.04}
rcf cf_v 0 1meg

.control
set num_threads=1
save v(out) v(sum) v(cf_v)
tran 0.1n 2.11u 0 1n
let tfr = 122.5e-9
let tframe = 1e-6
let cf = v(cf_v)[0]
echo "cf_ff = $&cf"

* OUT over the strobe tick of bits 2 to 10 in each frame, in uV from VREF2
* OUT still rings from T leaving SUM a tick before, with a period near one tick, so the
* level is averaged over the strobe tick. Measure the difference from 0.6 V, because meas
* keeps only seven digits of its result.
let out_uv = (v(out) - 0.6)*1e6
let bit = 2
foreach tick 125 135 145 155 163 171 179 187 195
  let tbegin = tfr + $tick*5e-9
  let tend = tbegin + 4.9e-9
  meas tran high avg out_uv from=$&tbegin to=$&tend
  let tbegin = tbegin + tframe
  let tend = tend + tframe
  meas tran low avg out_uv from=$&tbegin to=$&tend
  echo "bit_out_high_uv_$&bit = $&high"
  echo "bit_out_low_uv_$&bit = $&low"
  let bit = bit + 1
end
.endc
.end
