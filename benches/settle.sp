join, discharge and V0 sample settling
.option num_threads=1
* A 1 Tohm shunt on every node lets the operating point converge at slow, where it fails
* without one. It moves no level here by more than a few nV over the 120 ns run.
.option rshunt=1e12
.include ../spice/channel.spice

* supply through its pin
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5

* bank controls, 5 ns ticks and 50 ps edges through 100 ohm
* Tops charge on SUM to 15 ns, their bottoms let go at 20 ns and equalize from 25 ns. A P
* top then discharges for 3 ticks from 35 ns and joins its partner for 1 tick from 55 ns,
* after the gap tick of the bit cycle; the N side does the same from 70 ns and 90 ns. alt stays low, so the first
* unit of each reservoir discharges.
vchg chg_s 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vbottom bottom_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpark park_s 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
veq eq_s 0 pwl(0 0 25n 0 25.05n {vdd})
vdp dp_s 0 pwl(0 0 35n 0 35.05n {vdd} 50n {vdd} 50.05n 0)
vjp jp_s 0 pwl(0 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0)
vdn dn_s 0 pwl(0 0 70n 0 70.05n {vdd} 85n {vdd} 85.05n 0)
vjn jn_s 0 pwl(0 0 90n 0 90.05n {vdd} 95n {vdd} 95.05n 0)
rchg chg_s chg 100
rbottom bottom_s bottom 100
rpark park_s park 100
req eq_s eq 100
rdp dp_s dp 100
rjp jp_s jp 100
rdn dn_s dn 100
rjn jn_s jn 100
vlow low 0 0

* three banks, each with its own reference pins
* The entry levels are those of the channel. Bank 1 has the real references, so an N top
* discharges from 0.1 V and then joins its partner across 0.5 V, as in FORCE. In bank 2 the
* tops sit 0.25 V above and below VREF2 (bit 2 after FORCE), and in bank 3 0.125 V (0.475 V
* for N, as in bit 3).
.subckt settle_bank vdd chg bottom eq park dp dn jp jn low vrefn_v=0.1 vrefp_v=1.1
vr2 vref2_s 0 0.6
rr2 vref2_s vref2 50
vrn vrefn_s 0 {vrefn_v}
rrn vrefn_s vrefn 50
vrp vrefp_s 0 {vrefp_v}
rrp vrefp_s vrefp 50
vsum sum_s 0 0.6
rsum sum_s sum 50
xwsum sum 0 cparasitic c=50f
xbank vdd 0 sum vref2 vrefp vrefn chg bottom eq park low low jp jn dp dn low capbank
.ends settle_bank

xb1 vdd chg bottom eq park dp dn jp jn low settle_bank vrefn_v=0.1 vrefp_v=1.1
xb2 vdd chg bottom eq park dp dn jp jn low settle_bank vrefn_v=0.35 vrefp_v=0.85
xb3 vdd chg bottom eq park dp dn jp jn low settle_bank vrefn_v=0.475 vrefp_v=0.725

* V0 sample
* CAL runs for ticks 0-7 with the hold tracking OUT, then OUT steps by about 8 mV at REL
* (80 ns, tick 16) and the hold samples it through ticks 17-22 (85 to 115 ns). The step is a
* 6.9 fF plate driven rail to rail onto SUM, 8.3 fC against Cf. OUT falls in one copy and
* rises in the other.
vcal cal_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
rcal cal_s cal 100
vsamp samp_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 85n 0 85.05n {vdd} 115n {vdd} 115.05n 0)
rsamp samp_s samp 100
vrel rel_s 0 pwl(0 0 80n 0 80.05n {vdd})
rrel rel_s rel 100
vrelb relb_s 0 pwl(0 {vdd} 80n {vdd} 80.05n 0)
rrelb relb_s relb 100
* The hold copies' bank follows the channel's release: tops off SUM at tick 15, T and the
* bottoms let go at tick 16, and the equalize moves the tops from tick 17, inside the sample.
vchgh chgh_s 0 pwl(0 {vdd} 75n {vdd} 75.05n 0)
rchgh chgh_s chgh 100
vbottomh bottomh_s 0 pwl(0 {vdd} 80n {vdd} 80.05n 0)
rbottomh bottomh_s bottomh 100
vparkh parkh_s 0 pwl(0 {vdd} 80n {vdd} 80.05n 0)
rparkh parkh_s parkh 100
veqh eqh_s 0 pwl(0 0 85n 0 85.05n {vdd})
reqh eqh_s eqh 100

.subckt settle_hold vdd chg bottom eq park cal samp rel out v0
vr2 vref2_s 0 0.6
rr2 vref2_s vref2 50
vrn vrefn_s 0 0.1
rrn vrefn_s vrefn 50
vrp vrefp_s 0 1.1
rrp vrefp_s vrefp 50
vtp tpin_s 0 1.1
rtp tpin_s tpin 50

* integrator as in the channel, the bank charged during CAL and the injector idle
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out cal vbn vbp vcn vcp ota
xbank vdd 0 sum vref2 vrefp vrefn chg bottom eq park 0 0 0 0 0 0 0 capbank
xinj vdd 0 sum tpin vrefn 0 injector
xcf out sum cap_cmim w=25.76u l=25.76u
xcl out 0 cap_cmim w=25.76u l=25.76u

* REL step onto SUM
xrelb rel rel_d vdd 0 channel_inverter
xcrel sum rel_d cap_cmim w=2.1u l=2.1u

* hold branch as in the channel, with the comparator on OUT and V0
xrhold out hold_r 0 rppd w=0.5u l=1.9u
xsampb1 samp samp_b vdd 0 channel_inverter
xsampb2 samp_b samp_d vdd 0 channel_inverter
xsamp hold_r v0 vref2 samp_d samp_b vdd 0 bootswitch
xsamph hold_r v0 samp vdd 0 channel_switch
xchold v0 0 cap_cmim w=36.45u l=36.45u
xcomp vdd 0 out v0 0 dec vbn comparator
cdec dec 0 5f

xwsum sum 0 cparasitic c=50f
xwout out 0 cparasitic c=50f
xwv0 v0 0 cparasitic c=20f
xwhr hold_r 0 cparasitic c=5f
.ends settle_hold

* The inverter turns a rising control into a falling plate, which lifts OUT.
xrise vdd chgh bottomh eqh parkh cal samp rel outr v0r settle_hold
xfall vdd chgh bottomh eqh parkh cal samp relb outf v0f settle_hold

.control
set num_threads=1
save v(xb1.xbank.t5) v(xb1.xbank.t6)
+ v(xb2.xbank.t1) v(xb2.xbank.t2) v(xb2.xbank.t5) v(xb2.xbank.t6)
+ v(xb3.xbank.t1) v(xb3.xbank.t2) v(xb3.xbank.t5) v(xb3.xbank.t6)
+ v(xb1.vref2) v(xb2.vref2) v(xb3.vref2) v(outf) v(v0f) v(outr) v(v0r)
tran 50p 120n

* Every level is measured as a difference in uV, because meas keeps only seven digits of
* its result and a residual of a few uV on 0.6 V would read as 0.

* discharges: top against its bank's VREF2 net over 3 ticks
* The net sits about 1 uV below the source, by the bias of the switches through 50 ohm.
let top_p2 = (v(xb2.xbank.t1) - v(xb2.vref2))*1e6
let top_p3 = (v(xb3.xbank.t1) - v(xb3.vref2))*1e6
let top_n1 = (v(xb1.xbank.t5) - v(xb1.vref2))*1e6
let top_n2 = (v(xb2.xbank.t5) - v(xb2.vref2))*1e6
let top_n3 = (v(xb3.xbank.t5) - v(xb3.vref2))*1e6
let worst_discharge = 0
foreach top top_p2 top_p3
  meas tran from_uv find $top at=35n
  meas tran left_uv find $top at=50n
  echo "discharge $top: from $&from_uv uV, left $&left_uv uV"
  let worst_discharge = max(worst_discharge, abs(left_uv/from_uv))
end
foreach top top_n1 top_n2 top_n3
  meas tran from_uv find $top at=70n
  meas tran left_uv find $top at=85n
  echo "discharge $top: from $&from_uv uV, left $&left_uv uV"
  let worst_discharge = max(worst_discharge, abs(left_uv/from_uv))
end

* joins: difference of the halves over 1 tick
let jp2 = (v(xb2.xbank.t1) - v(xb2.xbank.t2))*1e6
let jp3 = (v(xb3.xbank.t1) - v(xb3.xbank.t2))*1e6
let jn1 = (v(xb1.xbank.t5) - v(xb1.xbank.t6))*1e6
let jn2 = (v(xb2.xbank.t5) - v(xb2.xbank.t6))*1e6
let jn3 = (v(xb3.xbank.t5) - v(xb3.xbank.t6))*1e6
let worst_join = 0
foreach halves jp2 jp3
  meas tran from_uv find $halves at=55n
  meas tran left_uv find $halves at=60n
  echo "join $halves: from $&from_uv uV, left $&left_uv uV"
  let worst_join = max(worst_join, abs(left_uv/from_uv))
end
foreach halves jn1 jn2 jn3
  meas tran from_uv find $halves at=90n
  meas tran left_uv find $halves at=95n
  echo "join $halves: from $&from_uv uV, left $&left_uv uV"
  let worst_join = max(worst_join, abs(left_uv/from_uv))
end

* V0 against OUT at the end of tick 22
let out_f = (v(outf) - 0.6)*1e6
let out_r = (v(outr) - 0.6)*1e6
let hold_f = (v(v0f) - v(outf))*1e6
let hold_r = (v(v0r) - v(outr))*1e6
foreach copy f r
  meas tran before_uv find out_$copy at=80n
  meas tran after_uv find out_$copy at=85n
  meas tran from_uv find hold_$copy at=85n
  meas tran left_uv find hold_$copy at=115n
  let step_uv = after_uv - before_uv
  echo "v0 sample $copy: REL step $&step_uv uV, from $&from_uv uV, left $&left_uv uV"
end
meas tran left_f find hold_f at=115n
meas tran left_r find hold_r at=115n
let worst_v0 = max(abs(left_f), abs(left_r))*1e-3

echo "discharge_error = $&worst_discharge"
echo "join_error = $&worst_join"
echo "v0_sample_error_mv = $&worst_v0"
.endc
.end
