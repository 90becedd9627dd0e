Design notes
============

Each design failure met while building the channel, with its cause and fix.

Share settling at the typical corner
------------------------------------

A 5 ns share first left 3e-4 of the step at tt. The equalize switch on the reservoir's bottom plate sits in series with the share path at VREF2, where a transmission gate is weakest. The equalize gates were widened to 20 um, and the tt error fell to 4e-7.

Share settling at the slow corner (open)
----------------------------------------

At ss, 1.14 V and -40 C a 10 um transmission gate has about 10 kohm near 0.6 V because both devices are close to off, so a 5 ns share leaves 7.1e-3 against 5e-5. No plain sg13_lv gate of reasonable size reaches the 0.8 kohm of the plan there. Boosted gate drive or another switch scheme is needed; the row stays pending.

Comparator memory
-----------------

The NAND hold latch loaded the two StrongARM outputs unequally depending on the stored decision, so the comparator leaned towards its last result. Inverters now buffer both outputs into a NOR hold latch.

Comparator noise
----------------

The first comparator reached 0.151 mV at tt because its integration window was only 0.21 ns. A 75 fF cap_cmim on each integration node doubled the window and brought the estimate to 0.110 mV.

Comparator kickback
-------------------

With unequal source impedances on its two inputs, each strobe kicked a differential disturbance of several millivolts and a 50 uV decision came out wrong. In the channel OUT (CL and the OTA) and V0 (a floating 2 pF) differ in the same way, so a kickback offset of a few LSB is expected. A preamplifier or matched input loading will fix it.

Plate parasitics
----------------

Four 10 um transmission gates put about 48 fF on every top plate, so the reservoir step is about 7% below Cu times dV. The code range shrinks by the same share; the pedestal and the full scale still fit at tt.

First whole-channel run
-----------------------

The first run of the channel bench at tt (``make sim``) produced codes in every frame but not the right ones (frames 1 to 7 read 255, 0, 384, 63, 512, 224, 448), so fit_error_lsb was 308. The cause is not found yet; the codes' regular bit patterns point at the decision path between the comparator and the sequencer or at the reservoir charge, and the next step is to probe OUT, V0 and dec in each bit of frame 1.

OTA gain at the ends of the swing
---------------------------------

The plain folded cascode reached only 46 dB at tt and 41 dB at fast over an OUT of 0.30 to 0.86 V. At L = 0.5 um each cascode has a gm times ro near 20, and the fold sources sit at the edge of saturation, so neither side of the output comes near the 2 Mohm that 72 dB needs. The output-side cascodes (xmp4, xmn6) are now gain-boosted. Each booster compares its node with the twin on the mirror side (f2 with f1, n2 with n1), so no reference branch is added and the fold sources and the NMOS mirror see equal drain voltages. The ota_gain bench gives 86 dB at tt, 91 dB at slow and 81 dB at fast. The boosters add about 55 uA, and the OTA draws 430 uA at tt.

Booster with a current-mirror output
------------------------------------

The first boosters were folded cascodes with a current mirror. Half of their signal passes the mirror node and a fold node, whose poles sit near 150 to 300 MHz at 5 uA a branch. Each booster loop then had only 20 to 35 degrees of margin, and the integrate loop gain showed a resonance near 200 MHz. Each booster is now one folded branch with a cascoded current-source load. The reference input has three times the input device's width, so 3/4 of the input's gm reaches the fold node. The booster loops now have 52 to 71 degrees of margin.

Finger width in the booster pair
--------------------------------

The single-branch boosters first held n2 about 100 mV above n1. In the PMOS pair one device was 8 um wide and the other 24 um in a single finger, and the model gives the wide finger an 86 mV higher threshold. The offset took most of the room below OUT at 0.30 V. The reference device is now three fingers of the input device's width (ng=3), and n2 stays within 20 mV of n1 at every corner.

Residual offset after CAL
-------------------------

The residual offset r was 0.42 mV before and after gain boosting, so it did not come from finite gain. When CAL opened, the OUT-to-INM switch left a net 1.7 fC on the INM plate of Cos, because its PMOS (8 um) carried twice the channel and overlap charge of its NMOS (4 um). The switch is now 3.5 um NMOS and 4.5 um PMOS, so the two charges cancel to within 0.1 fC. The ota_gain bench gives r = 9 uV at tt, 20 uV at slow and 25 uV at fast. Note that r moves by about 0.15 mV for each micrometre of width mismatch between the two devices. The smaller switch also settles CAL more slowly, as described below.

Gain bench at the slow corner
-----------------------------

The gain bench drove SUM with a fixed current ramp. With cap wcs, Cf is 10% larger and OUT stopped at 0.849 V. The ramp now moves charge through a copy of Cf, so OUT swings from about 0.25 V to 0.93 V at every capacitor corner. Two effects also distorted the figure. Measured values keep six digits, so a 20 mV step read SUM in 0.1 uV steps. Gate leakage into INM moves SUM by a few uV/us, and at 72 dB a 20 mV step moves SUM by only 5 uV. The bench now reads SUM as a deviation in microvolts and averages each step over a falling and a rising ramp, and its figure agrees with an AC sweep within 0.5 dB.

Booster settling (open)
-----------------------

A 0.15 V output step through a copy of Cf settles to within 0.1 mV in 20 ns at tt and slow. A slow hump of about 50 uV follows at 35 to 45 ns and fades within about 100 ns. This hump comes from the boosters and was not seen before. At fast, OUT overshoots by 0.14 mV at 20 ns and is within 0.1 mV at 25 ns. A wider cascode in the PMOS booster (xmc) adds gain but rings more. At 6 um the down-step at slow is still 0.17 mV off at 20 ns. Settling in the real transfer configuration still needs a bench.

CAL settling at the slow corner (open)
--------------------------------------

At ss, 1.14 V and -40 C, CAL leaves OUT about 3 mV from its final value 40 ns after a 30 mV entry step, and the first OTA left about 2 mV. Both CAL switches sit near 0.6 V, where their transmission gates are weakest (compare the share switches above). An error left at the end of CAL goes directly into r, so the channel's own CAL entry step decides how much this costs.

Operating point of the loop bench (open)
----------------------------------------

In the integrate, transfer and ATEST cases of ota_loop, INM and SUM float. Their DC level, and with it OUT, is set by leakage through the open CAL switches. OUT sits near 0.88 V at tt, 0.68 V at slow and 0.99 V at fast, which is above the swing. With OUT held at 0.30, 0.60 and 0.85 V, the margins are 64 to 66 degrees (integrate) and 72 to 74 degrees (transfer) at every corner. At slow the calibrate case once printed 439.6 degrees, which is 79.6 degrees wrapped by one turn, because the bench does not fold the phase.
