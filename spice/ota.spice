Folded-cascode OTA
.subckt ota vdd vss vref2 sum out cal vbn vbp vcn vcp

* input pair and tail
xmi1 f1 vref2 tail vss sg13_lv_nmos w=40u l=0.5u ng=8   $ 2 mS at 140 uA
xmi2 f2 inm tail vss sg13_lv_nmos w=40u l=0.5u ng=8
xmt tail vbn vss vss sg13_lv_nmos w=96u l=1u ng=12      $ 24 x bias, 270 uA

* fold sources
xmp1 f1 vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14    $ 22 x bias, 200 uA
xmp2 f2 vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14

* PMOS cascodes
xmp3 md vcp f1 vdd sg13_lv_pmos w=60u l=0.5u ng=6
xmp4 out vcp f2 vdd sg13_lv_pmos w=60u l=0.5u ng=6

* NMOS cascode mirror
xmn5 md vcn n1 vss sg13_lv_nmos w=20u l=0.5u ng=2
xmn6 out vcn n2 vss sg13_lv_nmos w=20u l=0.5u ng=2
xmn3 n1 md vss vss sg13_lv_nmos w=20u l=1u ng=2         $ 5 x bias, 50 uA
xmn4 n2 md vss vss sg13_lv_nmos w=20u l=1u ng=2

* offset storage
xcos inm sum cap_cmim w=51.6u l=51.6u                    $ 4.0 pF, top plate on INM

* calibrate drivers
xdp1 calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn1 calb cal vss vss sg13_lv_nmos w=1u l=0.13u
xdp2 calt calb vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn2 calt calb vss vss sg13_lv_nmos w=1u l=0.13u

* OUT to INM
xsn1 out calt inm vss sg13_lv_nmos w=4u l=0.13u         $ 0.3 kohm against Cos, keeps the CAL pole past 150 MHz
xsp1 out calb inm vdd sg13_lv_pmos w=8u l=0.13u

* SUM to VREF2
xsn2 sum calt vref2 vss sg13_lv_nmos w=4u l=0.13u
xsp2 sum calb vref2 vdd sg13_lv_pmos w=8u l=0.13u

* wire loads
xc1 f1 vss cparasitic c=5f
xc2 f2 vss cparasitic c=5f
xc3 md vss cparasitic c=5f
xc4 out vss cparasitic c=5f
xc5 inm vss cparasitic c=3f
xc6 tail vss cparasitic c=5f
.ends ota
