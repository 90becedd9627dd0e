* core, extracted, cut down to the bank's units, the integrator capacitors and a few wires
.subckt core vdd vss vref2 vrefp vrefn vbn vbp vcn vcp sum out outf cal rst chg bottom eq park shp shn jp jn dp dn alt
X0 xbank_t6 xbank_b6 cap_cmim l=20u w=20u
X1 outf sum cap_cmim l=25.76u w=25.76u
X2 xbank_t2 xbank_b2 cap_cmim l=20u w=20u
X3 vss vss cap_cmim l=20u w=20u
X4 xbank_t4 vref2 cap_cmim l=20u w=20u
X5 xota_inm sum cap_cmim l=51.6u w=51.6u
X6 xbank_t1 xbank_b1 cap_cmim l=20u w=20u
X7 xbank_xs13_ct xbank_xs13_cb cap_cmim l=10u w=10u
X8 xbank_t3 vref2 cap_cmim l=20u w=20u
X9 outf vss cap_cmim l=25.76u w=25.76u
X10 xbank_t5 xbank_b5 cap_cmim l=20u w=20u
X11 sum xbank_chg_b xbank_t1 vdd sg13_lv_pmos ad=0.2375p pd=1.63u as=0.2375p ps=1.63u w=1.25u l=0.13u
X12 xbank_b1 xbank_eq_d vref2 vss sg13_lv_nmos w=2u l=0.13u
Cw0 xbank_t1 vss 1.0e-13
Cw1 xbank_t1 xbank_b1 2f
Cw2 xbank_t1 xbank_b2 0.5f
Cw3 sum xbank_t1 2.5f
Cw4 xbank_t2 vss 1.04e-13
Cw5 xbank_t3 vref2 5f
Cw6 xbank_t3 vss 9.6e-14
Cw7 xbank_t4 vss 1.01e-13
Cw8 xbank_t5 vss 1.02e-13
Cw9 xbank_t5 xbank_chg_b 1f
Cw10 xbank_t6 vss 1.03e-13
Cw11 xbank_t6 xbank_t5 0.25f
Cw12 sum vss 2.35e-13
.ends core
