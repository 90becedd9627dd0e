OTA noise at the decision and at the V0 sample on the extracted core, an estimate from .noise
.include {{header}}
.include {{netlist}}
.include {{channel}}
.option num_threads=1

* ngspice has no periodic noise analysis and its devices are silent in transient, so each
* figure is a .noise estimate at the operating point of a static phase.

* bias and core first, as in the channel
xbias vdd vss vbn vbp vcn vcp bias
{{core}}

* comparator preamplifier and hold branch of the channel
* The latch is left out: its hold stage is bistable and has no operating point of its own.
* Only the preamplifier loads OUT, as it does between strobes.
xpre vdd vss out v0 pre_p pre_n vbn comparator_preamp
{{channel_lines}}

* supply, references and phase pins
.param sample=0 vref2_level={{vref2}} boost_level={{boost}}
vvss vss 0 0
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vref2 vref2_s 0 {{vref2}}
rref2 vref2_s vref2 50
vrefp vrefp_s 0 {{vrefp}}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {{vrefn}}
rrefn vrefn_s vrefn 50
{{pins}}
vsamp samp_s 0 {sample*vdd}
rsamp samp_s samp 1k

* DC-only loop, SUM on VREF2 and V0 on OUT
lfb out {{inm}} 1e12
lsum sum vref2 1e12
lv0 v0 out 1e12
{{plates}}

* boosted gates of the on switches, DC only
* The boost capacitor leaves a held-on gate with no DC level of its own.
{{gates}}
vgsamp gsamp 0 {sample*(vref2_level+boost_level*vdd)}
lgsamp xsamp.g gsamp 1e12

* probe current into OUT for the preamplifier's transfer, also the input that .noise refers to
iprobe 0 out dc 0 ac 1

.nodeset v(out)={{vref2}} v(sum)={{vref2}} v(vbn)=0.38 v(vbp)=0.66 v(vcn)=0.51 v(vcp)=0.55
{{nodeset}}

.control
set num_threads=1
set numdgt=10

* decision: T off SUM, samp open
* The density at OUT is weighted by the preamplifier's own response from OUT, normalised at the
* lowest frequency, because the comparator sees OUT through it.
alterparam sample=0
reset
op
let figure_decision_out_v = v(out)
print figure_decision_out_v
ac dec 20 {{fstart}} {{fstop}}
let response = mag((v(pre_p) - v(pre_n)) / (v(out) - v(v0)))
let weight = (response / response[0])^2
set ac_plot = $curplot
noise v(out) iprobe dec 20 {{fstart}} {{fstop}}
setplot previous
let density = onoise_spectrum^2 * {$ac_plot}.weight
let variance = integ(density)
let figure_decision_mv = sqrt(variance[length(variance) - 1]) * 1e3
print figure_decision_mv
let plain = integ(onoise_spectrum^2)
let figure_decision_unweighted_mv = sqrt(plain[length(plain) - 1]) * 1e3
print figure_decision_unweighted_mv

* sample: samp closed, the hold capacitor on OUT through its resistor
* Every device's share of V0 is listed, so that the OTA's part can be told from the hold
* branch's own kT/C.
alterparam sample=1
reset
op
let figure_sample_v0_v = v(v0)
print figure_sample_v0_v
noise v(v0) iprobe dec 20 {{fstart}} {{fstop}} 1
echo "contributions begin"
print all
echo "contributions end"
.endc
.end
