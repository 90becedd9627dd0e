* a capacitor without its value
.subckt core_caps t1 t2 t3 t4 t5 t6 b1 b2 b5 b6 vref2 vss
X0 t1 b1 cap_cmim l=20u w=20u
X1 t2 b2 cap_cmim l=20u w=20u
X2 t3 vref2 cap_cmim l=20u w=20u
X3 t4 vref2 cap_cmim l=20u w=20u
X4 t5 b5 cap_cmim l=20u w=20u
X5 t6 b6 cap_cmim l=20u w=20u
Cw0 t1 vss 7.0f
Cw1 t2 vss 6.9f
Cw2 t3 vss 6.9f
Cw3 t4 vss
Cw4 t5 vss 6.9f
Cw5 t6 vss 6.6f
.ends core_caps
