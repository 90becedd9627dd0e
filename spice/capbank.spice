* nep-monitor-adc capacitor bank

.subckt capbank vdd vss sum vref2 vrefp vrefn chg bottom eq park shp shn jp jn dp dn alt

* unit capacitors, top plate first
* Cu 0.60 pF: 20 x 20 um at 1.5 fF/um2
xc1 t1 b1 cap_cmim w=20u l=20u
xc2 t2 b2 cap_cmim w=20u l=20u
xc3 t3 vref2 cap_cmim w=20u l=20u
xc4 t4 vref2 cap_cmim w=20u l=20u
xc5 t5 b5 cap_cmim w=20u l=20u
xc6 t6 b6 cap_cmim w=20u l=20u

* control drivers
xdchg chg chg_b chg_d vdd vss capbank_driver
xdbot bottom bottom_b bottom_d vdd vss capbank_driver
xdeq eq eq_b eq_d vdd vss capbank_driver
xdpark park park_b park_d vdd vss capbank_driver
xdshp shp shp_b shp_d vdd vss capbank_driver
xdshn shn shn_b shn_d vdd vss capbank_driver
xdjp jp jp_b jp_d vdd vss capbank_driver
xdjn jn jn_b jn_d vdd vss capbank_driver

* discharge decode
xialt alt alt_b vdd vss capbank_inverter
xialt2 alt_b alt_d vdd vss capbank_inverter
xgdp1 dp alt_b dp1_b dp1_d vdd vss capbank_decode
xgdp2 dp alt_d dp2_b dp2_d vdd vss capbank_decode
xgdn5 dn alt_b dn5_b dn5_d vdd vss capbank_decode
xgdn6 dn alt_d dn6_b dn6_d vdd vss capbank_decode

* Every switch that settles a charge near VREF2 is bootstrapped, its boost on VREF2. The N
* join and discharge close onto t6 or t5 at 0.1 V in FORCE, so their boost is smaller. A P
* bottom starts at VREFN and is driven, so its boost follows the bottom plate.

* share switches
xs13 t1 t3 vref2 shp_d shp_b vdd vss bootswitch
xs24 t2 t4 vref2 shp_d shp_b vdd vss bootswitch
xs53 t5 t3 vref2 shn_d shn_b vdd vss bootswitch
xs64 t6 t4 vref2 shn_d shn_b vdd vss bootswitch

* park switches
* A small plain gate in parallel holds T on SUM through idle and reset.
xp3 t3 sum vref2 park_d park_b vdd vss bootswitch
xp4 t4 sum vref2 park_d park_b vdd vss bootswitch
xph3 t3 sum park_d park_b vdd vss capbank_hold
xph4 t4 sum park_d park_b vdd vss capbank_hold

* charge switches
xp1 t1 sum chg_d chg_b vdd vss capbank_switch
xp2 t2 sum chg_d chg_b vdd vss capbank_switch
xp5 t5 sum chg_d chg_b vdd vss capbank_switch
xp6 t6 sum chg_d chg_b vdd vss capbank_switch

* join switches
xj12 t1 t2 vref2 jp_d jp_b vdd vss bootswitch
xj56 t5 t6 vref2 jn_d jn_b vdd vss bootswitch boost=7u

* discharge switches
xd1 t1 vref2 vref2 dp1_d dp1_b vdd vss bootswitch
xd2 t2 vref2 vref2 dp2_d dp2_b vdd vss bootswitch
xd5 t5 vref2 vref2 dn5_d dn5_b vdd vss bootswitch boost=7u
xd6 t6 vref2 vref2 dn6_d dn6_b vdd vss bootswitch boost=7u

* plate matching dummies
* Every top plate carries four switch terminals and one hold gate of the same sizes, so
* that the plate parasitics match.
xdum3 t3 vref2 vss vdd vdd vss capbank_switch
xdum4 t4 vref2 vss vdd vdd vss capbank_switch
xdh1 t1 vref2 vss vdd vdd vss capbank_hold
xdh2 t2 vref2 vss vdd vdd vss capbank_hold
xdh5 t5 vref2 vss vdd vdd vss capbank_hold
xdh6 t6 vref2 vss vdd vdd vss capbank_hold

* bottom plate switches
* They let go a tick after the tops, so that their injection moves only plates that float.
xbn1 b1 vrefn bottom_d bottom_b vdd vss capbank_bottom
xbn2 b2 vrefn bottom_d bottom_b vdd vss capbank_bottom
xbp5 b5 vrefp bottom_d bottom_b vdd vss capbank_bottom
xbp6 b6 vrefp bottom_d bottom_b vdd vss capbank_bottom
* Equalize sits in series with every share at VREF2. P bottoms rise from VREFN, so their
* boost follows the bottom plate; N bottoms fall from VREFP onto VREF2.
xbe1 b1 vref2 b1 eq_d eq_b vdd vss bootswitch
xbe2 b2 vref2 b2 eq_d eq_b vdd vss bootswitch
xbe5 b5 vref2 vref2 eq_d eq_b vdd vss bootswitch
xbe6 b6 vref2 vref2 eq_d eq_b vdd vss bootswitch

* wire loads of the drawn bank, from its extraction
* Each top plate carries about 169 fF, most of it to the vss shields beside its tracks. Couplings
* between control lines are lumped to vss.
xw1 t1 vss cparasitic c=166f
xw2 t2 vss cparasitic c=166f
xw3 t3 vss cparasitic c=169f
xw4 t4 vss cparasitic c=169f
xw5 t5 vss cparasitic c=166f
xw6 t6 vss cparasitic c=166f
xws1 t1 sum cparasitic c=2.5f
xws2 t2 sum cparasitic c=2.5f
xws5 t5 sum cparasitic c=2.5f
xws6 t6 sum cparasitic c=2.5f
xwb1 b1 vss cparasitic c=98f
xwb2 b2 vss cparasitic c=97f
xwb5 b5 vss cparasitic c=87f
xwb6 b6 vss cparasitic c=88f
xwchg chg_d vss cparasitic c=265f
xwchgb chg_b vss cparasitic c=310f
xwbot bottom_d vss cparasitic c=338f
xwbotb bottom_b vss cparasitic c=358f
xweq eq_d vss cparasitic c=345f
xweqb eq_b vss cparasitic c=362f
xwpark park_d vss cparasitic c=283f
xwparkb park_b vss cparasitic c=260f
xwshp shp_d vss cparasitic c=273f
xwshpb shp_b vss cparasitic c=267f
xwshn shn_d vss cparasitic c=264f
xwshnb shn_b vss cparasitic c=275f
xwjp jp_d vss cparasitic c=122f
xwjpb jp_b vss cparasitic c=120f
xwjn jn_d vss cparasitic c=116f
xwjnb jn_b vss cparasitic c=133f
xwdp1 dp1_d vss cparasitic c=104f
xwdp1b dp1_b vss cparasitic c=107f
xwdp2 dp2_d vss cparasitic c=178f
xwdp2b dp2_b vss cparasitic c=160f
xwdn5 dn5_d vss cparasitic c=156f
xwdn5b dn5_b vss cparasitic c=186f
xwdn6 dn6_d vss cparasitic c=107f
xwdn6b dn6_b vss cparasitic c=116f
.ends capbank

* top-plate transmission gate
.subckt capbank_switch a b en en_b vdd vss
* 10 um each, 5 odd fingers so both terminals match: 0.71 kohm worst at tt, 0.1 to 1.1 V
xn a en b vss sg13_lv_nmos w=10u l=0.13u ng=5
xp a en_b b vdd sg13_lv_pmos w=10u l=0.13u ng=8
.ends capbank_switch

* bottom-plate transmission gate
.subckt capbank_bottom a b en en_b vdd vss
* A P bottom sits on VREFN through the NMOS and an N bottom on VREFP through the PMOS. The
* PMOS is 2.5 times wider, so that both bottoms have the same impedance while the top switches
* open. With 4 um each, N tops kept 0.3 mV (tt) to 0.5 mV (fast) more of the top switch's
* charge than P tops.
xn a en b vss sg13_lv_nmos w=4u l=0.13u ng=2
xp a en_b b vdd sg13_lv_pmos w=10u l=0.13u ng=8
.ends capbank_bottom

* hold gate beside a bootstrapped switch
.subckt capbank_hold a b en en_b vdd vss
* 1 um each: keeps the node tied while the switch is held on, adds 0.1 fF a plate
xn a en b vss sg13_lv_nmos w=1u l=0.13u
xp a en_b b vdd sg13_lv_pmos w=1u l=0.13u
.ends capbank_hold

* buffer, true and complement
.subckt capbank_driver in out_b out vdd vss
* out_b is driven first, so that a bootstrapped gate's discharge path lets go before its
* boost is released. With out first, out_b lagged by 0.6 ns in the drawn bank and the
* boost on VREF2 fell from 0.70 to 0.60 V.
* up to eight gate pairs, near 0.2 pF: 0.2 ns edges
xn2 out_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2 out_b in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn3 out out_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp3 out out_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends capbank_driver

* inverter
.subckt capbank_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends capbank_inverter

* enable and select, true and complement
.subckt capbank_decode en sel out_b out vdd vss
* one switch pair each, out_b from the gate itself and out after it
xn1 out_b en mid vss sg13_lv_nmos w=2u l=0.13u
xn2 mid sel vss vss sg13_lv_nmos w=2u l=0.13u
xp1 out_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 out_b sel vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3 out out_b vss vss sg13_lv_nmos w=1u l=0.13u
xp3 out out_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends capbank_decode
