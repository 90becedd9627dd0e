OTA open-loop DC gain over the swing on the extracted core
.include {{header}}
.include {{netlist}}
.option num_threads=1

* bias and core first, as in the channel
xbias vdd 0 vbn vbp vcn vcp bias
{{core}}

* supply, references and phase pins
* Every switch is open and the bottoms sit on their references, so the bank is held.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vref2 vref2_s 0 {{vref2}}
rref2 vref2_s vref2 50
vrefp vrefp_s 0 {{vrefp}}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {{vrefn}}
rrefn vrefn_s vrefn 50
{{pins}}

* DC-only loop from OUT to INM with a level shift, SUM on VREF2
* At 1 Hz the inductors are open against every other impedance, so the ratio of OUT to INM
* is the open-loop gain at the operating point that the shift sets.
.param shift=0
lfb out fb 1e12
vfb fb {{inm}} dc {shift} ac 1
lsum sum vref2 1e12
{{plates}}

* start at the virtual ground and the OTA's own levels
.nodeset v(out)={{{vref2}}+shift} v(sum)={{vref2}} v(vbn)=0.38 v(vbp)=0.66 v(vcn)=0.51 v(vcp)=0.55
{{nodeset}}

.control
set num_threads=1
set numdgt=10
{{measure}}
.endc
.end
