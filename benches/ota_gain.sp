OTA open-loop gain over the swing and residual offset after CAL
.option num_threads=1

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vref vref2_src 0 0.6
rref vref2_src vref2 50

* calibrate control, 50 ps edges
* A long CAL as after idle, then the channel's own CAL of 8 ticks (200 to 240 ns), entered
* with OUT 30 mV away from where the previous CAL left it, as a frame's end leaves it.
vcal cal_s 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 240n {vdd} 240.05n 0)
rcal cal_s cal 1k

* integrator with its loads
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out cal vbn vbp vcn vcp ota
xcf out sum cap_cmim w=25.77u l=25.77u
xcl out 0 cap_cmim w=25.77u l=25.77u
xcwo out 0 cparasitic c=80f
xpd sum vref2 cparasitic c=0.5p
xcws sum 0 cparasitic c=70f

* charge ramp through a copy of Cf
* The ramp moves OUT by the plate step at every capacitor corner: up to about
* 0.93 V, down to about 0.25 V and up again, all at 0.34 V/us.
vramp ramp_src 0 pwl(0 0.6 120n 0.6 121n 0.57 300n 0.57 310n 0.6 400n 0.6 1.4u 0.27 1.5u 0.27 3.5u 0.95 3.6u 0.95 5.6u 0.27)
rramp ramp_src ramp 1k
xcin ramp sum cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(out) v(sum) v(vref2)
tran 1n 5.7u 0 1n

* residual offset 50 ns after the channel's own CAL
echo measuring the residual offset at 290 ns
meas tran vs find v(sum) at=290n
meas tran vr find v(vref2) at=290n
meas tran vstep find v(out) at=199n
meas tran vcal_end find v(out) at=239n
let residual_signed = (vs - vr)*1e3
let residual = abs(residual_signed)
let entry = (vstep - vcal_end)*1e3
echo cal_entry_step_mv = $&entry
echo residual_signed_mv = $&residual_signed
echo residual_offset_mv = $&residual

* stop when the OTA misses either end of the swing
meas tran vtop max v(out) from=5.5u to=5.7u
meas tran vbottom min v(out) from=3.5u to=3.7u
if vtop < 0.861 or vbottom > 0.299
  echo error: the OTA drives OUT only from $&vbottom to $&vtop V and misses 0.30 or 0.86 V
  quit 1
end

* gain from 20 mV output steps on the falling and the second rising ramp
* Measure SUM as a deviation in microvolts, because measured values keep only
* six digits and a 72 dB step moves SUM by 5 uV. Gate leakage into INM drifts
* SUM by a few uV/us, so average each step over both ramps to cancel the drift.
echo measuring the gain in 20 mV steps from 0.86 V down to 0.30 V
let error_uv = (v(sum) - v(vref2))*1e6
let gmin = 1e9
let level = 0.86
while level > 0.30
  let lower = level - 0.02
  meas tran tfu when v(out)=$&level fall=last
  meas tran tfl when v(out)=$&lower fall=last
  meas tran tru when v(out)=$&level rise=last
  meas tran trl when v(out)=$&lower rise=last
  meas tran sfu find error_uv at=$&tfu
  meas tran sfl find error_uv at=$&tfl
  meas tran sru find error_uv at=$&tru
  meas tran srl find error_uv at=$&trl
  let g = abs(0.04e6/((sfl - sfu) + (srl - sru)))
  if g < gmin
    let gmin = g
  end
  let level = lower
end
let gdb = 20*log10(gmin)
echo gain_min_db = $&gdb
.endc
.end
