Bias start-up after supply ramps, a brown-out and from rest
.option num_threads=1

* load the bias with its OTA
.subckt loaded_bias vdd vdd_bias vref2 vbn vbp vcn vcp
xbias vdd_bias 0 vbn vbp vcn vcp bias
xota vdd 0 vref2 sum out 0 vbn vbp vcn vcp ota
.ends loaded_bias

* ramp from 0 to vdd in 10 us
vfast fast_src 0 pwl(0 0 1u 0 11u {vdd})
rfast fast_src vdd_fast 1
vsense_fast vdd_fast bias_fast 0
vref_fast fast_ref 0 pwl(0 0 1u 0 11u 0.6)
rref_fast fast_ref vref_fast 50
xfast vdd_fast bias_fast vref_fast vbn_fast vbp_fast vcn_fast vcp_fast loaded_bias

* ramp from 0 to vdd in 100 us
vslow slow_src 0 pwl(0 0 1u 0 101u {vdd})
rslow slow_src vdd_slow 1
vsense_slow vdd_slow bias_slow 0
vref_slow slow_ref 0 pwl(0 0 1u 0 101u 0.6)
rref_slow slow_ref vref_slow 50
xslow vdd_slow bias_slow vref_slow vbn_slow vbp_slow vcn_slow vcp_slow loaded_bias

* drop to 0.3 V for 20 us and recover in 10 us
vbrown brown_src 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 41u 0.3 61u 0.3 71u {vdd})
rbrown brown_src vdd_brown 1
vsense_brown vdd_brown bias_brown 0
vref_brown brown_ref 0 pwl(0 0 1u 0 11u 0.6)
rref_brown brown_ref vref_brown 50
xbrown vdd_brown bias_brown vref_brown vbn_brown vbp_brown vcn_brown vcp_brown loaded_bias

* start at full supply with the core at rest
* The initial condition holds the core's gates at their off levels for the operating point
* only, and the start-up must then pull the core out of its zero-current state.
vrest rest_src 0 {vdd}
rrest rest_src vdd_rest 1
vsense_rest vdd_rest bias_rest 0
vref_rest rest_ref 0 0.6
rref_rest rest_ref vref_rest 50
xrest vdd_rest bias_rest vref_rest vbn_rest vbp_rest vcn_rest vcp_rest loaded_bias
.ic v(vbn_rest)=0 v(vcn_rest)=0 v(vbp_rest)={vdd} v(vcp_rest)={vdd}

.control
set num_threads=1
save i(vsense_fast) i(vsense_slow) i(vsense_brown) i(vsense_rest) v(fast_src) v(slow_src) v(brown_src) v(rest_src)
tran 10n 131u 0 20n
let tend = vecmax(time)

* judge each case from the end of its own ramp
let worst = 0
let case = 0
while case lt 4
  if case eq 0
    let ib = i(vsense_fast)
    let vs = v(fast_src)
    set label = fast
    set figure = settle_fast_us
  end
  if case eq 1
    let ib = i(vsense_slow)
    let vs = v(slow_src)
    set label = slow
    set figure = settle_slow_us
  end
  if case eq 2
    let ib = i(vsense_brown)
    let vs = v(brown_src)
    set label = brown
    set figure = settle_brown_us
  end
  if case eq 3
    let ib = i(vsense_rest)
    let vs = v(rest_src)
    set label = rest
    set figure = settle_rest_us
  end

  * find where the supply last reached its final value
  let low = vs lt vs[length(vs)-1] - 1m
  let ramp_end = vecmax(time*low)
  if tend - ramp_end lt 20u
    echo error: the run ends less than 20 us after the $label ramp
    quit 1
  end

  * average the last 2 us and 2 us a little earlier
  let t0 = tend - 2u
  let t1 = tend - 6u
  let t2 = tend - 4u
  let ifinal = -1
  let iearly = -1
  meas tran ifinal avg ib from=$&t0 to=$&tend
  meas tran iearly avg ib from=$&t1 to=$&t2
  if ifinal lt 0 or iearly lt 0
    echo error: no average of the bias current in the $label case
    quit 1
  end

  * A core that never starts, or still drifts at the end, has not settled within the run:
  * its figure is the whole time after the ramp, a lower bound that fails the row.
  let settled = 1
  if ifinal lt 5u
    echo $label case: bias current $&ifinal A stayed below 5 uA, the core did not start within the run
    let settled = 0
  end
  if abs(iearly - ifinal) gt 0.01*ifinal
    echo $label case: bias current still drifting at the end of the run
    let settled = 0
  end

  * find the last time outside 5% of the final current
  let outside = abs(ib - ifinal) gt 0.05*ifinal
  let tlast = vecmax(time*outside)
  if settled eq 0
    let tlast = tend
  end
  let settle = (tlast - ramp_end)/1u
  if settle lt 0
    let settle = 0
  end
  if settle gt worst
    let worst = settle
  end
  echo $figure = $&settle
  if case eq 0
    let ifast_ua = ifinal*1e6
  end
  let case = case + 1
end

echo bias_current_ua = $&ifast_ua
echo settle_us = $&worst
.endc
.end
