Capacitances of the extracted core and the load on SUM
.include {{header}}
.include {{netlist}}
.option num_threads=1

* bias and core before every other instance
* The kit draws each capacitor's mismatch as the deck is read, so this order gives the core the
* same draw as the channel deck, which holds bias and core first too.
xbias vdd 0 vbn vbp vcn vcp bias
{{core}}

* hold capacitor of the channel
{{hold}}
vhold v0 0 0

* supply, references and phase pins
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

* SUM driven at 1 MHz, with OUT and INM driven alike
* Cf, Cos and the wiring between SUM and the OTA's own nodes then carry no current, and the
* current into SUM is its capacitance to the fixed nets. Each top plate is held, as its unit
* holds it while its switches are open.
vsum sum 0 dc {{vref2}} ac 1
vout out 0 dc {{vref2}} ac 1
vinm {{inm}} 0 dc {{vref2}} ac 1
{{plates}}

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let figure_sum_ff = -imag(i(vsum)) / (2 * pi * 1e6) * 1e15
print figure_sum_ff
let figure_sum_loss_ff = -real(i(vsum)) / (2 * pi * 1e6) * 1e15
print figure_sum_loss_ff
{{measure}}
.endc
.end
