OTA gain-booster loops, margin at three OUT levels in the integrate configuration
.option num_threads=1

* supply and references, each case on its own pins
vsupply vdd_src 0 {vdd}
vref vref2_src 0 0.6

* OTA in integration with its loads, biased at an OUT level
* The 1 GH inductors close the main loop at DC only (OUT at INM plus the shift, SUM at VREF2,
* as after CAL and RST); in AC the main loop is closed through Cf as in the channel.
.subckt integrator vdd_src vref2_src shift=0
rsupply vdd_src vdd 1
rref vref2_src vref2 50
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out 0 vbn vbp vcn vcp ota
xcf out sum cap_cmim w=25.77u l=25.77u
xcl out 0 cap_cmim w=25.77u l=25.77u
xcwo out 0 cparasitic c=80f
xpd sum vref2 cparasitic c=0.5p
xinj sum vref2 cap_cmim w=12.85u l=12.85u
xcws sum 0 cparasitic c=70f
lfb out fb 1e9
vfb fb xota.inm dc {shift}
lsum sum vref2 1e9
.ends integrator

* Break each booster loop at its output gate
* The gate nets are inside the OTA cell, so each gate is driven in AC through 1 F (force), and a
* copy of its booster, DC-tied to the gate through 1 GH and shorted in AC, gives the short-circuit
* output current (sense). With Y = I(force)/V and G = I(sense)/V the loop gain is T = -G/(Y+G).
* The copy's inputs follow the booster's through unity buffers: wired straight to them, the copy's
* gate load took about 3 deg off both margins against a broken copy of the cell (double injection).
.subckt boost_p_case vdd_src vref2_src force sense shift=0
xint vdd_src vref2_src integrator shift={shift}
cforce xint.xota.gp force 1
ein ina 0 xint.xota.f2 0 1
eref inb 0 xint.xota.f1 0 1
xcopy xint.vdd 0 ina inb copy xint.vbn xint.vbp xint.vcn xint.vcp ota_boost_p
ltie copy xint.xota.gp 1e9
csense copy sense 1
.ends boost_p_case

.subckt boost_n_case vdd_src vref2_src force sense shift=0
xint vdd_src vref2_src integrator shift={shift}
cforce xint.xota.gn force 1
ein ina 0 xint.xota.n2 0 1
eref inb 0 xint.xota.n1 0 1
xcopy xint.vdd 0 ina inb copy xint.vbn xint.vbp xint.vcn xint.vcp ota_boost_n
ltie copy xint.xota.gn 1e9
csense copy sense 1
.ends boost_n_case

* PMOS booster at OUT 0.30, 0.60 and 0.85 V
xp1 vdd_src vref2_src fp1 sp1 boost_p_case shift=-0.3
xp2 vdd_src vref2_src fp2 sp2 boost_p_case shift=0
xp3 vdd_src vref2_src fp3 sp3 boost_p_case shift=0.25
* NMOS booster
xn1 vdd_src vref2_src fn1 sn1 boost_n_case shift=-0.3
xn2 vdd_src vref2_src fn2 sn2 boost_n_case shift=0
xn3 vdd_src vref2_src fn3 sn3 boost_n_case shift=0.25

* gate drive and current sense of each case
vfp1 fp1 0 dc 0 ac 1
vsp1 sp1 0 dc 0
vfp2 fp2 0 dc 0 ac 1
vsp2 sp2 0 dc 0
vfp3 fp3 0 dc 0 ac 1
vsp3 sp3 0 dc 0
vfn1 fn1 0 dc 0 ac 1
vsn1 sn1 0 dc 0
vfn2 fn2 0 dc 0 ac 1
vsn2 sn2 0 dc 0
vfn3 fn3 0 dc 0 ac 1
vsn3 sn3 0 dc 0

.control
set num_threads=1

* check the OUT levels and the booster gates
op
foreach c p1 p2 p3 n1 n2 n3
  let level = v(x{$c}.xint.out)
  let gp = v(x{$c}.xint.xota.gp)
  let gn = v(x{$c}.xint.xota.gn)
  echo case $c: OUT $&level V, gp $&gp V, gn $&gn V
end
let low = v(xp1.xint.out) gt 0.33 or v(xn1.xint.out) gt 0.33
let high = v(xp3.xint.out) lt 0.82 or v(xn3.xint.out) lt 0.82
if low or high
  echo error: a case is not biased at its OUT level
  quit 1
end

ac dec 20 1e3 1e10

* loop gain and phase margin of each case, phase folded into -180 to 180
let pms = vector(6)
let k = 0
foreach c p1 p2 p3 n1 n2 n3
  let y = -i(vf$c)/v(f$c)
  let g = i(vs$c)/v(f$c)
  let t = -g/(y+g)
  let m = db(t)
  let p = 180/pi*cph(t)
  let lowgain = m[0]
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
  echo case $c: low-frequency loop gain $&lowgain dB, unity $&fmhz MHz, margin $&pm deg
  let pms[k] = pm
  let k = k + 1
end

* worst over the OUT levels
let pm_p = vecmin(pms[0,2])
let pm_n = vecmin(pms[3,5])
let pm_min = vecmin(pms)
echo boost_p_pm_deg = $&pm_p
echo boost_n_pm_deg = $&pm_n
echo boost_pm_min_deg = $&pm_min
.endc
.end
