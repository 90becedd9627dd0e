OTA open-loop gain over the swing and residual offset after CAL
.option num_threads=1

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vref vref2_src 0 0.6
rref vref2_src vref2 50

* calibrate control, 50 ps edges
vcal cal 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)

* integrator with its loads
xbias vdd 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out cal vbn vbp vcn vcp ota
xcf out sum cap_cmim w=25.77u l=25.77u
xcl out 0 cap_cmim w=25.77u l=25.77u
xcwo out 0 cparasitic c=80f
xpd sum vref2 cparasitic c=0.5p
xcws sum 0 cparasitic c=70f

* charge ramp, out up to 0.88 V then down to 0.28 V
ipd 0 sum pwl(0 0 400n 0 410n -0.28u 1.4u -0.28u 1.41u 0 1.5u 0 1.51u 0.3u 3.51u 0.3u 3.52u 0)

.control
set num_threads=1
save v(out) v(sum) v(vref2)
tran 1n 3.6u 0 1n

* residual offset at the reset level
meas tran vs find v(sum) at=350n
meas tran vr find v(vref2) at=350n
let residual = abs(vs - vr)*1e3
echo residual_offset_mv = $&residual

* stop when the ramp misses either end of the swing
meas tran vtop max v(out) from=1.4u to=1.6u
meas tran vbottom min v(out) from=3.4u to=3.6u
if vtop < 0.861 or vbottom > 0.299
  echo error: output spans $&vbottom to $&vtop V, short of 0.30 to 0.86 V
  quit 1
end

* gain from 20 mV output steps on the falling ramp
let gmin = 1e9
let level = 0.86
while level > 0.30
  let lower = level - 0.02
  meas tran ta when v(out)=$&level fall=last
  meas tran tb when v(out)=$&lower fall=last
  meas tran sa find v(sum) at=$&ta
  meas tran sb find v(sum) at=$&tb
  let g = abs(0.02/(sb - sa))
  if g < gmin
    let gmin = g
  end
  let level = lower
end
let gdb = 20*log10(gmin)
echo gain_min_db = $&gdb
.endc
.end
