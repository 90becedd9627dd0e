* flat core, every plate 1.0 fF but xbank_t6, 1.3 fF
.subckt core vdd vss vref2 sum outf
X0 xbank_t1 xbank_b1 cap_cmim l=20u w=20u
X1 xbank_t2 xbank_b2 cap_cmim l=20u w=20u
X2 xbank_t3 vref2 cap_cmim l=20u w=20u
X3 xbank_t4 vref2 cap_cmim l=20u w=20u
X4 xbank_t5 xbank_b5 cap_cmim l=20u w=20u
X5 xbank_t6 xbank_b6 cap_cmim l=20u w=20u
X6 outf sum cap_cmim l=25.76u w=25.76u
Cw0 xbank_t1 sum 1.0f
Cw1 xbank_t2 sum 1.0f
Cw2 xbank_t3 sum 1.0f
Cw3 xbank_t4 sum 1.0f
Cw4 xbank_t5 sum 1.0f
Cw5 xbank_t6 sum 1.3f
.ends core
