Core loop gain in the integrate and transfer phases, ATEST load attached
.option num_threads=1
.include ../spice/channel.spice
.include ../spice/comparator.spice
.param vac=1 iac=0 shift=0
.param intg_on=1 dump_on=0 park_on=0 dn_on=0 inj_on=0 atg_on=0

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vref vref2_src 0 0.6
rref vref2_src vref2 50
vrp vrefp_src 0 1.1
rrp vrefp_src vrefp 50
vrn vrefn_src 0 0.1
rrn vrefn_src vrefn 50
vtp tpin_src 0 1.1
rtp tpin_src tpin 50

* phase pins that differ between the cases, at the rails
vintg intg 0 {intg_on*vdd}
vdump dump 0 {dump_on*vdd}
vpark park 0 {park_on*vdd}
vdn dn 0 {dn_on*vdd}
vinj inj 0 {inj_on*vdd}
vatg atg 0 {atg_on*vdd}

* One core with the channel around it, open between out and outf
* The other phase pins are tied as the sequencer holds them from INT to the last bit: cal,
* rst, chg, bottom, shares, joins, dp and alt low, eq high.
xbias vdd 0 vbn vbp vcn vcp bias
xcore vdd 0 vref2 vrefp vrefn vbn vbp vcn vcp sum out outf 0 0 0 0 vdd park 0 0 0 0 0 dn 0 core


* comparator preamplifier and injector
* OUT sees only the comparator's preamplifier. The idle hold latch behind it has two stable
* states and no operating point that ngspice finds, so the rest of the comparator is left out.
xpre vdd 0 outf v0 pre_p pre_n vbn comparator_preamp
xinj vdd 0 sum tpin vrefn inj injector

* photodiode, 0.5 pF, and its switches
cpd pd 0 0.5p
xintg pd sum intg vdd 0 channel_switch
xdump pd vref2 dump vdd 0 channel_switch

* CDS hold, sample open
xrhold outf hold_r 0 rppd w=0.5u l=1.9u
xsampb1 0 samp_b vdd 0 channel_inverter
xsampb2 samp_b samp_d vdd 0 channel_inverter
xsamp hold_r v0 vref2 samp_d samp_b vdd 0 bootswitch
xsamph hold_r v0 0 vdd 0 channel_switch
xchold v0 0 cap_cmim w=36.45u l=36.45u
lv0 v0 outf 1e9

* pedestal plate, stepped down
xcped sum ped_plate cap_cmim w=3.6u l=3.6u
xpedbuf vdd ped_b vdd 0 channel_inverter
xpedbuf2 ped_b ped_drv vdd 0 channel_inverter
xpedp ped_plate ped_drv vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xpedn ped_plate ped_drv vrefn 0 sg13_lv_nmos w=0.3u l=0.13u

* analog test gate, 100 kohm and the tester's 50 pF
xatg outf atest_r atg vdd 0 channel_switch
xratest atest_r atest 0 rhigh w=0.5u l=36.5u
catest atest 0 50p

* wire loads outside the core
xwsum sum 0 cparasitic c=50f
xwout outf 0 cparasitic c=50f
xwv0 v0 0 cparasitic c=20f
xwpd pd 0 cparasitic c=20f
xwhr hold_r 0 cparasitic c=5f
xwat atest_r 0 cparasitic c=5f
xwped ped_plate 0 cparasitic c=3f

* DC-only loop
lfb out fb 1e9
vfb fb xcore.xota.inm dc {shift}
lsum sum vref2 1e9

* boosted gates of the on switches, DC only
* The boost capacitor leaves a held-on gate with no DC level, so the operating point gets
* the level that the boost sets, 0.72 x vdd above ref (0.56 x vdd for the 7 um boost),
* through 1 GH. Equalize is on in every case, park and the t5 discharge in transfer.
vgeq geq 0 {0.6+0.72*vdd}
vgpark gpark 0 {park_on*(0.6+0.72*vdd)}
vgdn gdn 0 {dn_on*(0.6+0.56*vdd)}
lgbe1 xcore.xbank.xbe1.g geq 1e9
lgbe2 xcore.xbank.xbe2.g geq 1e9
lgbe5 xcore.xbank.xbe5.g geq 1e9
lgbe6 xcore.xbank.xbe6.g geq 1e9
lgp3 xcore.xbank.xp3.g gpark 1e9
lgp4 xcore.xbank.xp4.g gpark 1e9
lgd5 xcore.xbank.xd5.g gdn 1e9

* top plates off SUM, DC only
* Every switch on t1, t2, t5 and t6 is open, and t3 and t4 too in integration, so only
* leakage sets these plates. Hold them at VREF2, where the discharge leaves them.
lt1 xcore.xbank.t1 vref2 1e9
lt2 xcore.xbank.t2 vref2 1e9
lt3 xcore.xbank.t3 vref2 1e9
lt4 xcore.xbank.t4 vref2 1e9
lt5 xcore.xbank.t5 vref2 1e9
lt6 xcore.xbank.t6 vref2 1e9

* break between out and outf, voltage then current injection
vz outf out dc 0 ac {vac}
iz 0 out dc 0 ac {iac}

* start the operating point at the virtual ground, the bias and the OTA's own levels
* Without the OTA's levels some starts fail at slow and fall back to a transient operating
* point. The values lie between those of tt and slow.
.nodeset v(out)={0.6+shift} v(sum)=0.6 v(pd)=0.6 v(xcore.xota.inm)=0.6
.nodeset v(vbn)=0.38 v(vbp)=0.66 v(vcn)=0.51 v(vcp)=0.55
.nodeset v(xcore.xota.f1)=1.05 v(xcore.xota.f2)=1.03 v(xcore.xota.md)=0.36
.nodeset v(xcore.xota.gp)=0.52 v(xcore.xota.gn)=0.5 v(xcore.xota.n1)=0.14
.nodeset v(xcore.xota.n2)=0.14 v(xcore.xota.tail)=0.2

* start the supply and references at their sources
* Behind their source resistors they would start at 0 V, below the nodesets above and with
* VREF2 away from SUM across lsum. From that start the transfer case at 0.85 V ran out of
* gmin steps at slow on the extracted bias.
.nodeset v(vdd)={vdd} v(vref2)=0.6 v(vrefp)=1.1 v(vrefn)=0.1 v(tpin)=1.1

.control
set num_threads=1
set margins = ( )

* phase pins of each case
foreach case 1 2 3 4
  set name = integrate
  set intg = 1
  set dump = 0
  set park = 0
  set dn = 0
  set inj = 0
  set atg = 0
  if $case eq 2
    set name = integrate_atest
    set intg = 0
    set dump = 1
    set inj = 1
    set atg = 1
  end
  if $case ge 3
    set name = transfer
    set intg = 0
    set dump = 1
    set park = 1
    set dn = 1
  end
  * The sequencer gates ATEST only in INT; this case bounds a transfer with the pin joined.
  if $case eq 4
    set name = transfer_atest
    set atg = 1
  end
  alterparam intg_on = $intg
  alterparam dump_on = $dump
  alterparam park_on = $park
  alterparam dn_on = $dn
  alterparam inj_on = $inj
  alterparam atg_on = $atg
  set worst = 360

  * OUT at 0.30, 0.60 and 0.85 V
  foreach shift -0.3 0 0.25
    alterparam shift = $shift
    alterparam vac = 1
    alterparam iac = 0

    * operating point, one start
    * A failed start falls back to a transient operating point that can stop short of DC,
    * with OUT off its level. Where even that fails, the level stays at zero.
    setplot const
    let level = 0
    reset
    op
    let level = v(out)
    set out_level = $&level

    * check the bias level
    let off = abs(level - 0.6 - $shift) gt 0.03
    if off
      echo error: case $name is not biased at its OUT level, OUT at $out_level V
      quit 1
    end

    * voltage injection, then current injection
    ac dec 20 1e4 2e9
    let tv = -v(out)/v(outf)
    set vplot = $curplot
    alterparam vac = 0
    alterparam iac = 1
    reset
    ac dec 20 1e4 2e9

    * loop gain and margin, phase folded into -180 to 180
    let ti = (1+i(vz))/(-i(vz))
    let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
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
    echo case $name at OUT $out_level V: unity $&fmhz MHz, margin $&pm deg
    if $shift eq 0
      set fc_mid = $&fmhz
    end
    if pm lt $worst
      set worst = $&pm
    end
    set margins = ( $margins $&pm )
  end
  echo pm_{$name}_deg = $worst
  echo fc_{$name}_mhz = $fc_mid

  * check that T is on SUM in transfer
  * T adds 1.2 pF to SUM, so the transfer crossing falls well below the integrate one. A
  * crossing near the integrate one means that a park gate was not held on.
  if $case eq 1
    set fc_integrate = $fc_mid
  end
  if $case ge 3
    if $fc_mid gt 0.8*$fc_integrate
      echo error: case $name crosses at $fc_mid MHz, T is not on SUM
      quit 1
    end
  end
end

* worst over the cases and levels
let pms = vector(12)
let k = 0
foreach margin $margins
  let pms[k] = $margin
  let k = k + 1
end
let pm_min = vecmin(pms)
echo pm_min_deg = $&pm_min
.endc
.end
