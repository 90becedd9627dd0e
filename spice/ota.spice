Folded-cascode OTA with gain boosting
.subckt ota vdd vss vref2 sum out cal vbn vbp vcn vcp

* input pair and tail
xmi1 f1 vref2 tail vss sg13_lv_nmos w=40u l=0.5u ng=8   $ 2 mS at 140 uA
xmi2 f2 inm tail vss sg13_lv_nmos w=40u l=0.5u ng=8
xmt tail vbn vss vss sg13_lv_nmos w=96u l=1u ng=12      $ 24 x bias, 270 uA

* fold sources
xmp1 f1 vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14    $ 22 x bias, 200 uA
xmp2 f2 vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14

* PMOS cascodes, output side boosted
xmp3 md vcp f1 vdd sg13_lv_pmos w=30u l=0.25u ng=6    $ short, 36 fF of gate keeps the booster loop fast
xmp4 out gp f2 vdd sg13_lv_pmos w=30u l=0.25u ng=6

* NMOS cascode mirror, output side boosted
xmn5 md vcn n1 vss sg13_lv_nmos w=20u l=0.5u ng=2      $ n1 near 0.15 V, room for OUT down to 0.30 V
xmn6 out gn n2 vss sg13_lv_nmos w=20u l=0.5u ng=2
xmn3 n1 md vss vss sg13_lv_nmos w=20u l=1u ng=2         $ 5 x bias, 50 uA
xmn4 n2 md vss vss sg13_lv_nmos w=20u l=1u ng=2

* gain boosters
* Each booster holds its node at the twin on the mirror side, so the fold
* sources and the NMOS mirror work at equal drain voltages.
xbp vdd vss f2 f1 gp vbn vbp vcn vcp ota_boost_p
xbn vdd vss n2 n1 gn vbn vbp vcn vcp ota_boost_n

* offset storage
xcos inm sum cap_cmim w=51.6u l=51.6u                    $ 4.0 pF, top plate on INM

* calibrate drivers
xdp1 calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn1 calb cal vss vss sg13_lv_nmos w=1u l=0.13u
xdp2 calt calb vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn2 calt calb vss vss sg13_lv_nmos w=1u l=0.13u

* OUT to INM
* Bootstrapped on VREF2, with a small plain gate that holds the loop closed through idle.
xsb1 out inm vref2 calt calb vdd vss bootswitch w=2u wp=1u
xsn1 out calt inm vss sg13_lv_nmos w=1u l=0.13u
xsp1 out calb inm vdd sg13_lv_pmos w=3.3u l=0.13u   $ returns the NMOS charge on Cos, r within 0.04 mV

* SUM to VREF2
xsb2 sum vref2 vref2 calt calb vdd vss bootswitch
xsn2 sum calt vref2 vss sg13_lv_nmos w=1u l=0.13u
xsp2 sum calb vref2 vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
xc1 f1 vss cparasitic c=5f
xc2 f2 vss cparasitic c=5f
xc3 md vss cparasitic c=5f
xc4 out vss cparasitic c=5f
xc5 inm vss cparasitic c=3f
xc6 tail vss cparasitic c=5f
xc7 gp vss cparasitic c=3f
xc8 gn vss cparasitic c=3f
xc9 n1 vss cparasitic c=3f
xc10 n2 vss cparasitic c=3f
.ends ota

* PMOS cascode booster, NMOS input pair near vdd
.subckt ota_boost_p vdd vss in ref out vbn vbp vcn vcp
xmt tail vbn vss vss sg13_lv_nmos w=8u l=1u             $ 2 x bias, 20 uA
xm1 fold in tail vss sg13_lv_nmos w=4u l=0.5u           $ quarter of the tail, 3/4 of its gm reaches the fold
xm2 vdd ref tail vss sg13_lv_nmos w=12u l=0.5u ng=3     $ three fingers of xm1, equal finger width for equal vth
xms fold vbp vdd vdd sg13_lv_pmos w=6.3u l=0.5u         $ 1 x bias, 10 uA
xmc out vcp fold vdd sg13_lv_pmos w=3u l=0.5u           $ wider rings in a 0.15 V step, narrower loses gain
xml lo vbn vss vss sg13_lv_nmos w=2u l=1u               $ half bias, 5 uA
xmlc out vcn lo vss sg13_lv_nmos w=2u l=0.5u            $ cascoded load, booster gain near 49 dB
xc1 fold vss cparasitic c=2f
xc2 tail vss cparasitic c=2f
.ends ota_boost_p

* NMOS cascode booster, PMOS input pair near vss
.subckt ota_boost_n vdd vss in ref out vbn vbp vcn vcp
xmt tail vbp vdd vdd sg13_lv_pmos w=12.6u l=0.5u        $ 2 x bias, 20 uA
xm1 fold in tail vdd sg13_lv_pmos w=8u l=0.5u           $ quarter of the tail, 3/4 of its gm reaches the fold
xm2 vss ref tail vdd sg13_lv_pmos w=24u l=0.5u ng=3     $ three fingers of xm1, equal finger width for equal vth
xms fold vbn vss vss sg13_lv_nmos w=4u l=1u             $ 1 x bias, 10 uA
xmc out vcn fold vss sg13_lv_nmos w=8u l=0.5u           $ wide, fold 0.2 V above vss keeps xms saturated
xml lo vbp vdd vdd sg13_lv_pmos w=3.15u l=0.5u          $ half bias, 5 uA
xmlc out vcp lo vdd sg13_lv_pmos w=3u l=0.5u            $ cascoded load, booster gain near 44 dB
xc1 fold vss cparasitic c=2f
xc2 tail vss cparasitic c=2f
.ends ota_boost_n
