share settling of the capacitor bank
.option num_threads=1

* supply and references through 50 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vss vss 0 0
vr2 vref2_s 0 0.60
rr2 vref2_s vref2 50
* VREFN at 0.35 V so that P's tops sit 0.25 V above VREF2 after the equalize
vrn vrefn_s 0 0.35
rrn vrefn_s vrefn 50
vrp vrefp_s 0 0.85
rrp vrefp_s vrefp 50
vsum sum_s 0 0.60
rsum sum_s sum 50
xwsum sum vss cparasitic c=50f

* controls, 5 ns ticks and 50 ps edges through 100 ohm
vchg chg_s 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vbottom bottom_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpark park_s 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
veq eq_s 0 pwl(0 0 25n 0 25.05n {vdd})
vshp shp_s 0 pwl(0 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0)
rchg chg_s chg 100
rbottom bottom_s bottom 100
rpark park_s park 100
req eq_s eq 100
rshp shp_s shp 100
vlow low 0 0

* bank
xbank vdd vss sum vref2 vrefp vrefn chg bottom eq park shp low low low low low low capbank

.save v(xbank.t1) v(xbank.t2) v(xbank.t3) v(xbank.t4)
.tran 10p 40.5n

* The error is the top-plate difference left at the end of the 5 ns tick (40 ns),
* relative to the difference at its start (35 ns), worst of the pairs C1-C3 and C2-C4.
* Measure each difference as its own vector in uV, because meas keeps only seven digits of
* its result and two plate levels near 0.72 V would leave a residual of 0.
.control
set num_threads=1
run
let pair13 = (v(xbank.t1) - v(xbank.t3))*1e6
let pair24 = (v(xbank.t2) - v(xbank.t4))*1e6
let worst = 0
foreach pair pair13 pair24
  meas tran from_uv find $pair at=35n
  meas tran left_uv find $pair at=40n
  echo "share $pair: from $&from_uv uV, left $&left_uv uV"
  let worst = max(worst, abs(left_uv/from_uv))
end
meas tran start13 find pair13 at=35n
let start13 = start13*1e-6
echo "start_difference_v = $&start13"
echo "share_error = $&worst"
.endc
.end
