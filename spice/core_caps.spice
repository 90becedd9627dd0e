* nep-monitor-adc drawn core, capacitor array

.subckt core_caps t1 t2 t3 t4 t5 t6 b1 b2 b5 b6 sum outf vref2 vss

* unit capacitors, common-centroid, top plate first
xc1 t1 b1 cap_cmim w=20u l=20u
xc2 t2 b2 cap_cmim w=20u l=20u
xc3 t3 vref2 cap_cmim w=20u l=20u
xc4 t4 vref2 cap_cmim w=20u l=20u
xc5 t5 b5 cap_cmim w=20u l=20u
xc6 t6 b6 cap_cmim w=20u l=20u

* Cf and CL, driven plates joined as outf
xcf outf sum cap_cmim w=25.76u l=25.76u
xcl outf vss cap_cmim w=25.76u l=25.76u
.ends core_caps
