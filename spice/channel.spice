* nep-monitor-adc channel

.subckt channel vdd vss pd vref2 vrefp vrefn tpin atest
+ cal rst intg dump samp chg bottom eq park shp shn jp jn dp dn alt cmp inj atg ped dec

* blocks
* The core's OTA output and the plate of Cf and CL are joined here as out.
xbias vdd vss vbn vbp vcn vcp bias
xcore vdd vss vref2 vrefp vrefn vbn vbp vcn vcp sum out out
+ cal rst chg bottom eq park shp shn jp jn dp dn alt core
xcomp vdd vss out v0 cmp dec vbn comparator
xinj vdd vss sum tpin vrefn inj injector

* photodiode switches
xintg pd sum intg vdd vss channel_switch
xdump pd vref2 dump vdd vss channel_switch

* CDS hold
* 1 kohm rppd: 2 ns with the hold capacitor. OUT steps by about 8 mV when the reset
* opens, and V0 must follow it within 0.05 mV in the 30 ns sample window.
xrhold out hold_r vss rppd w=0.5u l=1.9u
* bootstrapped on VREF2, with a plain gate that holds V0 on OUT through idle
xsampb1 samp samp_b vdd vss channel_inverter
xsampb2 samp_b samp_d vdd vss channel_inverter
xsamp hold_r v0 vref2 samp_d samp_b vdd vss bootswitch
xsamph hold_r v0 samp vdd vss channel_switch
* hold 2.00 pF: kT/C of 0.05 fC at SUM
xchold v0 vss cap_cmim w=36.45u l=36.45u

* pedestal
* Stepped down after the V0 sample so that a zero burst reads about 34 codes and
* a comparator offset of either sign never clips weak bursts at code 0.
* 20 fF: 3.6 um square, 20 fC for the 1.0 V step
xcped sum ped_plate cap_cmim w=3.6u l=3.6u
xpedbuf ped ped_b vdd vss channel_inverter
xpedbuf2 ped_b ped_drv vdd vss channel_inverter
* plate driver between the references: PMOS passes VREFP, NMOS passes VREFN
xpedp ped_plate ped_drv vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xpedn ped_plate ped_drv vrefn vss sg13_lv_nmos w=0.3u l=0.13u

* analog test pin
xatg out atest_r atg vdd vss channel_switch
* 100 kohm rhigh: isolates a 50 pF tester load from OUT
xratest atest_r atest vss rhigh w=0.5u l=36.5u

* estimated wire loads
xwsum sum vss cparasitic c=50f
xwout out vss cparasitic c=50f
xwv0 v0 vss cparasitic c=20f
xwpd pd vss cparasitic c=20f
xwhr hold_r vss cparasitic c=5f
xwat atest_r vss cparasitic c=5f
xwped ped_plate vss cparasitic c=3f
.ends channel

* transmission gate with its own driver
.subckt channel_switch a b en vdd vss
xbuf1 en en_b vdd vss channel_inverter
xbuf2 en_b en_d vdd vss channel_inverter
* 2u/4u: about 1 kohm mid-rail at tt, small injection on SUM
xn a en_d b vss sg13_lv_nmos w=2u l=0.13u
xp a en_b b vdd sg13_lv_pmos w=4u l=0.13u
xwd en_d vss cparasitic c=2f
xwb en_b vss cparasitic c=2f
.ends channel_switch

* minimum inverter
.subckt channel_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends channel_inverter
