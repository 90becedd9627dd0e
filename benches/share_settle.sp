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
vchg chg_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpark park_s 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
veq eq_s 0 pwl(0 0 25n 0 25.05n {vdd})
vshp shp_s 0 pwl(0 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0)
rchg chg_s chg 100
rpark park_s park 100
req eq_s eq 100
rshp shp_s shp 100
vlow low 0 0

* bank
xbank vdd vss sum vref2 vrefp vrefn chg eq park shp low low low low low low capbank

.save v(xbank.t1) v(xbank.t2) v(xbank.t3) v(xbank.t4)
.tran 10p 40.5n

* The error is the top-plate difference left at the end of the 5 ns tick (40 ns),
* relative to the difference at its start (35 ns), worst of the pairs C1-C3 and C2-C4.
.control
set num_threads=1
run
meas tran v1_start find v(xbank.t1) at=35n
meas tran v2_start find v(xbank.t2) at=35n
meas tran v3_start find v(xbank.t3) at=35n
meas tran v4_start find v(xbank.t4) at=35n
meas tran v1_end find v(xbank.t1) at=40n
meas tran v2_end find v(xbank.t2) at=40n
meas tran v3_end find v(xbank.t3) at=40n
meas tran v4_end find v(xbank.t4) at=40n
let error13 = abs(v1_end - v3_end) / abs(v1_start - v3_start)
let error24 = abs(v2_end - v4_end) / abs(v2_start - v4_start)
let start13 = v1_start - v3_start
let worst = max(error13, error24)
echo "start_difference_v = $&start13"
echo "share_error = $&worst"
.endc
.end
