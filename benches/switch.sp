bootstrapped switch: resistance, gate stress and a held-on gate
.option num_threads=1

* supply and VREF2 through their pins
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vr2 vref2_s 0 0.6
rr2 vref2_s vref2 50

* controls, 50 ps edges through 100 ohm
* Every switch turns on at 20 ns and off at 60 ns, then again from 80 ns until the end, so
* that the last stretch holds the gate on for 100 us on its boost charge alone.
ven en_s 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd})
ren en_s en 100
venb enb_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0)
renb enb_s en_b 100

* resistance at the levels each kind of switch meets
* Full boost on VREF2 from 0.35 to 1.1 V, the small boost on VREF2 from 0.1 to 0.6 V, and
* the boost on its own driven terminal from 0.1 to 0.6 V. 10 uA is forced through each
* switch from 40 ns.
va1 a1 0 0.35
va2 a2 0 0.6
va3 a3 0 0.85
va4 a4 0 1.1
va5 a5 0 0.1
va6 a6 0 0.35
va7 a7 0 0.6
va8 a8 0 0.1
va9 a9 0 0.35
va10 a10 0 0.6
xr1 a1 b1 vref2 en en_b vdd 0 bootswitch
xr2 a2 b2 vref2 en en_b vdd 0 bootswitch
xr3 a3 b3 vref2 en en_b vdd 0 bootswitch
xr4 a4 b4 vref2 en en_b vdd 0 bootswitch
xr5 a5 b5 vref2 en en_b vdd 0 bootswitch boost=7u
xr6 a6 b6 vref2 en en_b vdd 0 bootswitch boost=7u
xr7 a7 b7 vref2 en en_b vdd 0 bootswitch boost=7u
xr8 a8 b8 a8 en en_b vdd 0 bootswitch
xr9 a9 b9 a9 en en_b vdd 0 bootswitch
xr10 a10 b10 a10 en en_b vdd 0 bootswitch
rb1 b1 a1 100k
rb2 b2 a2 100k
rb3 b3 a3 100k
rb4 b4 a4 100k
rb5 b5 a5 100k
rb6 b6 a6 100k
rb7 b7 a7 100k
rb8 b8 a8 100k
rb9 b9 a9 100k
rb10 b10 a10 100k
ib1 a1 b1 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib2 a2 b2 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib3 a3 b3 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib4 a4 b4 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib5 a5 b5 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib6 a6 b6 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib7 a7 b7 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib8 a8 b8 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib9 a9 b9 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)
ib10 a10 b10 pwl(0 0 40n 0 41n 10u 59n 10u 60n 0)

* held-on switches as they stand in idle, each with its plain gate in parallel
* The CAL switch (2 um) at 0.6 V and a park switch at 0.85 V, 10 uA forced at the end.
vh1 h1 0 0.6
vh2 h2 0 0.85
xh1 h1 k1 vref2 en en_b vdd 0 bootswitch w=2u
xh2 h2 k2 vref2 en en_b vdd 0 bootswitch
xhn1 h1 en k1 0 sg13_lv_nmos w=1u l=0.13u
xhp1 h1 en_b k1 vdd sg13_lv_pmos w=1u l=0.13u
xhn2 h2 en k2 0 sg13_lv_nmos w=1u l=0.13u
xhp2 h2 en_b k2 vdd sg13_lv_pmos w=1u l=0.13u
rk1 k1 h1 100k
rk2 k2 h2 100k
ik1 h1 k1 pwl(0 0 99.9u 0 100u 10u)
ik2 h2 k2 pwl(0 0 99.9u 0 100u 10u)

* stress cases, each plate a unit capacitor with its own start level
* join in FORCE: t5 at VREF2 closed onto t6 at 0.1 V, small boost on VREF2
xcj5 j5 0 cap_cmim w=20u l=20u
xcj6 j6 0 cap_cmim w=20u l=20u
xsj j5 j6 vref2 en en_b vdd 0 bootswitch boost=7u
.ic v(j5)=0.6 v(j6)=0.1
* N half discharged from 0.1 V to VREF2, small boost on VREF2
xcdn dn 0 cap_cmim w=20u l=20u
xsdn dn vref2 vref2 en en_b vdd 0 bootswitch boost=7u
.ic v(dn)=0.1
* P half discharged from 1.07 V to VREF2, boost on VREF2
xcdp dp 0 cap_cmim w=20u l=20u
xsdp dp vref2 vref2 en en_b vdd 0 bootswitch
.ic v(dp)=1.07
* N half shared with T, 0.35 V against 0.6 V, boost on VREF2
xcsn sn 0 cap_cmim w=20u l=20u
xcst st 0 cap_cmim w=20u l=20u
xssn sn st vref2 en en_b vdd 0 bootswitch
.ic v(sn)=0.35 v(st)=0.6
* CAL after an overload: OUT near 1.1 V through the OTA's output, INM on 4 pF, boost on VREF2
vovl ovl_s 0 1.1
rovl ovl_s ovl 2k
xcovl ovl 0 cap_cmim w=25.76u l=25.76u
xcinm inm 0 cap_cmim w=51.6u l=51.6u
xscal ovl inm vref2 en en_b vdd 0 bootswitch
.ic v(inm)=0.6
* P bottom equalized from VREFN, boost on the bottom plate
xceq peq 0 cap_cmim w=20u l=20u
xseq peq vref2 peq en en_b vdd 0 bootswitch
.ic v(peq)=0.1

.control
set num_threads=1
save v(en) v(vref2) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10)
+ v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10)
+ v(xr1.g) v(xr2.g) v(xr3.g) v(xr4.g) v(xr5.g) v(xr6.g) v(xr7.g) v(xr8.g) v(xr9.g) v(xr10.g)
+ v(h1) v(h2) v(k1) v(k2) v(xh1.g) v(xh2.g)
+ v(j5) v(j6) v(xsj.g) v(dn) v(xsdn.g) v(dp) v(xsdp.g) v(sn) v(st) v(xssn.g)
+ v(ovl) v(inm) v(xscal.g) v(peq) v(xseq.g)
tran 20p 100.1u 0 2n

* resistance at 55 ns
echo measuring the on-resistance
let ron_max = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran va find v(a{$k}) at=55n
  meas tran vb find v(b{$k}) at=55n
  let ron = abs(vb - va)/10e-6/1e3
  echo "ron_kohm_$k = $&ron"
  if ron gt ron_max
    let ron_max = ron
  end
end
echo "ron_max_kohm = $&ron_max"

* gate against the lower terminal while on, and gate to bulk while off
* The gate-source and gate-drain voltages of an NMOS both fall under the gate minus the
* lower of its two terminals, so that one figure bounds them.
echo measuring gate stress in the join, discharge, share, CAL and equalize cases
let stress_max = 0
let off_max = 0
let lower = (v(j5) + v(j6) - abs(v(j5) - v(j6)))/2
let gate_over = v(xsj.g) - lower
meas tran stress_join_v max gate_over from=20n to=60n
let lower = (v(dn) + v(vref2) - abs(v(dn) - v(vref2)))/2
let gate_over = v(xsdn.g) - lower
meas tran stress_dn_v max gate_over from=20n to=60n
let lower = (v(dp) + v(vref2) - abs(v(dp) - v(vref2)))/2
let gate_over = v(xsdp.g) - lower
meas tran stress_dp_v max gate_over from=20n to=60n
let lower = (v(sn) + v(st) - abs(v(sn) - v(st)))/2
let gate_over = v(xssn.g) - lower
meas tran stress_sn_v max gate_over from=20n to=60n
let lower = (v(ovl) + v(inm) - abs(v(ovl) - v(inm)))/2
let gate_over = v(xscal.g) - lower
meas tran stress_cal_v max gate_over from=20n to=60n
let lower = (v(peq) + v(vref2) - abs(v(peq) - v(vref2)))/2
let gate_over = v(xseq.g) - lower
meas tran stress_eq_v max gate_over from=20n to=60n
foreach name stress_join_v stress_dn_v stress_dp_v stress_sn_v stress_cal_v stress_eq_v
  let value = $name
  if value gt stress_max
    let stress_max = value
  end
end
echo "stress_max_v = $&stress_max"
foreach gate xsj xsdn xsdp xssn xscal xseq
  meas tran g_off max v({$gate}.g) from=62n to=79n
  meas tran g_low min v({$gate}.g) from=62n to=79n
  let off_high = abs(g_off)
  let off_low = abs(g_low)
  if off_high gt off_max
    let off_max = off_high
  end
  if off_low gt off_max
    let off_max = off_low
  end
end
echo "gate_bulk_off_max_v = $&off_max"

* held-on gates after 100 us
echo measuring the held-on switches after 100 us
let held_max = 0
let droop_max = 0
foreach k 1 2
  meas tran vh find v(h{$k}) at=100.09u
  meas tran vk find v(k{$k}) at=100.09u
  meas tran g_early find v(xh{$k}.g) at=100n
  meas tran g_late find v(xh{$k}.g) at=99.9u
  let held = abs(vk - vh)/10e-6/1e3
  let droop = (g_early - g_late)*1e3
  echo "held_ron_kohm_$k = $&held"
  echo "held_droop_mv_$k = $&droop"
  if held gt held_max
    let held_max = held
  end
  if droop gt droop_max
    let droop_max = droop
  end
end
echo "held_ron_max_kohm = $&held_max"
echo "held_droop_max_mv = $&droop_max"
.endc
.end
