Transfer settling of a 0.15 V OUT step in the channel
.option num_threads=1
.include ../spice/channel.spice

* frame timing, as in the channel deck
* tick 0 of frame 1 begins on clock edge 64, at tfr
.param tclk=5n trst=301n tfr=322.5n
.param tramp=20n
* Bit 2 transfers T onto Cf in ticks 119 to 123, so its 25 ns end where park would open.
.param ktx=119
.param tstall=150n
* Stop the clock after the edge of tick 123 and resume it 150 ns later, so that park stays
* closed and OUT can be read at its final level. Up to that edge every control comes from
* the sequencer, and only this hold of park differs from the channel's frame.
.param nclk1={64+ktx+5}
* rest of frame 1, then frame 2 up to its tick 123
.param nclk2=200
.param tfr2={tfr+200*tclk+tstall}
.csparam tx1={tfr+ktx*tclk}
.csparam tx2={tfr2+ktx*tclk}
.csparam tstop={tfr2+ktx*tclk+tstall+2n}
* Frame 1 has no burst, so bit 1 decides low and bit 2 shares N (OUT rises). Frame 2 has
* 400 fC, so bit 1 decides high and bit 2 shares P (OUT falls). A 300 fC burst would read
* only 0.27 V on Cf at cap wcs, under the 0.28 V that FORCE and the pedestal leave.
.param qburst=400
.param tburst=384n tedge=1n tarea=385n tin=170n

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

* photodiode: 0.5 pF, 1 nA dark current, one burst in frame 2
cpd pd 0 0.5p
idark pd 0 1n
ib2 pd 0 pulse(0 {qburst*1e-15/tarea} {tfr2+tin} {tedge} {tedge} {tburst} 10)

* clock from the tester, 50 ohm and 100 ps edges, stopped in each tick 123
vclk1 clk_1 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk} {nclk1})
vclk2 clk_s clk_1 pulse(0 {vdd} {tclk/2+nclk1*tclk+tstall} 100p 100p {tclk/2-100p} {tclk} {nclk2})
rclk clk_s clk_a 50
cclk clk_a 0 100f

* controls from the tester
vrstn rstn_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrstn rstn_s rstn_a 50
crstn rstn_a 0 50f
vstart start_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rstart start_s start_a 50
cstart start_a 0 50f
vtest test_s 0 0
rtest test_s test_a 50
ctest test_a 0 50f

* sequencer through d_cosim, as in the channel deck
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=1e-12
* One threshold for both levels, because a band between them gives X on every clock edge.
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model todrive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50p t_fall=50p
aadc [clk_a rstn_a start_a test_a dec] [clk_d rstn_d start_d test_d dec_d] tobits
aseq [clk_d rstn_d start_d test_d dec_d]
+ [cal_d rst_d intg_d dump_d samp_d chg_d bottom_d eq_d park_d shp_d shn_d jp_d jn_d dp_d dn_d alt_d cmp_d inj_d atg_d ped_d
+ valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] seq
adac [cal_d rst_d intg_d dump_d samp_d chg_d bottom_d eq_d park_d shp_d shn_d jp_d jn_d dp_d dn_d alt_d cmp_d inj_d atg_d ped_d]
+ [cal_o rst_o intg_o dump_o samp_o chg_o bottom_o eq_o park_o shp_o shn_o jp_o jn_o dp_o dn_o alt_o cmp_o inj_o atg_o ped_o] todrive
adacc [valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] todrive

* logic outputs drive the channel through 1 kohm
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

.control
set num_threads=1
save v(xch.out) v(park) v(dp) v(dn)
tran 0.1n $&tstop 0 1n uic

* Residuals are differences in uV, since meas keeps about six digits.
let out_uv = (v(xch.out) - 0.6)*1e6
let worst = 0
let frame = 1
foreach start $&tx1 $&tx2
  let t0 = $start
  let tdis = t0 + 2.5e-9
  let t20 = t0 + 20e-9
  let t25 = t0 + 25e-9
  let tend = t0 + 150e-9

  * check the phases: park held to the end, the other reservoir discharging
  meas tran park_end find v(park) at=$&tend
  meas tran dp_on find v(dp) at=$&tdis
  meas tran dn_on find v(dn) at=$&tdis
  if park_end < 0.6
    echo error: park is open at the end of the transfer from $&t0 s
    quit 1
  end

  * read OUT
  meas tran before_uv find out_uv at=$&t0
  meas tran at20_uv find out_uv at=$&t20
  meas tran at25_uv find out_uv at=$&t25
  meas tran final_uv find out_uv at=$&tend
  let step_mv = (final_uv - before_uv)*1e-3
  let left20_mv = (at20_uv - final_uv)*1e-3
  let left25_mv = (at25_uv - final_uv)*1e-3
  echo "transfer from $&t0 s: step $&step_mv mV, left $&left20_mv mV at 20 ns and $&left25_mv mV at 25 ns"

  * check the step: rising after an N share in frame 1, falling after a P share in frame 2
  if frame = 1
    if step_mv < 120 or step_mv > 180 or dp_on < 0.6 or dn_on > 0.6
      echo error: frame 1 should rise by about 150 mV with dp high, not $&step_mv mV
      quit 1
    end
  else
    if step_mv > -120 or step_mv < -180 or dn_on < 0.6 or dp_on > 0.6
      echo error: frame 2 should fall by about 150 mV with dn high, not $&step_mv mV
      quit 1
    end
  end
  let worst = max(worst, abs(left25_mv))
  let frame = frame + 1
end
echo "transfer_settle_mv = $&worst"
.endc
.end
