Comparator kickback on the held V0, extracted core driving OUT
.include {{header}}
.include {{netlist}}
.include {{channel}}
.option num_threads=1

* bias and core first, as in the channel
xbias vdd vss vbn vbp vcn vcp bias
{{core}}

* comparator, hold branch and wire loads of the channel
{{channel_lines}}
xwdec dec vss cparasitic c=10f

* supply and references
vvss vss 0 0
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vref2 vref2_s 0 {{vref2}}
rref2 vref2_s vref2 50
vrefp vrefp_s 0 {{vrefp}}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {{vrefn}}
rrefn vrefn_s vrefn 50

* phase pins, sample and strobe through 1 kohm, 50 ps edges
* CAL and the V0 sample end first. A charge step then puts OUT 15 mV above V0 for three strobes
* and 15 mV below it for three more, one strobe every 8 ticks as in bits 6 to 10.
{{pins}}

* force capacitor on SUM, 29.7 fF: a 0.5 V plate step moves OUT by about 15 mV, beyond the
* comparator's offset in every mismatch sample (3 mV was not, in one)
xcforce sum force cap_cmim w=4.4u l=4.4u
vforce force_s 0 pwl({{force}})
rforce force_s force 1k

* boosted gates held on at the start, floating plates at VREF2
{{ic}}

.control
set num_threads=1
set numdgt=10
save v(v0) v(out) v(dec)
tran 0.1n {{stop}} 0 1n

* V0 in uV against its level before the first strobe, OUT at the same level over each span
{{measure}}
.endc
.end
