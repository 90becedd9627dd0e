Design notes
============

Each design failure met while building the channel, with its cause and fix. The figures come from single-bench runs (``signoff sim signoff/nep_monitor_adc.toml BENCH --corner C``) on the schematic at the time of each change.

Share settling at the typical corner
------------------------------------

A 5 ns share first left 3e-4 of the step at tt. The equalize switch on the reservoir's bottom plate sits in series with the share path at VREF2, where a transmission gate is weakest. The equalize gates were widened to 20 um, and the tt error fell to 4e-7.

Share settling at the slow corner
---------------------------------

At ss, 1.14 V and -40 C a 10 um transmission gate has about 10 kohm near 0.6 V because both devices are close to off, so a 5 ns share left 7.1e-3 against 5e-5. No plain sg13_lv gate of reasonable size reaches the 0.8 kohm of the plan there. The switches that settle a charge near VREF2 are now bootstrapped (see Bootstrapped switches below).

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
Slow corner before the bootstrapped switches
--------------------------------------------

The channel of the previous release read 8 LSB of fit error at slow. Two frames of that channel were probed tick by tick at slow (a working copy of the channel bench with ``write``). SUM sat 2.5 to 2.9 mV from VREF2 at the end of CAL, the discharged half of N reached 0.594 V instead of 0.600 V, the two halves of N were 10 mV apart after the join in FORCE, and V0 was 1.6 mV from OUT at the end of CDS. Every one of these nodes is settled by a transmission gate near 0.6 V, where both of its devices are nearly off at that corner.

Bootstrapped switches
---------------------

spice/bootswitch.spice is one bootstrapped NMOS switch with a parallel PMOS, a boost capacitor recharged to vdd in every off tick, and a bottom-plate follower on a reference node. Four faults were met while it was brought up, each found from its internal nodes in a scratch bench at the failing corner:

* The first cut never turned on at slow for a reference below 0.6 V. The kick that pulls the PMOS gate node x down at turn-on pulled it onto the boost capacitor's bottom plate, which floats at that moment, while a PMOS still held x at the top plate. The pull-up now runs through a second PMOS gated by the enable, which is off from the first instant of turn-on.
* At turn-off at slow, x followed the bottom plate to -0.27 V, the boost PMOS stayed on and drained the top plate to 0.62 V, and the gate hung at 0.18 V for 20 ns. A PMOS now lifts x to vdd as soon as the enable falls. Every reference is at or below VREF2, so the top plate never rises far enough above vdd to turn the boost PMOS back on.
* A held-on gate at fast lost its boost in about 3 us. A current probe on every device of the gate node showed 11 nA through the gate discharge stack. The off devices of that stack are now two 0.5 um devices in series and the top-plate devices are 0.5 um long. The held gate still droops by about 0.3 V in 100 us at fast (bench switch, figure held_droop_max_mv), which the plain gate beside every held-on switch covers.
* The first capacitor bank let the N join and the N discharges follow their own plate, because that plate sits at 0.1 V in FORCE. After the N join opened in FORCE the two halves of N fell by 4.2 mV and 10.3 mV (a probed frame at slow), because the boost's bottom plate takes C times V from its reference at every turn-on and the follower conducts while the bottom plate is pulled down at turn-off. A floating plate is therefore never a reference. The N join and discharges follow VREF2 with a smaller boost capacitor (4.9 um square, 0.58 x vdd), so that the gate stays within 1.26 V of 0.1 V. After the change the two halves of N agreed within 0.01 mV after the join.

The bench switch prints the on-resistance, the gate stress over the FORCE join, both discharges, an N share, CAL after an overload and the P equalize, the gate to bulk while off, and the held-on switches after 100 us.

Residual offset with the bootstrapped CAL switches
--------------------------------------------------

With a 4 um bootstrapped switch from OUT to INM, r was 0.58 mV at slow in the channel just after CAL opened, and 0.55 to 0.65 mV in the gain bench once that bench used the channel's own 8-tick CAL with a 30 mV entry step. The switch leaves about 2.4 fC of channel charge on the INM plate of Cos. The switch is now 2 um and a 3.3 um plain PMOS in parallel returns the opposite charge. The gain bench then gives r = 0.005 mV at tt, 0.023 mV at slow and -0.039 mV at fast (``signoff sim signoff/nep_monitor_adc.toml ota_gain --corner C``). The cancellation depends on the PMOS width by about 0.15 mV per micrometre.

Operating point with bootstrapped switches
------------------------------------------

The boost capacitors and the gates that are held on under reset have no DC solution, and the channel bench stopped with "timestep too small" after its operating point fell back to a transient. The channel bench now starts every node at 0 V (``uic``) and ramps the supply and the references in 20 ns, and RST_N rises at 301 ns, so the run begins at power-up.

Boost refresh before the first frame
------------------------------------

The first channel run at slow with bootstrapped switches read 29 LSB of fit error. Every frame but the first lay on one line. The probed first frame showed SUM 10 mV above VREF2 through the whole CAL, falling by 0.2 mV a tick. The CAL switches are held on from power-up and through idle, so their boost capacitors had never been charged, and only the small plain gates beside them conducted. The sequencer now opens the CAL, park and sample switches for the one tick between a START seen from idle and tick 0, and the sequencer bench fails if that tick is missing.

Comparator kickback on V0
-------------------------

Each strobe of the StrongARM kicked the floating V0 by 6 to 10 mV, and V0 kept 0.4 to 0.8 mV of it over the ten strobes, because OUT is driven back by the OTA while V0 keeps every residue. A resistor-loaded NMOS preamplifier (24/0.5 um pair, 19 kohm rppd loads, about 40 uA from vbn) now sits in front of the StrongARM and is on all the time. The bench comparator_kickback drives V0 through the channel's own hold branch and strobes at the channel's ticks with all decisions high, all low and alternating. It reads 0.0002 mV at tt and slow and 0.0037 mV at fast, where almost all of it is leakage through the hold switch. The first preamplifier (30 uA, 25 kohm, nothing across its outputs) had 0.166 mV rms of noise at fast. Because its load resistors are set by their voltage drop, its output noise goes as kT/C, so 30 fF across the outputs brought the estimate to 0.114 mV at the cost of a 2.0 ns time constant at slow.

Gain-booster loops (open)
-------------------------

The bench ota_boost_loop breaks each booster loop at its output gate. The PMOS booster has 41.9 degrees at slow with OUT at 0.30 V (47.1 at tt and 51.1 at fast). At the 158 MHz crossing its own internal pole gives 27 degrees of lag and the f2 node 15 degrees. A 14 fF cap_cmim from gp to vdd lowered the crossing and gave 52.0, 56.2 and 58.9 degrees at slow, tt and fast, with the loop bench's margins within 1.5 degrees. The same capacitor moved the 10 fC frame of the channel bench at tt from code 44 to 43 and took function_tt from 0.6 to 1.6 LSB (whole run of 2026-12-23), so it was taken out again, and the PMOS booster's margin stays on the pending list.

Overload recovery
-----------------

On the channel of the previous release at tt, a zero-charge frame read 8 LSB lower after a 1000 fC burst than before it. The overload frame left OUT at 0.98 V, and the next CAL, with plain transmission gates, did not settle in its 8 ticks, leaving r at -1.7 mV instead of +0.16 mV. With the bootstrapped CAL switches the same four frames read 27, 873, 1023 and 27 at tt without mismatch, a shift of 0 LSB.

Linearity at the slow corner (open)
-----------------------------------

Three recorded attempts, each a whole channel bench at slow (``signoff sim signoff/nep_monitor_adc.toml channel --corner C``):

#. The previous release with transmission gates read 8.0 LSB of fit error at slow and 0.6 LSB at tt and fast.
#. Bootstrapped switches with the boost on VREF2, the 2 um CAL switch with its cancelling PMOS, the 1 kohm hold resistor and the boost refresh before the first frame read 4.2 LSB at slow, 3.4 LSB at fast and 0.6 LSB at tt. These are the circuits as they stand.
#. The park and discharge switches with the smaller boost and every top-plate switch with a 6 um PMOS read 6.4 LSB at slow, 2.8 LSB at fast and 2.4 LSB at tt, and were taken back.

The probed frames point at charge left on the reservoirs rather than settling. In a probed frame at slow after attempt 2, P stood 237.5 mV and N 240.5 mV from SUM after FORCE, a 1.2% difference between the two reservoirs. Three switches account for it: T left SUM at release 2.2 mV below it (the park switch), the discharged half of N fell 2.8 mV below VREF2 when its switch opened, and the N join took 0.3 mV off both halves. A bench plate of 0.65 pF opened from VREF2 by one bootstrapped switch keeps -4 to -11 fC from slow to fast with the full boost and -1.6 to -3.7 fC with the smaller one (4 um NMOS, 2 um PMOS). A plain PMOS in parallel cancels it at one corner only, because the NMOS channel charge moves by a factor of 2.7 from slow to fast. The next step is a dummy on the floating side of each switch whose gate follows the boosted gate in opposition, so that it tracks the NMOS over corners.

Drawn core
----------

scripts/draw_core.py draws the whole core from the kit's PCells, taking every device size from the SPICE files: the capacitor array (six units common-centroid in a ring of 14 dummies, with Cf and CL), the bank's switches in two mirrored rows north and south of the array, the OTA along the south side and the reset switch at its east end. Signoff's LVS refuses the schematics' ``cparasitic`` wire loads as ideal elements, so the script also writes the LVS schematics without them (build/layout/core.spice holds spice/core.spice and every block it uses). In the CI run of commit 49d957e the core is DRC clean and matches its schematic with 441 devices, and the array alone keeps a plate spread of 0.033 fF.

The first bank ran every plate track the whole length of both switch rows beside the next plate, which left 110 to 300 fF on each plate and a spread of 189 fF. Each plate's switches now sit together above its own strap, every plate has the same Metal4 line through a column gap of the array, and a fitted length of extra track per plate evens out the totals (168.9 fF each, 0.013 fF apart in the plate bench of that CI run, counting each plate's wiring to every other net with its own bottom net, since every bottom sits at VREF2 in a share). Leaving out each plate's own bottom, as the array's own row does, would drop T's wiring to VREF2 and read 3.3 fF.

With that first bank in its place the channel read 11.8 LSB of fit error at tt (53 min of CPU for the seven frames, ``signoff sim`` with the core's layout key, 2026-12-23), and a 10 fC burst read code 92 instead of 44. The extracted netlist coupled SUM to each reservoir top by 5.6 to 6.3 fF, SUM to b1 and b6 by 5 and 6.5 fF, and T to its share partners by 9 to 11 fF. While T sits on SUM in a transfer the other reservoir discharges one half by 0.25 to 0.5 V, and through such couplings that would put femtocoulombs on SUM at every bit, against the 4 aC budget. Shields of vss beside every charge-node track, vss-covered crossings and a vss column inside each switch cell bring SUM and T to every bottom plate under 0.05 fF. What remains is 2.5 fF from SUM to each reservoir top, almost all inside the 10 um charge switches (their own source and drain metal, about 0.12 fF per um of width), and 0.1 to 1.6 fF from T to the reservoir tops, through the share switches and 0.56 fF between neighbouring MIM units. The 4.9 um boost capacitor first failed TV2.c, because the PCell insets its TopMetal1 0.56 um from the MIM edge; its TopVia2 was moved 0.1 um inward. A vss TopMetal1 wall between units does not fit the 24 um pitch (TM1.a and TM1.b), and a 26.2 um pitch broke the core's LVS in a way that was not found in time. With the shielded core the channel still converts badly: the seven-frame channel bench read 10.4 LSB of fit error at tt (codes 858, 107, 565, 255, 705 and 397 for 490, 10, 298, 106, 394 and 202 fC, and a test-mode error of 8.6 LSB; 53 min of CPU, ``signoff sim`` with the core's layout key, 2026-12-23), and single frames at tt, each its own run from power-up, read 107, 564 and 858 for 10, 298 and 490 fC. The frames of that shielded core were then probed tick by tick (next section).

The OTA's wiring is 15 to 25 times the schematic's estimates (sum 336 fF, out 84 fF, inm 82 fF, f1 and f2 74 fF against 3 to 5 fF, read from ``signoff extract`` of the shielded core). With the OTA extracted alone (``signoff sim`` of ota_loop with the core_ota netlist of ``signoff extract signoff/core_parts.toml core_ota`` in place of ota, 2026-12-23), ota_loop read 59.5 and 58.3 degrees in integration at tt and slow (60.4 and 59.8 on the schematic) and 79.6 and 73.8 in calibrate (86.9 and 82.7). The core is 546.8 x 378.0 um, eight times the architecture's 0.025 mm2 goal, as a first-cut floorplan whose blocks fill about 40% of the box.

Drawn core in the channel
-------------------------

A 10 fC frame from power-up was run at tt on the shielded core and on the schematic, saving SUM, OUT, V0, the six plates and the bank's bottoms, and read tick by tick (``signoff sim`` of a working copy of benches/channel_frame.sp with ``write``, 2026-12-23). Three faults showed.

- The two N halves stood 383.4 and 397.2 mV from VREF2 after FORCE. The Metal4 shields and the Metal5 cover of the two gap lines outside the side columns of the ring (the dummy lines of t4 and t6) were tied to nothing, because no join of the ring's bottom plates crosses them there. Each coupled 43.5 fF to its plate and 20 fF to vss, so t4 and t6 carried about 29 fF less than the other plates. The plate bench had summed every coupling as if each net were held and still read 0.013 fF. It now counts a net that no device ties in series with that net's own capacitance to the rest, and it reads 29.6 fF of spread on that netlist. The two lines are now joined to the ring's bottoms at its end rows.
- The P share left t1 and t3 4.8 mV apart at the end of its second tick, where the schematic settles within one, and the bottom equalize took three ticks. The drawn switches' gates rose only 0.60 V above VREF2 (0.56 V for the equalize switch, whose boost follows its bottom plate) against 0.87 V on the schematic. The bank's drivers drove en first and en_b one stage later, and with the drawn control lines (260 to 380 fF each) en_b lagged by 0.6 ns, so each gate's discharge path still conducted while the boost charge moved onto the gate. The driver and the discharge decode now drive en_b first, which raised the drawn boost to 0.70 V.
- The rest of the shortfall is the drawn switch cell itself, which puts about 58 fF on its boosted node against the 26 fF that the schematic assumed. The extracted cell alone, with ideal edges, gave 0.68 V of boost with its 7.2 um capacitor and gives 0.87 V with a 10 um one (``signoff sim`` of a one-switch deck on the cell's layout key, tt). The full boost capacitor is now 10 um and the small one 7 um, and the schematic carries the drawn cell's wire loads, including 0.2 fF per um of width between its terminals, which the OTA's CAL switch turns into a gain error on INM. The first set of those loads took only the gate's coupling to terminal b and left out en_b's, which put 0.39 mV of residual offset on INM in the gain bench, and a fixed 0.8 fF between the terminals of the 2 um CAL switch read as 70.9 dB of gain at fast. With every coupling of the drawn cell and the terminal coupling scaled to the switch's width, the gain bench reads 85.9, 91.2 and 81.3 dB, and a residual offset of 0.015, 0.039 and 0.048 mV against 0.005, 0.023 and 0.039 mV before the drawn loads (``signoff sim`` of ota_gain, 2026-12-23), close to the 0.05 mV row at fast. The switch bench then reads ron_max_kohm 1.08, 1.98 and 0.88 at tt, slow and fast (1.26, 2.94 and 0.90 before) and stress_max_v 1.045 V at fast (``signoff sim`` on the schematic, 2026-12-23).

With these changes, single frames from power-up on the extracted core read as below (``signoff sim`` of benches/channel_frame.sp with the core's layout key, one run per frame, 2026-12-23; ``make frame-line`` runs the same frames).

.. list-table::
   :header-rows: 1

   * - Burst (fC)
     - tt
     - slow
     - fast
   * - 10
     - 59
     - 53
     - 62
   * - 106
     - 221
     - 191
     - 243
   * - 202
     - 381
     - 335
     - 423
   * - 298
     - 541
     - 475
     - 599
   * - 394
     - 702
     - 622
     - 775
   * - 490
     - 863
     - 767
     - 955
   * - Fit error (LSB)
     - 1.2
     - 6.4
     - 3.8

The schematic now carries the drawn bank's wire loads too (169 fF on each top plate, most of it to the vss shields, 87 to 98 fF on each bottom and 100 to 380 fF on each control line), and its single frames at tt read the same codes as the extracted core within one code from 106 to 490 fC, but 55 instead of 59 at 10 fC (fit error 4.4 LSB). Which of the drawn couplings that the schematic lumps to vss accounts for those four codes has not been found. The four codes are not a difference of circuits. The extracted core's 10 fC frame read 55 at reltol 1e-3 and at 1e-5 and 59 only at 1e-4, and the schematic read 55 at 1e-4 and 1e-5, so that frame sits beside a step of four codes that one marginal decision settles (codes 56 to 58 were not swept).

The channel's configuration now gives the core its layout key, so the channel, overload, settle, transfer and kickback benches simulate the extracted core. In the ``signoff run`` of signoff/nep_monitor_adc.toml that followed (2026-12-23) the seven-frame channel bench read 862, 55, 539, 219, 701, 379 and 461 at tt (fit error 2.6 LSB, test error 2.4 LSB), 765, 51, 473, 191, 619, 335 and 447 at slow (6.4 and 2.1 LSB) and 951, 61, 599, 239, 771, 423 and 463 at fast (6.0 and 2.9 LSB), so function_tt is missed at 2.6 LSB where the schematic with its old estimates had read 0.6. The settling rows at slow and the V0 sample at slow (0.053 mV) are worse on the extracted core, and the channel deck takes about 35 min at each corner instead of 27.

Release of the reservoirs
-------------------------

A 10 fC frame from power-up was run on the extracted core at tt and at slow, saving the six plates, the four driven bottoms, SUM, OUT, V0, VREF2 and the phases, and read at the end of every tick (``signoff sim`` of a working copy of benches/channel_frame.sp with ``write``, on the circuits of commit e164e30, 2026-12-23). It read code 55 at tt and 51 at slow. The table gives each plate's distance from VREF2 in mV.

.. list-table::
   :header-rows: 1

   * - Tick, corner
     - t1
     - t2
     - t3
     - t4
     - t5
     - t6
   * - 15 (tops released), tt
     - -15.20
     - -15.07
     - -0.91
     - -0.91
     - -21.02
     - -20.95
   * - 16 (bottoms equalized), tt
     - 379.30
     - 379.37
     - -0.51
     - -0.49
     - -385.54
     - -385.28
   * - 32 (after FORCE), tt
     - 189.19
     - 189.08
     - -0.93
     - -0.25
     - -193.45
     - -194.15
   * - 16 (bottoms equalized), slow
     - 387.95
     - 387.98
     - -1.67
     - -1.65
     - -393.21
     - -392.92
   * - 32 (after FORCE), slow
     - 192.95
     - 192.81
     - -8.64
     - -7.99
     - -195.96
     - -199.07

One chg edge opened the top switches and the bottom switches together. The bottoms fell by about 20 mV below VREFN and VREFP as their own gates let go, and the tops followed them while their own switches still conducted, so that charge came from SUM. With the top plate's wiring taken as a quarter of its capacitance, N kept about 3.9 fC less than its share and P about 0.2 fC more. After the equalize P stood 6.2 mV (1.6%) closer to VREF2 than N at tt, and 5.2 mV at slow.

The sequencer now opens the top switches at tick 15, as before, and the bottom switches a tick later on their own line (bottom, with its own driver in the bank), and closes the equalize from tick 17 after a gap tick. A top then leaves SUM with its bottom held, and nothing that happens after that changes its charge. The sequencer bench fails if bottom falls with chg or in the tick after it. In the same frame (attempt 1) the tops kept -0.94 mV (P) and -2.16 mV (N) at tt, and after the equalize P and N stood 377.8 and -381.1 mV from VREF2.

The 1.2 mV left between P and N came from the bottom gates. A P bottom sits at VREFN through the NMOS of its 4 um gate and an N bottom at VREFP through the PMOS, which has about 2.5 times the resistance, so the charge that the top switch releases split differently between the top and the bottom. A bench of the schematic bank releasing its tops onto a held SUM read -1.40 mV on P and -1.70 mV on N at tt, and with both bottoms at the same reference the two matched within 0.02 mV. With a 10 um PMOS in each bottom gate it reads -1.41 and -1.45 mV at tt, -0.518 and -0.520 mV at slow and -2.72 and -2.73 mV at fast. In the probed frame on the extracted core (attempt 2) the tops kept -1.23 and -1.24 mV (P) and -1.40 and -1.42 mV (N) at tt, and after the equalize P and N stood 376.0 and -378.5 mV from VREF2. Their sum, -2.5 mV, is twice the common offset of the tops, which every plate carries alike and which the search does not see. The wider bottom gates moved the bank's drawing. With the 10 um PMOS in two or four fingers the row placer routed the bank into a short between sum and several control lines (LVS of signoff/core.toml), and with six fingers it placed the OTA under the bank's spine. Eight fingers of 1.25 um keep the bottom cell as tall as before, and the core then passes DRC and LVS. The plate trims were refitted (spread 0.037 fF).

The frame shows what is left for the reservoirs. The N join in FORCE leaves t5 and t6 0.7 mV apart at tt (0.54 fC) and 3.3 mV apart at slow. At tt this is the drawn switch cell, whose gate couples 1.00 fF to terminal b and 0.09 fF to terminal a, so each join and share puts about 1.3 fC more on one of its plates when it opens (extracted couplings of xj56, xs13, xs24, xs53 and xs64). At slow the N join does not settle in its one tick. The bench settle at slow leaves 2.2e-2 of a bit-3 join near VREF2 with the small boost and 2.9e-3 of a bit-2 join with the full boost, because the boost on VREF2 leaves about 0.6 V of gate drive there.

The seven-frame channel bench on the extracted core read as below (``signoff sim signoff/nep_monitor_adc.toml channel --corner C``, 2026-12-23). Attempt 1 ran on a working tree that had the bottom line but the old bottom gates, attempt 2 on the circuits of commit 379b545.

.. list-table::
   :header-rows: 1

   * - Circuits
     - tt codes (490, 10, 298, 106, 394, 202 fC)
     - Fit error tt, slow, fast (LSB)
   * - e164e30 (CI run of that commit)
     - 862, 55, 539, 219, 701, 379
     - 2.6, 6.4, 6.0
   * - Attempt 1: bottoms a tick after the tops
     - 862, 51, 535, 215, 701, 377
     - 2.6, 6.2, 4.8
   * - Attempt 2: and 10 um PMOS in the bottom gates
     - 862, 51, 535, 215, 699, 375
     - 2.6, 6.8, 6.4

Attempt 2 is kept, because the probed frame shows every plate leaving the release with the same offset, which is what the search needs. The channel's figure does not judge a change of this size. Its endpoints at 10 and 490 fC move by four codes between runs that differ by a few tenths of a femtocoulomb, as the 10 fC frame did with reltol (Drawn core in the channel), and each moves the line by that much. The largest errors left in the probed frames are the switch cells' uneven charge at each share and join and the joins that do not settle at slow, and at fast the bench bit_charge shows leakage into SUM (Net charge per bit cycle). Which of them sets each corner's figure has not been measured. In the same runs the test-mode frame read 455, 443 and 463 at tt, slow and fast, 1.6, 0.4 and 6.2 LSB from the line, because the line's endpoints moved while the test code did not.

V0 sample
---------

When the reset opens, OUT steps by about 8 mV, and with a 2 kohm hold resistor V0 was still 0.12 mV from OUT at the end of CDS at slow (probed frame). The resistor is now 1 kohm, and the bench settle reads 0.018, 0.043 and 0.008 mV at tt, slow and fast against 0.05 mV. The wider bandwidth raises the OTA noise sampled onto V0, which the model's noise row will count. Since the bottoms are let go a tick after the tops, the equalize moves the tops from tick 17, inside the sample window, and T leaves SUM at tick 16. The bench's hold copies now follow that release and read 0.029, 0.059 and 0.013 mV (``signoff sim`` of settle on commit d74a0fe, 2026-12-23), where their bank had been released long before the sample.

Net charge per bit cycle
------------------------

The bench bit_charge runs bits 2 to 10 through the real sequencer with both reservoirs empty (VREFP = VREFN = VREF2) and fits OUT over the cycles. Three things had to be found from the waveforms first. When T leaves SUM, OUT steps by about 8 mV and rings with a period near 5.5 ns, so OUT is averaged over each strobe tick. The chosen reservoir halves towards its fixed point at every share and the discharged half alternates, so the fit carries a 0.5^k term and a (-1)^k term beside its slope, without which the slope read 158 aC at tt. At reltol 1e-4 the levels scattered by about 50 uV between runs, so the deck runs at 1e-5. A known charge of 100 aC a cycle reads back within 3%, and 20 aC within about 5 aC, which is the bench's resolution. The figures are 5.7, 1.6 and 30.0 aC at tt, slow and fast against 4 aC. At fast, OUT drifts by -0.29 uV/ns with every switch idle, which is about 0.26 nA of leakage into SUM and 10 to 13 aC a cycle; it has not been traced to a device yet.

Core loop bench
---------------

The bench core_loop runs the integration and transfer cases, each also with the ATEST load, on one core with the channel's loads around it, the loop opened between out and outf. Its first version found no operating point at slow, and where it did, T was not on SUM: a held-on bootstrapped switch has no DC path to its gate, the boost capacitor being open at DC, so the park, equalize and discharge gates sat about 0.4 V above their terminals and the transfer case crossed at 143 MHz like the integrate case. The bench now holds each such gate at its boosted level (now 0.72 x vdd above VREF2, 0.56 x vdd for the small boost) and the floating top plates at VREF2 through 1 GH inductors, with a nodeset on the OTA, so that one start converges at every corner. T then reaches SUM (57 MHz at slow). On the extracted core the worst margin is 65.4, 62.5 and 66.4 degrees at tt, slow and fast, in test-mode integration, where the photodiode is dumped (``signoff sim`` of core_loop with the core's layout key, 2026-12-23). With the bias block, the injector and the sample switch drawn and extracted too, the operating point of the transfer case at OUT 0.85 V first failed at slow. The supply and reference nodes sit behind their source resistors and had no nodeset, so Newton started them at 0 V beneath the OTA's nodesets and with VREF2 apart from SUM, which the bench's 1 GH inductor joins. Every operating point then rested on gmin stepping, and one floating metal net of the drawn bias, which the extraction ties to ground through 1e15 ohm below ngspice's pivot threshold, changed the pivot order enough for this one to fail. The bench now starts vdd, VREF2, VREFP, VREFN and TPIN at their sources' levels, and 36 starts around the three levels at slow converge in at most 619 Newton iterations, where the old start needed up to 39 000 and failed twice. It then reads 65.8, 63.0 and 66.8 degrees at tt, slow and fast, with the same margins as before at the levels that converged (``signoff sim`` of core_loop on a frozen copy of the drawn core, bias and injector, 2026-12-23). Raising itl1 had not helped because an option set in the control block is dropped by the bench's reset. The bias and injector layouts are drawn with the row placer, the bias resistor straight so that Magic extracts the schematic's length. The first bias layout did not draw, because its devices share names with the OTA's matched pairs (xmp1 and xmp2) and the placer split them into matched units by name; the bias and injector devices now carry a cell prefix before they are placed. On the schematic core (the LVS netlist without wiring) it reads 55.5, 53.2 and 55.9 degrees, because the extracted wiring on SUM (335 fF) and on T lowers the crossing. At slow the photodiode's own switch (2 um and 4 um) has 17 kohm at 0.6 V, so the integrate case does not see the photodiode either, and its margin falls to that of the dumped case.

Transfer settling (open)
------------------------

The bench transfer_settle runs the channel through the real sequencer from power-up, with the channel's references, loads and tester source impedances, and measures bit 2's transfer (ticks 119 to 123), which moves OUT by about 0.15 V. Frame 1 has no burst, so bit 1 decides low, N shares with T, P discharges one half and OUT rises from 0.33 V. Frame 2 follows with a 400 fC burst, so P shares, N discharges one half and OUT falls from 0.73 V. Every control comes from the sequencer up to the clock edge of tick 123. The tester clock then stops for 150 ns, so that park stays closed and OUT can be read at its final level. OUT is read 20 and 25 ns into each transfer against its level 150 ns in. An earlier bench drove the switches from hand-written sources and was kinder than the channel: RST ended and T left SUM one tick early, the other reservoir did not discharge during the transfer and the pedestal was never stepped.

On the schematic before the drawn core's changes (commit 21f96ff, ``signoff sim`` of the bench) it read 0.345, 0.358 and 0.269 mV at 25 ns at tt, slow and fast, the rising step being the worst. When T joins SUM, SUM jumps by about 65 mV and OUT first moves 25 to 29 mV through Cf beyond the end of its swing. The fold node and the booster outputs swing by 0.1 to 0.15 V during the 5 ns slew, and the remaining error then decays with 4.3 to 6 ns rather than the loop's 2.6 ns. The bias lines move by about 1 mV and recover over 30 ns, which leaves about 0.1 mV at 25 to 30 ns. Holding them at their DC levels removed that tail but left 0.41 mV at 25 ns, because the bias excursion speeds up the slew. The other reservoir's discharge switch opens 20 ns into the transfer. Its boost capacitor's bottom plate is pulled to ground while the gate still holds the tie to VREF2 on, so about 20 fC leaves VREF2 in 0.2 ns. VREF2 dips 5.5 mV through the 50 ohm pin and OUT is pushed down by 1.3 mV, which always adds to the rising step's error. With dp held low the rising step left 0.253 mV at tt and 0.289 mV at slow, and with the discharge shortened to three ticks in bits 2 to 5 it left 0.278 mV at tt (patched working copies). On the extracted core the rising step leaves 0.97 mV at tt (``signoff run`` of signoff/nep_monitor_adc.toml, 2026-12-23). The boost must be released after the gate falls (or the discharges need their own VREF2 net), and the OTA must recover faster from the first step on SUM.

MSB transition sweep
--------------------

``make msb-sweep`` ran on the schematic before the drawn core was in the channel, one one-thread frame a job (``--corners tt -j 2`` and ``--corners slow -j 2``, started 2026-12-23 03:02 and 03:13 UTC). At tt the codes went from 508 at 284.18 fC straight to 512 at 284.33 fC: codes 509, 510 and 511 are missing, 512 is 6.25 LSB wide (284.33 to 287.89 fC) and 513 is 1.00 LSB wide. At slow (0.665 fC a code) the codes went from 506 at 318.15 fC to 512 at 318.32 fC: codes 507 to 511 are missing, 512 is 7.25 LSB wide (318.32 to 322.97 fC) and 513 is 1.00 LSB wide. So the search still places bit 1's threshold about 3.7 fC (tt) and 4.7 fC (slow) away from where bits 2 to 10 place it. The probed reservoirs after FORCE (Linearity at the slow corner) point the same way: if P and N differ by 1.2% of their 300 fC, the bits below the MSB add up to about 3.6 fC more or less than bit 1's step. The six-charge fit does not see it, because none of the six charges falls near 286 fC. The sweep has not been run again on the extracted core or after the release change (Release of the reservoirs), because each corner takes about 40 one-thread frames.

Decision path of the sequencer
------------------------------

The sequencer takes the comparator's decision straight into the registers of the next bit's first share tick, one clock edge after it strobes. The first constraint gave the comparator 4 ns of the 5 ns tick, the plan's decision budget, and the stock flow then missed setup by 0.684 ns at the slow corner: after cmp's 0.5 ns, the 0.5 ns left was less than the six gates (1.0 ns) from dec to the parity, alt, share and decision registers, and timing repair after the clock tree could not shorten them (``python3 scripts/sequencer_flow.py``, 2026-12-23). The comparator decides in 1.12 ns at slow at 0.05 mV overdrive (row comparator_decision), so its row now allows 3 ns and the constraint gives dec 3.5 ns after the edge. The same flow then closes with 0.041 ns of setup slack and 0.110 ns of hold slack, and no routing violations. The flow also reports 1.36 mW for the sequencer at 200 MHz from the typical Liberty, almost all of it in its 63 flip-flops and the clock tree, so the channel and its logic draw 2.03 mW against the specification's 1.7 mW (item total_power in signoff/pending).

Strobe after the join (open)
----------------------------

In every bit cycle of bits 2 to 10, T leaves SUM at the join tick and the comparator strobes on the next clock edge, the same edge on which the join switch opens. SUM steps by about 7 mV when T leaves, OUT rings with a period near 5.5 ns, and the opening join kicks OUT again through the wiring, so OUT moves by several millivolts inside the strobe tick (a probed bit-charge deck at tt, OUT read every nanosecond). Bit 1 has no transfer before its strobe and sees a settled OUT. The model's bit-charge decks read the comparator's preamplifier on OUT in the first half nanosecond of each strobe tick against its level at the tick's end, referred to its input through its gain (6.2 at tt): bits 2 to 10 decide as if OUT stood 1.51 mV (after a 1) and 1.11 mV (after a 0) lower than it does (``signoff sim`` of the model bench at tt, 2026-12-23). In the model this moves bit 1's threshold against the others and gives 1.88 LSB of DNL at code 512 alone, which is the size of the code-512 widths that the MSB sweep and the probed frames show on transistors. At slow the offset is 2.7 mV and the model's DNL 4.59 LSB with three missing codes, and in the ten mismatch samples at tt it moves from 0.3 to 3.6 mV, partly because the preamplifier's own offset in each sample moves where it reads the kick. The planted model fault (unit C1 drawn 19.8 um square) makes C1 591.2 fF and leaves a missing code at tt, so dnl fails with it, but dnl fails without it too until this offset is removed. A first version read OUT itself half a nanosecond after the edge, where the join's kick peaks, and gave 5 to 9 mV, which the preamplifier does not follow. The strobe must come later than the join's edge and OUT must settle faster after T leaves SUM.

Kickback bench in a mismatch sample
-----------------------------------

The model's kickback deck forces three high and three low decisions by stepping OUT 3 mV above and below the held V0. In mismatch sample 9 at tt all six decisions went high, because the comparator's own offset in that sample is larger than 3 mV, and the model bench stopped, as it must when a forced decision goes the wrong way. The step is now 15 mV, and sample 9 reads a kickback of the same size as the others.

Two megasamples a second (open)
-------------------------------

The stretch bench channel_2msps runs the same sequencer from a 400 MHz clock, so a frame is 500 ns and INT 200 ns, with the six linearity charges. It read 847, 45, 519, 206, 688 and 368 for 490, 10, 298, 106, 394 and 202 fC at tt, 7.2 LSB from the two-point line (``signoff sim`` of channel_2msps at tt on commit 7a9f210, 2026-12-23, 2108 s of CPU). A probed copy of the same deck shows the cause: each strobe of bits 2 to 10 now comes 2.5 ns after T leaves SUM, while OUT still stands 4.6 to 7.4 mV below the level it settles to, and in the 298 fC frame bit 7 saw -0.7 mV at its strobe against +4.3 mV settled and decided low (code 519 where the line gives 526). The 12.5 ns transfers also leave about 3.3 mV. Bit 1, with no transfer before it, reads a settled OUT. The stretch row needs a tick between the join and the strobe, or an OTA that recovers faster when T leaves SUM.

Noise at the fast corner (open)
-------------------------------

The model adds every noise term at the worst decision (bit 10), each traced through the search from its own event: the comparator and the OTA at the decision and at the V0 sample from .noise, kT/C of the hold capacitor and of Cos, of the reservoirs' charging, of every share, discharge and join, of T leaving SUM after each transfer, and of the photodiode joining and leaving SUM. It reads 0.632, 0.514 and 0.771 LSB at tt, slow and fast (``signoff sim`` of the model bench on the circuits of commit 7a9f210, 2026-12-23), against 0.7. At fast the OTA's noise at the decision gives 0.376 LSB alone (0.221 mV at OUT, where the plan budgeted 0.13 fC), and the LSB is 10% smaller at cap bcs. kT/C on Cos counts 0.24 LSB because a residual offset from CAL acts on every discharge and adds up through the ten bits (3.7 times at bit 10). No circuit change has been tried yet. The levers are the OTA's noise bandwidth at the decision (CL, or a lower-noise input pair) and a larger unit.

Crossings
---------

Each block's shortest bench ran at the crossings of the supply, temperature and passive ranges with ``make crossings`` (``signoff run benches/crossings.toml -j 2``, started 2026-12-23 02:52 UTC, 8 min 36 s of wall time), on the circuits as they stand after the bootstrapped switches, the comparator preamplifier and the boost refresh. An earlier run (2026-12-22 23:49 UTC) carried a 14 fF capacitor on the PMOS booster and a bank whose park and discharge switches had the small boost; its figures are replaced by these. The channel deck itself was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss, 1.14 V, -40 C, wcs
     - ff, 1.14 V, 85 C, bcs
     - tt, 1.14 V, -40 C, cap bcs
     - ss, 1.14 V, -40 C, bcs
     - ff, 1.26 V, 85 C, wcs
   * - switch_ron (kohm)
     - at most 0.8
     - 2.935 missed
     - 1.164 missed
     - 2.871 missed
     - 6.565 missed
     - 0.880 missed
   * - switch_stress (V)
     - at most 1.26
     - 0.984
     - 0.904
     - 0.933
     - 0.944
     - 1.037
   * - switch_held (kohm)
     - at most 5
     - 1.44
     - 1.77
     - 1.14
     - 1.54
     - 1.08
   * - ota_gain_swing (dB)
     - at least 72
     - 91.2
     - 65.1 missed
     - 90.1
     - 87.9
     - 84.4
   * - ota_residual_offset (mV)
     - at most 0.05
     - 0.023
     - 0.039
     - 0.007
     - 0.015
     - 0.026
   * - pm_integrate (deg)
     - at least 55
     - 59.8
     - 59.1
     - 54.5 missed
     - 55.0
     - 63.5
   * - pm_transfer (deg)
     - at least 55
     - 69.9
     - 68.3
     - 66.1
     - 66.2
     - 72.1
   * - pm_calibrate (deg)
     - at least 45
     - 82.7
     - 87.7
     - 76.0
     - 76.0
     - 99.8
   * - boost_p_margin (deg)
     - at least 45
     - 41.9 missed
     - 52.8
     - 39.2 missed
     - 39.8 missed
     - 52.6
   * - boost_n_margin (deg)
     - at least 45
     - 52.6
     - 58.1
     - 51.7
     - 52.0
     - 57.4
   * - bias_startup (us)
     - at most 5
     - 0.084
     - 0.091
     - 0.069
     - 0.081
     - 0.099
   * - share_settling
     - at most 5e-5
     - 1.2e-04 missed
     - 2.4e-07
     - 9.0e-06
     - 1.7e-04 missed
     - 1.1e-07
   * - comparator_decision (ns)
     - at most 4
     - 1.12
     - 0.76
     - 0.83
     - 1.06
     - 0.64
   * - comparator_noise (mV, .noise estimate)
     - at most 0.15
     - 0.078
     - 0.116
     - 0.082
     - 0.084
     - 0.107
   * - comparator_kickback (mV)
     - at most 0.03
     - 0.0002
     - 0.0026
     - 0.0001
     - 0.0002
     - 0.0032

Five rows are missed there. Three of them are the slow-corner misses of the channel's own table, which the cold crossings make worse: switch_ron, share_settling and the PMOS booster margin (39.2 degrees at tt, 1.14 V, -40 C with cap bcs). The switch's boost on VREF2 leaves only about 0.6 V of gate drive at 0.6 to 0.85 V, and cap bcs shrinks the boost capacitor against the gate node, so the small boost falls from 0.67 to 0.62 V and its resistance more than doubles (6.6 kohm at ss with passives bcs). The other two were probed in working copies of their benches in the earlier run and read the same now. The OTA loses gain at the top of the swing when fast, hot and at 1.14 V: at OUT 0.86 V the output PMOS cascode has only 93 mV across it, because the fold nodes sit 0.19 V below vdd when hot and the PMOS booster holds f2 30 mV under f1. Widening the cascode-gate bias device made it worse (58.3 dB), so a replica-biased cascode gate is needed. The integrate margin falls to 54.5 degrees when cold with cap bcs, because the smaller Cf and CL move the unity-gain frequency from 88 to 103 MHz against an unchanged phase curve; 100 fF more on OUT gave 55.7 degrees in a probe. Each miss is listed in signoff/pending.

Test injector
-------------

The injector was first drawn by the generic block drawer, which gave SUM a Metal4 track beside the plate's track and under the capacitor. Its extraction (``signoff extract signoff/core_parts.toml injector``) coupled the plate to SUM by 5.13 fF and inj_d to SUM by 0.96 fF. The channel's configuration gave a layout key to the core only, so the test frame simulated the schematic injector, whose estimated wire loads went to vss, and no bench saw the coupling. With the injector's layout key added, ``signoff sim`` of the channel bench at fast (circuits of commit c9771ca with that key, 2026-12-24) read the test frame at 467 against 457.0 from the line through the 10 and 490 fC frames: 10.18 LSB against at most 8, the other six codes unchanged.

Into a SUM held at 0.60 V by a source, with the plate stepped from TPIN to VREFN, that drawing delivered 279.0, 254.2 and 229.4 fC at slow, tt and fast against 274.8, 250.2 and 225.4 fC from the schematic: 4.0 to 4.2 fC more, which does not follow the MIM corner (an ngspice deck of the injector alone with one plate step at each corner, run outside signoff and not committed, 2026-12-24).

The injector is now drawn by hand (scripts/draw_core.py, draw_injector): each device at its own column, each riser and track drawn in the script, and SUM only the capacitor's top plate with one TopMetal2 pin over it, the capacitor 4 um clear of every other net. No shield was needed, since nothing but the capacitor's own plates lies near SUM. The extracted cell couples the plate to SUM by 1.02 fF and inj_d by 0.01 fF; a lone cmim PCell of the same size, extracted the same way, shows the same 1.02 fF between its own plates (the top plate's edge over the bottom plate's enclosure), so the drawing adds nothing to the capacitor's own. The same deck reads 275.9, 251.1 and 226.4 fC, 1.0 fC (0.4%) above the schematic at each corner. spice/injector.spice is the cell's hand-written LVS schematic and carries no wire loads.

``signoff sim`` of the channel bench on the circuits of commit f1fde4f, with the core and the injector extracted (2026-12-24), read the test frame at 459, 445 and 463 at tt, slow and fast, 2.41, 2.95 and 6.18 LSB from the line; with the schematic injector the CI run of commit 8a917da had read 455, 443 and 463 (1.59, 0.40 and 6.18 LSB). The six charges read the same codes at tt and fast as in that CI run, and 763, 47, 471, 190, 615 and 331 at slow (fit error 5.6 LSB, 6.8 before). About 1.7 codes of the 4-code move at tt are the capacitor's 1.0 fC; the other 2.3 codes have not been traced, and the test frame was not probed tick by tick.
