Design notes
============

Each design failure met while building the channel, with its cause and fix. The figures come from single-bench runs (``signoff sim signoff/nep_monitor_adc.toml BENCH --corner C``) on the schematic at the time of each change.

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

Skipped sequencer ticks in ngspice
----------------------------------

The first run of the channel bench at tt produced codes in every frame but not the right ones (255, 0, 384, 63, 512, 224, 448), with fit_error_lsb at 308. Probing the phases showed frames of about 135 clock periods instead of 200. The clock reached Icarus through an adc_bridge with a 0.1 V band between its low and high thresholds, so each rising clock edge passed through X, and Verilog counts both 0 to X and X to 1 as rising edges. Whether the analog time step landed inside the band decided whether a clock edge counted once or twice. The bridge now uses one threshold at VDD/2 for both levels.

First frame after reset
-----------------------

With the clock fixed, frames 3 to 7 converted within 1 LSB of a line, but frame 1 read 820 where about 860 was due, and frame 2 was 2 codes low (fit_error_lsb 33). The hold capacitor floated from power-up at 1.04 V, and the 30 ns CDS window could not pull it to OUT's reset level, because its charge also kicked OUT by 90 mV and the OTA had to recover first. V0 was 24 mV off in frame 1 and 1.3 mV off in frame 2. The sequencer now keeps the sample switch closed in idle and in CAL, so the hold capacitor tracks OUT before every frame. Frame 1 then read 860 and fit_error_lsb fell to 0.8 LSB at tt. The hold branch now also loads OUT in CAL, so the calibrate case of the loop bench carries it too.

Bias start-up bench
-------------------

The first start-up bench passed with the start-up device's gate tied to vss, for two reasons. Its settling measure used ``>`` in a ``let``, which the ngspice control language takes as output redirection, so the figure was always 0. The 10 us ramp also started the core without help, because leakage and the ramp's displacement currents pushed it out of its zero-current state near 0.65 V at tt. The comparisons now use ``gt``, and the bench adds a 100 us ramp, a brown-out to 0.3 V and a core at rest at full supply with its gates held at their off levels for the operating point. Without its start-up the core now needs 8.5 us at tt and never starts at slow, while the real start-up restores the current within 0.1 us at every corner. At first the planted fault still counted as not caught, because the bench stopped with an error at slow when the core never started, and a run that stops is no catch. A core that does not start, or still drifts at the end, now reads as the whole time after its ramp (131 us for the core at rest), which fails the row.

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

Operating point of the loop bench
---------------------------------

In the integrate, transfer and ATEST cases of ota_loop, INM and SUM floated, so their DC level, and with it OUT, was set by leakage through the open CAL switches. OUT sat near 0.88 V at tt, 0.68 V at slow and 0.99 V at fast, above the swing, and the margins were taken there. At slow the calibrate case once printed 439.6 degrees, which is 79.6 degrees wrapped by one turn. Each open case now closes its loop at DC only, through a 1 GH inductor from OUT to INM with a DC shift in series and another from SUM to VREF2, and runs at OUT levels of 0.30, 0.60 and 0.85 V. The bench prints the worst margin over the three levels and folds each phase into -180 to 180 degrees. The worst integrate margin is 60.4 degrees at tt, 59.9 at slow and 59.6 at fast.