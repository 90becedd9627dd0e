Residual offset after the channel's own CAL on the extracted core
.include {{header}}
.include {{netlist}}
.option num_threads=1

* bias and core first, as in the channel
xbias vdd 0 vbn vbp vcn vcp bias
{{core}}

* supply and references
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vref2 vref2_s 0 {{vref2}}
rref2 vref2_s vref2 50
vrefp vrefp_s 0 {{vrefp}}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {{vrefn}}
rrefn vrefn_s vrefn 50

* phase pins through 1 kohm, 50 ps edges
* The run starts in idle (CAL, every top plate on SUM), lets go of everything as tick 199
* does, and enters the frame's own CAL of 8 ticks with OUT 30 mV away from where idle left it.
{{pins}}

* charge step through a copy of Cf, while CAL is open
vramp ramp_s 0 pwl(0 {{vref2}} {{ramp_start}} {{vref2}} {{ramp_end}} {{ramp_low}})
rramp ramp_s ramp 1k
xcin ramp sum cap_cmim w=25.76u l=25.76u

* boosted gates of the switches held on in idle
{{ic}}

.control
set num_threads=1
set numdgt=10
save v(out) v(sum) v(vref2)
tran 0.1n {{stop}} 0 1n
let offset_mv = (v(sum) - v(vref2)) * 1e3
meas tran residual find offset_mv at={{stop}}
meas tran out_entry find v(out) at={{entry}}
meas tran out_idle find v(out) at={{idle}}
let figure_residual_offset_mv = residual
print figure_residual_offset_mv
let figure_entry_step_mv = (out_entry - out_idle) * 1e3
print figure_entry_step_mv
.endc
.end
