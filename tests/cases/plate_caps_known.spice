* six units, known plate parasitics
.subckt core_caps t1 t2 t3 t4 t5 t6 b1 b2 b5 b6 vref2 vss
X0 t1 b1 cap_cmim l=20u w=20u
X1 t2 b2 cap_cmim l=20u w=20u
X2 t3 vref2 cap_cmim l=20u w=20u
X3 t4 vref2 cap_cmim l=20u w=20u
X4 t5 b5 cap_cmim l=20u w=20u
X5 t6 b6 cap_cmim l=20u w=20u
X6 vss vss cap_cmim l=20u w=20u
* own bottoms, left out
Cw0 t1 b1 1.0e-15
Cw1 t3 vref2 2.0e-15
Cw2 vref2 t4 2.0f
* t1: 0.5 + 1.5 + 0.25 = 2.25 fF, pieces of an rc net summed
Cw3 t1 t2 0.5e-15
Cw4 t1 vss 1.0e-15
Cw5 t1__2 vss 0.5f
Cw6 b2 t1 c=0.25f
* t2: 0.5 + 1.0 = 1.5 fF
Cw7 t2 untied_substrate 1.0e-15
* t3 and t4: 1.0 fF each to vss
Cw8 t3 vss 1e-15
Cw9 t4 vss 1e-15
* t5 and t6: 2.0 fF each, t5 also to t4's bottom
Cw10 t5 vref2 1.2e-15
Cw11 t5 vss 0.8e-15
Cw12 t6 b5 2e-15
* same net, ignored
Cw13 t6 t6__1 5e-15
Rsubstrate untied_substrate 0 1m
.ends core_caps
