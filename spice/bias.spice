Beta-multiplier bias
.subckt bias vdd vss vbn vbp vcn vcp

* core mirror, 10 uA
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=6.3u l=0.5u   $ 1/19 of the OTA fold source
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=6.3u l=0.5u
xmn1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u       $ 1/5 of the OTA sink
xmn2 vbp vbn rs vss sg13_lv_nmos w=16u l=1u       $ K = 4
xrs rs vss vss rppd w=1u l=45u                    $ 11.7 kohm, 0.11 V across it at 10 uA

* NMOS cascode gate
xmp3 vcn vbp vdd vdd sg13_lv_pmos w=6.3u l=0.5u
xmn3 vcn vcn vss vss sg13_lv_nmos w=1u l=1u       $ sink held 0.2 V above its edge

* PMOS cascode gate
xmn4 vcp vbn vss vss sg13_lv_nmos w=4u l=1u
xmp4 vcp vcp vdd vdd sg13_lv_pmos w=2u l=0.5u      $ fold node held 0.2 V below vdd

* start-up
xmp5 st vss vdd vdd sg13_lv_pmos w=0.3u l=20u     $ sub-uA pull-up, loses to xmn5
xmn5 st vbn vss vss sg13_lv_nmos w=2u l=1u
xmn6 vbp st vss vss sg13_lv_nmos w=1u l=1u        $ pulls vbp low while vbn sits at zero

* wire loads
xc1 vbn vss cparasitic c=5f
xc2 vbp vss cparasitic c=5f
xc3 st vss cparasitic c=2f
.ends bias
