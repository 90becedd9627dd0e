Bias start-up from a supply ramp
.option num_threads=1

* supply ramp, 0 to vdd in 10 us
vsupply vdd_src 0 pwl(0 0 1u 0 11u {vdd})
rsupply vdd_src vdd 1
vsense vdd vdd_bias 0

* bias with its OTA load
xbias vdd_bias 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out 0 vbn vbp vcn vcp ota
vref vref2_src 0 pwl(0 0 1u 0 11u 0.6)
rref vref2_src vref2 50

.control
set num_threads=1
save i(vsense) v(vbn)
tran 10n 30u 0 20n

* settle time after the ramp ends at 11 us
let ib = i(vsense)
meas tran ifinal avg ib from=28u to=30u
meas tran iearly avg ib from=24u to=26u
if ifinal < 5u
  echo error: bias current $&ifinal A stayed below 5 uA, the core never started
  quit 1
end
if abs(iearly - ifinal) > 0.01*ifinal
  echo error: bias current still drifting at the end of the run
  quit 1
end
let outside = abs(ib - ifinal) > 0.05*ifinal
let tlast = vecmax(time*outside)
let settle = (tlast - 11u)/1u
if settle < 0
  let settle = 0
end
let ifinal_ua = ifinal*1e6
echo bias_current_ua = $&ifinal_ua
echo settle_us = $&settle
.endc
.end
