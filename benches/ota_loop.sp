OTA loop gain in the integrate, transfer and calibrate configurations
.option num_threads=1
.param vac=1 iac=0

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vref vref2_src 0 0.6
rref vref2_src vref2 50

* Bias each open case at an OUT level of the swing
* The 1 GH inductors close the loop at DC only: OUT sits at INM plus the shift and SUM at VREF2,
* as after CAL and RST. Without them INM and SUM float and leakage set OUT near a rail.
.subckt loop_integrate vdd vref2 out outl shift=0
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out 0 vbn vbp vcn vcp ota
xcf outl sum cap_cmim w=25.77u l=25.77u
xcl outl 0 cap_cmim w=25.77u l=25.77u
xcwo outl 0 cparasitic c=80f
xpd sum vref2 cparasitic c=0.5p
xinj sum vref2 cap_cmim w=12.85u l=12.85u
xcws sum 0 cparasitic c=70f
lfb out fb 1e9
vfb fb xota.inm dc {shift}
lsum sum vref2 1e9
.ends loop_integrate

.subckt loop_transfer vdd vref2 out outl shift=0
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out 0 vbn vbp vcn vcp ota
xcf outl sum cap_cmim w=25.77u l=25.77u
xcl outl 0 cap_cmim w=25.77u l=25.77u
xcwo outl 0 cparasitic c=80f
xt3 sum vref2 cap_cmim w=20u l=20u
xt4 sum vref2 cap_cmim w=20u l=20u
xinj sum vref2 cap_cmim w=12.85u l=12.85u
xcws sum 0 cparasitic c=70f
lfb out fb 1e9
vfb fb xota.inm dc {shift}
lsum sum vref2 1e9
.ends loop_transfer

.subckt loop_atest vdd vref2 out outl shift=0
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out 0 vbn vbp vcn vcp ota
xcf outl sum cap_cmim w=25.77u l=25.77u
xcl outl 0 cap_cmim w=25.77u l=25.77u
xcwo outl 0 cparasitic c=80f
xpd sum vref2 cparasitic c=0.5p
xinj sum vref2 cap_cmim w=12.85u l=12.85u
xcws sum 0 cparasitic c=70f
xgn outl vdd gate 0 sg13_lv_nmos w=2u l=0.13u
xgp outl 0 gate vdd sg13_lv_pmos w=4u l=0.13u
xra gate pin 0 rppd w=0.5u l=190u
cpin pin 0 50p
lfb out fb 1e9
vfb fb xota.inm dc {shift}
lsum sum vref2 1e9
.ends loop_atest

* integrate at OUT 0.30, 0.60 and 0.85 V
xi1 vdd vref2 oi1 oli1 loop_integrate shift=-0.3
xi2 vdd vref2 oi2 oli2 loop_integrate shift=0
xi3 vdd vref2 oi3 oli3 loop_integrate shift=0.25
* transfer
xt1 vdd vref2 ot1 olt1 loop_transfer shift=-0.3
xt2 vdd vref2 ot2 olt2 loop_transfer shift=0
xt3 vdd vref2 ot3 olt3 loop_transfer shift=0.25
* integrate with the ATEST pin
xa1 vdd vref2 oa1 ola1 loop_atest shift=-0.3
xa2 vdd vref2 oa2 ola2 loop_atest shift=0
xa3 vdd vref2 oa3 ola3 loop_atest shift=0.25

* injection at each OUT, voltage then current
vzi1 oli1 oi1 dc 0 ac {vac}
izi1 0 oi1 dc 0 ac {iac}
vzi2 oli2 oi2 dc 0 ac {vac}
izi2 0 oi2 dc 0 ac {iac}
vzi3 oli3 oi3 dc 0 ac {vac}
izi3 0 oi3 dc 0 ac {iac}
vzt1 olt1 ot1 dc 0 ac {vac}
izt1 0 ot1 dc 0 ac {iac}
vzt2 olt2 ot2 dc 0 ac {vac}
izt2 0 ot2 dc 0 ac {iac}
vzt3 olt3 ot3 dc 0 ac {vac}
izt3 0 ot3 dc 0 ac {iac}
vza1 ola1 oa1 dc 0 ac {vac}
iza1 0 oa1 dc 0 ac {iac}
vza2 ola2 oa2 dc 0 ac {vac}
iza2 0 oa2 dc 0 ac {iac}
vza3 ola3 oa3 dc 0 ac {vac}
iza3 0 oa3 dc 0 ac {iac}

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

* check the bias levels of the open cases
op
foreach node oi1 oi2 oi3 ot1 ot2 ot3 oa1 oa2 oa3
  let level = v($node)
  echo OUT of $node at $&level V
end
let low = v(oi1) gt 0.33 or v(ot1) gt 0.33 or v(oa1) gt 0.33
let high = v(oi3) lt 0.82 or v(ot3) lt 0.82 or v(oa3) lt 0.82
if low or high
  echo error: an open case is not biased at its OUT level
  quit 1
end

* voltage injection, then current injection
ac dec 20 1e4 2e9
foreach c i1 i2 i3 t1 t2 t3 a1 a2 a3
  let tv_$c = -v(o$c)/v(ol$c)
end
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 2e9

* loop gain and phase margin of each case, phase folded into -180 to 180
let pms = vector(9)
let k = 0
foreach c i1 i2 i3 t1 t2 t3 a1 a2 a3
  let ti = (1+i(vz$c))/(-i(vz$c))
  let tv = ac1.tv_$c
  let t = (tv*ti-1)/(tv+ti+2)
  let m = db(t)
  let p = 180/pi*cph(t)
  meas ac fc when m=0
  meas ac ph find p at=fc
  let pm = 180 + ph
  while pm gt 180
    let pm = pm - 360
  end
  while pm lt -180
    let pm = pm + 360
  end
  let fmhz = fc/1e6
  echo case $c: unity $&fmhz MHz, margin $&pm deg
  let pms[k] = pm
  let k = k + 1
end

* worst over the OUT levels
let pm_int = vecmin(pms[0,2])
let pm_tr = vecmin(pms[3,5])
let pm_at = vecmin(pms[6,8])
echo pm_integrate_deg = $&pm_int
echo pm_transfer_deg = $&pm_tr
echo pm_integrate_atest_deg = $&pm_at

* calibrate, unity gain from its closed-loop response
let cl4 = ac1.v(out4)/ac1.v(vref4)
let t4 = cl4/(1-cl4)
let m4 = db(t4)
let p4 = 180/pi*cph(t4)
meas ac f4 when m4=0
meas ac ph4 find p4 at=f4
let pm4 = 180 + ph4
while pm4 gt 180
  let pm4 = pm4 - 360
end
while pm4 lt -180
  let pm4 = pm4 + 360
end
echo pm_calibrate_deg = $&pm4
.endc
.end
