* nep-monitor-adc core

.subckt core vdd vss vref2 vrefp vrefn vbn vbp vcn vcp sum out outf
+ cal rst chg bottom eq park shp shn jp jn dp dn alt

* OTA and capacitor bank
xota vdd vss vref2 sum out cal vbn vbp vcn vcp ota
xbank vdd vss sum vref2 vrefp vrefn chg bottom eq park shp shn jp jn dp dn alt capbank

* integrator capacitors, driven plates on outf
* Cf 1.00 pF: 25.76 um square, area plus perimeter terms
xcf outf sum cap_cmim w=25.76u l=25.76u
* CL 1.00 pF: noise bandwidth at the decisions
xcl outf vss cap_cmim w=25.76u l=25.76u

* reset
xrstb1 rst rst_b vdd vss core_inverter
xrstb2 rst_b rst_d vdd vss core_inverter
xrst out sum vref2 rst_d rst_b vdd vss bootswitch
.ends core

* minimum inverter
.subckt core_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends core_inverter
