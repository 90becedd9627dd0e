* nep-monitor-adc comparator

.subckt comparator vdd vss in ref clk dec vbn

* preamplifier
* It stays on and keeps the latch off the floating hold capacitor. A strobe then reaches V0
* only through the preamplifier's capacitances, which give the charge back as its outputs
* settle between strobes, so V0 keeps its charge through the ten decisions.
xpre vdd vss in ref pre_p pre_n vbn comparator_preamp

* clock buffer
xnc1 clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xpc1 clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* tail and four precharge gates
xnc2 clk_i clk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpc2 clk_i clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* input pair and tail
xfront vdd vss pre_p pre_n clk_i int_p int_n comparator_input

* Load the integration nodes with 75 fF each: the window at tt lengthens from 0.21 to 0.42 ns and
* the input-referred noise falls as its square root.
xci1 int_p vss cap_cmim w=7u l=7u
xci2 int_n vss cap_cmim w=7u l=7u

* latch
xnl1 out_a out_b int_p vss sg13_lv_nmos w=4u l=0.13u ng=2
xnl2 out_b out_a int_n vss sg13_lv_nmos w=4u l=0.13u ng=2
xpl1 out_a out_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpl2 out_b out_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* precharge
xpr1 out_a clk_i vdd vdd sg13_lv_pmos w=2u l=0.13u
xpr2 out_b clk_i vdd vdd sg13_lv_pmos w=2u l=0.13u
xpr3 int_p clk_i vdd vdd sg13_lv_pmos w=2u l=0.13u
xpr4 int_n clk_i vdd vdd sg13_lv_pmos w=2u l=0.13u

* Buffer both latch outputs before the hold latch: a gate of the hold latch loads
* out_a and out_b unequally in its two states, which gave the strobe a memory.
xns1 set out_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xps1 set out_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2 clear out_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xps2 clear out_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold latch, set when out_a falls (in above ref)
xno1 hold clear hold_b vdd vss comparator_nor
xno2 hold_b set hold vdd vss comparator_nor

* output buffer, with a matching load on the other side
xnb1 dec hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb1 dec hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb2 spare hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb2 spare hold vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
xwip int_p vss cparasitic c=3f
xwin int_n vss cparasitic c=3f
xwoa out_a vss cparasitic c=3f
xwob out_b vss cparasitic c=3f
xwclk clk_i vss cparasitic c=5f
xwdec dec vss cparasitic c=5f
.ends comparator

* preamplifier
* Resistor-loaded NMOS pair, gain 5.8 to 6.8 over the corners. Because the load drop fixes the
* resistors, the noise goes as kT/C at the outputs, and 30 fF across them sets it. The time
* constant is 1.6 ns at tt and 2.0 ns at slow, short against the tick between transfer and strobe.
.subckt comparator_preamp vdd vss in ref out_p out_n vbn
* 4 x the bias sink, 40 uA at tt
xn0 tail vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
* near weak inversion
xn1 out_n in tail vss sg13_lv_nmos w=24u l=0.5u ng=6
xn2 out_p ref tail vss sg13_lv_nmos w=24u l=0.5u ng=6
* 19 kohm: outputs near 0.8 V at tt
xr1 vdd out_n vss rppd w=0.5u l=38u
xr2 vdd out_p vss rppd w=0.5u l=38u
* 15 fF each way, so that both outputs see the same bottom plate
xcd1 out_p out_n cap_cmim w=3.1u l=3.1u
xcd2 out_n out_p cap_cmim w=3.1u l=3.1u
xwt tail vss cparasitic c=3f
xwp out_p vss cparasitic c=3f
xwn out_n vss cparasitic c=3f
.ends comparator_preamp

* input pair and tail
* NMOS pair on the preamplifier outputs near 0.8 V. Each strobe pulls both outputs down
* and lifts them above vdd at the precharge, and the preamplifier settles them back.
.subckt comparator_input vdd vss in ref clk int_p int_n
* 16 um: about 0.01 mV rms at the input behind the preamplifier
xn1 int_p in tail vss sg13_lv_nmos w=16u l=0.2u ng=8
xn2 int_n ref tail vss sg13_lv_nmos w=16u l=0.2u ng=8
xn0 tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xwt tail vss cparasitic c=3f
.ends comparator_input

* two-input nor
.subckt comparator_nor out a b vdd vss
xn1 out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2 out b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 out b mid vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator_nor
