Net charge left on SUM per bit cycle, extracted core
.include {{header}}
.include {{netlist}}
.option num_threads=1

* bias and core first, as in the channel
xbias vdd 0 vbn vbp vcn vcp bias
{{core}}

* supply and references, every reference at VREF2
* The reservoirs then carry no charge, and whatever reaches Cf in a bit cycle is left by the
* switches.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vref2 vref2_s 0 {{vref2}}
rref2 vref2_s vref2 50
vrefp vrefp_s 0 {{vref2}}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {{vref2}}
rrefn vrefn_s vrefn 50

* phase pins through 1 kohm, 50 ps edges
* From idle the run opens CAL, releases the plates as ticks 15 to 17 do, and then repeats the
* sequencer's 8-tick bit cycle with one decision throughout.
{{pins}}

* wire load of SUM outside the core, as in the channel
xwsum sum 0 cparasitic c=50f

* comparator preamplifier on OUT against a held reference near OUT's level, and two copies
* with their inputs 5 mV either side of it for the preamplifier's gain
vpref pref 0 {{pref}}
xpre vdd 0 out pref pre_p pre_n vbn comparator_preamp
vgain_p gain_p 0 {{pref_high}}
vgain_n gain_n 0 {{pref_low}}
xpre_high vdd 0 gain_p pref high_p high_n vbn comparator_preamp
xpre_low vdd 0 gain_n pref low_p low_n vbn comparator_preamp

* boosted gates of the switches held on in idle
{{ic}}

.control
set num_threads=1
set numdgt=10
save v(vref2) v(pre_p) v(pre_n) v(high_p) v(high_n) v(low_p) v(low_n) {{save}}
tran 0.1n {{stop}} 0 1n

* OUT, SUM, T and the shared reservoir in uV from VREF2, each averaged over the third transfer
* tick. The control lines' edges make OUT ring for several ticks, and that tick rings least.
{{measure}}
.endc
.end
