Transfer settling of a 0.15 V OUT step in the channel
.option num_threads=1
.include ../spice/channel.spice

* supply and references through their pins, from power-up
* VREFP and VREFN sit 0.25 V about VREF2, so that P and N leave REL 0.25 V from SUM as in
* bit 2 after FORCE. A share then puts 0.125 V on T and its transfer moves OUT by 0.15 V.
.param tramp=20n
vvdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_s vdd 0.5
vvref2 vref2_s 0 pwl(0 0 {tramp} 0.6)
rvref2 vref2_s vref2 50
vvrefp vrefp_s 0 pwl(0 0 {tramp} 0.85)
rvrefp vrefp_s vrefp 50
vvrefn vrefn_s 0 pwl(0 0 {tramp} 0.35)
rvrefn vrefn_s vrefn 50
vtpin tpin_s 0 pwl(0 0 {tramp} 1.1)
rtpin tpin_s tpin 50
catest atest 0 50p
cpd pd 0 0.5p

* phases, 5 ns ticks with 50 ps edges through 1 kohm as from the sequencer
* Idle holds CAL with T parked until 300 ns. The tick before the frame opens cal, park and
* samp so that their boosts charge. The frame then runs CAL (305 ns), RST (350 ns), REL
* (380 ns) and CDS (390 ns). P shares with T at 420 ns, and T transfers onto Cf from 435 ns.
* N shares at 600 ns and T transfers from 615 ns, which brings OUT back up.
vcal cal_s 0 pwl(0 {vdd} 300n {vdd} 300.05n 0 305n 0 305.05n {vdd} 345n {vdd} 345.05n 0)
vrst rst_s 0 pwl(0 0 350n 0 350.05n {vdd} 380n {vdd} 380.05n 0)
vchg chg_s 0 pwl(0 {vdd} 380n {vdd} 380.05n 0)
vpark park_s 0 pwl(0 {vdd} 300n {vdd} 300.05n 0 305n 0 305.05n {vdd} 380n {vdd} 380.05n 0
+ 435n 0 435.05n {vdd} 595n {vdd} 595.05n 0 615n 0 615.05n {vdd})
veq eq_s 0 pwl(0 0 385n 0 385.05n {vdd})
vsamp samp_s 0 pwl(0 {vdd} 300n {vdd} 300.05n 0 305n 0 305.05n {vdd} 345n {vdd} 345.05n 0
+ 390n 0 390.05n {vdd} 420n {vdd} 420.05n 0)
vshp shp_s 0 pwl(0 0 420n 0 420.05n {vdd} 430n {vdd} 430.05n 0)
vshn shn_s 0 pwl(0 0 600n 0 600.05n {vdd} 610n {vdd} 610.05n 0)
vdump dump_s 0 {vdd}
rcal cal_s cal 1k
rrst rst_s rst 1k
rchg chg_s chg 1k
rpark park_s park 1k
req eq_s eq 1k
rsamp samp_s samp 1k
rshp shp_s shp 1k
rshn shn_s shn 1k
rdump dump_s dump 1k
vlow low 0 0

xch vdd 0 pd vref2 vrefp vrefn tpin atest
+ cal rst low dump samp chg eq park shp shn low low low low low low low low low dec channel
cdec dec 0 5f

.control
set num_threads=1
save v(xch.out) v(xch.sum) v(vref2)
tran 0.1n 790n 0 1n uic

* Residuals are differences in uV, since meas keeps about six digits. The final level is
* read 150 ns into each transfer, after the booster's slow tail has faded.
let out_uv = (v(xch.out) - 0.6)*1e6
let worst = 0
foreach start 435n 615n
  let t0 = $start
  let t20 = t0 + 20e-9
  let t25 = t0 + 25e-9
  let tend = t0 + 150e-9
  meas tran before_uv find out_uv at=$&t0
  meas tran at20_uv find out_uv at=$&t20
  meas tran at25_uv find out_uv at=$&t25
  meas tran final_uv find out_uv at=$&tend
  let step_mv = (final_uv - before_uv)*1e-3
  let left20_mv = (at20_uv - final_uv)*1e-3
  let left25_mv = (at25_uv - final_uv)*1e-3
  echo "transfer from $start: step $&step_mv mV, left $&left20_mv mV at 20 ns and $&left25_mv mV at 25 ns"
  if abs(step_mv) < 120 or abs(step_mv) > 180
    echo error: the transfer step is $&step_mv mV, not about 150 mV
    quit 1
  end
  let worst = max(worst, abs(left25_mv))
end
echo "transfer_settle_mv = $&worst"
.endc
.end
