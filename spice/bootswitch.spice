* Bootstrapped switch

* The gate is lifted by the boost capacitor to about 0.72 x vdd above ref while the
* switch is on. ref is a fixed node (VREF2) or the switch's own lower terminal where that
* terminal is driven, so that no gate-source or gate-drain voltage exceeds 1.26 V at fast.
* A floating plate never serves as ref, because the boost's bottom plate takes its
* charge from ref at every turn-on.
.subckt bootswitch a b ref en en_b vdd vss boost=10u w=4u wp=2u

* main switch
* 4 um: 0.33 to 0.54 kohm from 0.1 to 0.6 V at ss, 1.14 V, -40 C with the boost on its own terminal
xmsw a g b vss sg13_lv_nmos w={w} l=0.13u ng=2
* parallel PMOS, for the upper end of the range and to offset the NMOS channel charge
xmsp a en_b b vdd sg13_lv_pmos w={wp} l=0.13u ng=2

* boost capacitor
* 10 um square, 150 fF against about 58 fF on the drawn gate node: 0.72 x vdd of boost.
* 7 um, 74 fF: 0.56 x vdd, for a switch that closes onto 0.1 V with its boost on VREF2.
xcb ct cb cap_cmim w={boost} l={boost}

* recharge while off
* Long channels on the devices that see the boosted ct: at 85 C a short one leaks the
* boost away within 10 us of a held-on gate.
xmpch ct g vdd ct sg13_lv_pmos w=1u l=0.5u
xmcl cb en_b vss vss sg13_lv_nmos w=1u l=0.13u

* gate from the boost capacitor
xm5 g x ct ct sg13_lv_pmos w=2u l=0.13u
* Pull x up through two devices: the one gated by en lets the turn-on kick win at once,
* and the one gated by g stays off while the gate is boosted above vdd.
xmx1 xm g ct ct sg13_lv_pmos w=0.5u l=0.5u
xmx1b x en xm ct sg13_lv_pmos w=0.5u l=0.13u
* Lift x to vdd at turn-off, so that xm5 lets go of the gate before ct is drained. Every ref
* stays at or below VREF2, so ct never rises far enough above vdd to turn xm5 back on.
xmx4 x en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmx2 x g cb vss sg13_lv_nmos w=0.5u l=0.13u
* Kick x towards cb at turn-on: cb is still at vss, and xmx2 takes over once g rises.
xmx3 x en cb vss sg13_lv_nmos w=0.5u l=0.13u

* bottom plate follows ref
xmcb cb g ref vss sg13_lv_nmos w=1u l=0.13u

* gate discharge, cascoded by a device at vdd so that no drain sees the boosted gate alone
* The two off devices below it are stacked because a single one drew 11 nA from a held
* gate at 85 C.
xmg1 g vdd gm vss sg13_lv_nmos w=1u l=0.13u
xmg2 gm en_b gs vss sg13_lv_nmos w=1u l=0.5u
xmg3 gs en_b vss vss sg13_lv_nmos w=1u l=0.5u

* wire loads of the drawn cell, from its extraction
xwg g vss cparasitic c=3.0f
xwgv g vdd cparasitic c=1.2f
xwgb g b cparasitic c=1.0f
xwgen g en_b cparasitic c=3.8f
xwgct g ct cparasitic c=3.6f
xwgcb g cb cparasitic c=1.8f
xwct ct vss cparasitic c=5.8f
xwctv ct vdd cparasitic c=1.2f
xwctcb ct cb cparasitic c=6.6f
xwctx ct x cparasitic c=1.7f
xwcb cb vss cparasitic c=5.2f
xwcbx cb x cparasitic c=6.3f
xwxen x en cparasitic c=3.9f
xwa a vss cparasitic c=5.2f
xwb b vss cparasitic c=4.8f
* the main switch's fingers couple its terminals by about 0.2 fF per um of width
xwab a b cparasitic c={2e-10*w}
xwaen a en_b cparasitic c=0.4f
xwben b en_b cparasitic c=1.4f
.ends bootswitch
