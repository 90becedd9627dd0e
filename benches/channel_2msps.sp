nep-monitor-adc channel at 2 MS/s, six frames after reset
.option num_threads=1
.include ../spice/channel.spice

* frame timing at 400 MHz
* RST_N and START rise at 301 ns, a quarter tick before the clock edge at 301.25 ns. Two
* edges release the reset and two more pass START, so tick 0 of frame 1 begins on the edge
* at 311.25 ns. The deck prints where cal falls at tick 8 of frames 1 and 6 against this.
.param tclk=2.5n trst=301n tfr=311.25n tframe=500n
* Every node starts at 0 V and the supply and references ramp up in 20 ns. The bootstrap
* capacitors and the held gates have no operating point of their own, so the run begins
* at power-up rather than from a DC solution.
.param tramp=20n
* burst charges of frames 1 to 6
.param q1=490f q2=10f q3=298f q4=106f q5=394f q6=202f
* each burst is a trapezoid inside INT (ticks 32-111, 80 to 280 ns into the frame):
* 1 ns edges, 190 ns top, so its charge is I x 191 ns
.param tburst=190n tedge=1n tarea=191n tin=85n

* supply and references through their pins
vvdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_s vdd 0.5
vvref2 vref2_s 0 pwl(0 0 {tramp} 0.6)
rvref2 vref2_s vref2 50
vvrefp vrefp_s 0 pwl(0 0 {tramp} 1.1)
rvrefp vrefp_s vrefp 50
vvrefn vrefn_s 0 pwl(0 0 {tramp} 0.1)
rvrefn vrefn_s vrefn 50
vtpin tpin_s 0 pwl(0 0 {tramp} 1.1)
rtpin tpin_s tpin 50
* tester load on the analog test pin
catest atest 0 50p

* photodiode: 0.5 pF, 1 nA dark current, one burst in each frame
cpd pd 0 0.5p
idark pd 0 1n
ib1 pd 0 pulse(0 {q1/tarea} {tfr+0*tframe+tin} {tedge} {tedge} {tburst} 10)
ib2 pd 0 pulse(0 {q2/tarea} {tfr+1*tframe+tin} {tedge} {tedge} {tburst} 10)
ib3 pd 0 pulse(0 {q3/tarea} {tfr+2*tframe+tin} {tedge} {tedge} {tburst} 10)
ib4 pd 0 pulse(0 {q4/tarea} {tfr+3*tframe+tin} {tedge} {tedge} {tburst} 10)
ib5 pd 0 pulse(0 {q5/tarea} {tfr+4*tframe+tin} {tedge} {tedge} {tburst} 10)
ib6 pd 0 pulse(0 {q6/tarea} {tfr+5*tframe+tin} {tedge} {tedge} {tburst} 10)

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
vtest test_s 0 0
rtest test_s test_a 50
ctest test_a 0 50f

* sequencer through d_cosim
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=1e-12
* One threshold for both levels: a band between them gives X on every clock edge, and Icarus
* counts 0 to X and X to 1 as two rising edges, so the sequencer skipped ticks.
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model todrive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50p t_fall=50p
aadc [clk_a rstn_a start_a test_a dec] [clk_d rstn_d start_d test_d dec_d] tobits
aseq [clk_d rstn_d start_d test_d dec_d]
+ [cal_d rst_d intg_d dump_d samp_d chg_d bottom_d eq_d park_d shp_d shn_d jp_d jn_d dp_d dn_d alt_d cmp_d inj_d atg_d ped_d
+ valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] seq
adac [cal_d rst_d intg_d dump_d samp_d chg_d bottom_d eq_d park_d shp_d shn_d jp_d jn_d dp_d dn_d alt_d cmp_d inj_d atg_d ped_d]
+ [cal_o rst_o intg_o dump_o samp_o chg_o bottom_o eq_o park_o shp_o shn_o jp_o jn_o dp_o dn_o alt_o cmp_o inj_o atg_o ped_o] todrive
adacc [valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] todrive

* logic outputs drive the channel through 1 kohm, about a small standard cell
rcal cal_o cal 1k
rrst rst_o rst 1k
rintg intg_o intg 1k
rdump dump_o dump 1k
rsamp samp_o samp 1k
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
rcmp cmp_o cmp 1k
rinj inj_o inj 1k
ratg atg_o atg 1k
rped ped_o ped 1k
cdec dec 0 5f

xch vdd 0 pd vref2 vrefp vrefn tpin atest
+ cal rst intg dump samp chg bottom eq park shp shn jp jn dp dn alt cmp inj atg ped dec channel

* frame timing and burst charges for the control block
btclk tclk_v 0 v={tclk*1e9}
rtclk tclk_v 0 1meg
btfr tfr_v 0 v={tfr*1e9}
rtfr tfr_v 0 1meg
btframe tframe_v 0 v={tframe*1e9}
rtframe tframe_v 0 1meg
btrst trst_v 0 v={trst*1e9}
rtrst trst_v 0 1meg
bq1 q1_v 0 v={q1*1e15}
bq2 q2_v 0 v={q2*1e15}
bq3 q3_v 0 v={q3*1e15}
bq4 q4_v 0 v={q4*1e15}
bq5 q5_v 0 v={q5*1e15}
bq6 q6_v 0 v={q6*1e15}

.control
set num_threads=1
save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cal_o)
+ v(tclk_v) v(tfr_v) v(tframe_v) v(trst_v) v(q1_v) v(q2_v) v(q3_v) v(q4_v) v(q5_v) v(q6_v)
tran 0.05n 3.31u 0 0.5n uic
let tclk = v(tclk_v)[0]*1e-9
let tfr = v(tfr_v)[0]*1e-9
let tframe = v(tframe_v)[0]*1e-9
let trst = v(trst_v)[0]*1e-9

* tick 0 of frames 1 and 6 from cal's fall at tick 8, after the one-tick refresh
meas tran tcal_first when v(cal_o)=0.6 fall=2 td=$&trst
meas tran tcal_last when v(cal_o)=0.6 fall=last
let offset_first = (tcal_first - 8*tclk - tfr)*1e9
let offset_last = (tcal_last - 8*tclk - tfr - 5*tframe)*1e9
echo "tick0_offset_ns = $&offset_first"
echo "tick0_offset_6_ns = $&offset_last"

* codes at tick 198 of each frame
let f = 0
while f < 6
  let tcode = tfr + f*tframe + 198*tclk
  let code = 0
  let weight = 1
  foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    meas tran vbit find v($bit) at=$&tcode
    if vbit > 0.6
      let code = code + weight
    end
    let weight = weight * 2
  end
  let frame = f + 1
  echo "code_$&frame = $&code"
  let f = f + 1
end

* burst charges as simulated
foreach frame 1 2 3 4 5 6
  let charge = v(q{$frame}_v)[0]
  echo "charge_fc_$frame = $&charge"
end
.endc
.end
