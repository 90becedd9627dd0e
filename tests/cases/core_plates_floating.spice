* flat core, known plate parasitics and two untied pieces of shield metal
.subckt core vdd vss vref2 sum out outf
X0 xbank_t1 xbank_b1 cap_cmim l=20u w=20u
X1 xbank_t2 xbank_b2 cap_cmim l=20u w=20u
X2 xbank_t3 vref2 cap_cmim l=20u w=20u
X3 xbank_t4 vref2 cap_cmim l=20u w=20u
X4 xbank_t5 xbank_b5 cap_cmim l=20u w=20u
X5 xbank_t6 xbank_b6 cap_cmim l=20u w=20u
X6 outf sum cap_cmim l=25.76u w=25.76u
X7 outf vss cap_cmim l=25.76u w=25.76u
X8 xota_inm sum cap_cmim l=51.6u w=51.6u
X9 xbank_t3 xbank_xp3_g sum vss sg13_lv_nmos w=4u l=0.13u ng=2
* own bottoms, left out
Cw0 xbank_t1 xbank_b1 1.0e-15
Cw1 xbank_t3 vref2 2.0e-15
Cw2 xbank_t5 xbank_b5 0.5f
Cw3 xbank_b6 xbank_t6 0.7f
* xbank_t1: 0.30 + 0.20 + 0.10 = 0.60 fF
Cw4 xbank_t1 sum 0.30e-15
Cw5 xbank_t1 vss 0.20e-15
Cw6 xbank_t1 xbank_t2 0.10e-15
* xbank_t2: 0.10 + 0.30 + 0.25 = 0.65 fF, an rc piece summed
Cw7 sum xbank_t2 0.30f
Cw8 xbank_t2__1 vss 0.25f
* xbank_t3: 0.40 + 0.15 = 0.55 fF
Cw9 xbank_t3 sum 0.40f
Cw10 xbank_t3 xbank_xp3_g c=0.15f
* xbank_t4: 0.40 + 0.20 = 0.60 fF
Cw11 xbank_t4 sum 0.40f
Cw12 xbank_t4 vdd 0.20f
* xbank_t5: 0.30 to VREF2, not its own bottom, and 0.30 = 0.60 fF
Cw13 xbank_t5 vref2 0.30f
Cw14 xbank_t5 vss 0.30f
* xbank_t6: 0.35 to the other unit's bottom and 0.25 = 0.60 fF
Cw15 xbank_t6 xbank_b5 0.35f
Cw16 xbank_t6 vss 0.25f
Cw17 xbank_t6 xbank_t6__1 5f
* untied shields: net_a 0.6 fF to xbank_t4 and 0.3 fF to vss, net_b 0.4 fF to net_a and to xbank_t1
Cw20 xbank_t4 net_a 0.6f
Cw21 net_a vss 0.3f
Cw22 net_a net_b 0.4f
Cw23 net_b xbank_t1 0.4f
* other nets
Cw18 xota_inm vss 26f
Cw19 outf sum 1.5f
.ends core
