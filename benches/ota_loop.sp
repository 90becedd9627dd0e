OTA loop gain in the integrate, transfer and calibrate configurations
.option num_threads=1
.param vac=1 iac=0

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vref vref2_src 0 0.6
rref vref2_src vref2 50

* integrate
xbias1 vdd 0 vbn1 vbp1 vcn1 vcp1 bias
xota1 vdd 0 vref2 sum1 out1 0 vbn1 vbp1 vcn1 vcp1 ota
vz1 outl1 out1 dc 0 ac {vac}
iz1 0 out1 dc 0 ac {iac}
xcf1 outl1 sum1 cap_cmim w=25.77u l=25.77u
xcl1 outl1 0 cap_cmim w=25.77u l=25.77u
xcwo1 outl1 0 cparasitic c=80f
xpd1 sum1 vref2 cparasitic c=0.5p
xinj1 sum1 vref2 cap_cmim w=12.85u l=12.85u
xcws1 sum1 0 cparasitic c=70f

* transfer
xbias2 vdd 0 vbn2 vbp2 vcn2 vcp2 bias
xota2 vdd 0 vref2 sum2 out2 0 vbn2 vbp2 vcn2 vcp2 ota
vz2 outl2 out2 dc 0 ac {vac}
iz2 0 out2 dc 0 ac {iac}
xcf2 outl2 sum2 cap_cmim w=25.77u l=25.77u
xcl2 outl2 0 cap_cmim w=25.77u l=25.77u
xcwo2 outl2 0 cparasitic c=80f
xt3 sum2 vref2 cap_cmim w=20u l=20u
xt4 sum2 vref2 cap_cmim w=20u l=20u
xinj2 sum2 vref2 cap_cmim w=12.85u l=12.85u
xcws2 sum2 0 cparasitic c=70f

* integrate with the ATEST pin
xbias3 vdd 0 vbn3 vbp3 vcn3 vcp3 bias
xota3 vdd 0 vref2 sum3 out3 0 vbn3 vbp3 vcn3 vcp3 ota
vz3 outl3 out3 dc 0 ac {vac}
iz3 0 out3 dc 0 ac {iac}
xcf3 outl3 sum3 cap_cmim w=25.77u l=25.77u
xcl3 outl3 0 cap_cmim w=25.77u l=25.77u
xcwo3 outl3 0 cparasitic c=80f
xpd3 sum3 vref2 cparasitic c=0.5p
xinj3 sum3 vref2 cap_cmim w=12.85u l=12.85u
xcws3 sum3 0 cparasitic c=70f
xgn outl3 vdd gate3 0 sg13_lv_nmos w=2u l=0.13u
xgp outl3 0 gate3 vdd sg13_lv_pmos w=4u l=0.13u
xra gate3 pin 0 rppd w=0.5u l=190u
cpin pin 0 50p

* calibrate, closed loop from VREF2
xbias4 vdd 0 vbn4 vbp4 vcn4 vcp4 bias
vrc vrc_src 0 dc 0.6 ac 1
rrc vrc_src vref4 50
xota4 vdd 0 vref4 sum4 out4 vdd vbn4 vbp4 vcn4 vcp4 ota
xcf4 out4 sum4 cap_cmim w=25.77u l=25.77u
xcl4 out4 0 cap_cmim w=25.77u l=25.77u
xcwo4 out4 0 cparasitic c=80f
xres4 sum4 vref4 cap_cmim w=49u l=20u
xcws4 sum4 0 cparasitic c=70f
* the hold capacitor tracks OUT in CAL through its resistor and closed switch
xrh4 out4 hold4_r 0 rppd w=0.5u l=3.8u
xsn4 hold4_r vdd hold4 0 sg13_lv_nmos w=2u l=0.13u
xsp4 hold4_r 0 hold4 vdd sg13_lv_pmos w=4u l=0.13u
xch4 hold4 0 cap_cmim w=36.45u l=36.45u

.control
set num_threads=1
ac dec 20 1e4 2e9
let tv1 = -v(out1)/v(outl1)
let tv2 = -v(out2)/v(outl2)
let tv3 = -v(out3)/v(outl3)
let cl4 = v(out4)/v(vref4)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 2e9
let ti1 = (1+i(vz1))/(-i(vz1))
let ti2 = (1+i(vz2))/(-i(vz2))
let ti3 = (1+i(vz3))/(-i(vz3))
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t3 = (ac1.tv3*ti3-1)/(ac1.tv3+ti3+2)
let t4 = ac1.cl4/(1-ac1.cl4)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let m4 = db(t4)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
let p4 = 180/pi*cph(t4)
meas ac f1 when m1=0
meas ac f2 when m2=0
meas ac f3 when m3=0
meas ac f4 when m4=0
meas ac ph1 find p1 at=f1
meas ac ph2 find p2 at=f2
meas ac ph3 find p3 at=f3
meas ac ph4 find p4 at=f4
let pm1 = 180+ph1
let pm2 = 180+ph2
let pm3 = 180+ph3
let pm4 = 180+ph4
let f1mhz = f1/1e6
echo unity_integrate_mhz = $&f1mhz
echo pm_integrate_deg = $&pm1
echo pm_transfer_deg = $&pm2
echo pm_calibrate_deg = $&pm4
echo pm_integrate_atest_deg = $&pm3
.endc
.end
