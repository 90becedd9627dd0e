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

Skipped sequencer ticks in ngspice
----------------------------------

The first run of the channel bench at tt produced codes in every frame but not the right ones (255, 0, 384, 63, 512, 224, 448), with fit_error_lsb at 308. Probing the phases showed frames of about 135 clock periods instead of 200. The clock reached Icarus through an adc_bridge with a 0.1 V band between its low and high thresholds, so each rising clock edge passed through X, and Verilog counts both 0 to X and X to 1 as rising edges. Whether the analog time step landed inside the band decided whether a clock edge counted once or twice. The bridge now uses one threshold at VDD/2 for both levels.

First frame after reset
-----------------------

With the clock fixed, frames 3 to 7 converted within 1 LSB of a line, but frame 1 read 820 where about 860 was due, and frame 2 was 2 codes low (fit_error_lsb 33). The hold capacitor floated from power-up at 1.04 V, and the 30 ns CDS window could not pull it to OUT's reset level, because its charge also kicked OUT by 90 mV and the OTA had to recover first. V0 was 24 mV off in frame 1 and 1.3 mV off in frame 2. The sequencer now keeps the sample switch closed in idle and in CAL, so the hold capacitor tracks OUT before every frame. Frame 1 then read 860 and fit_error_lsb fell to 0.8 LSB at tt.

Bias start-up bench
-------------------

The first start-up bench passed with the start-up device's gate tied to vss, for two reasons. Its settling measure used ``>`` in a ``let``, which the ngspice control language takes as output redirection, so the figure was always 0. The 10 us ramp also started the core without help, because leakage and the ramp's displacement currents pushed it out of its zero-current state near 0.65 V at tt. The comparisons now use ``gt``, and the bench adds a 100 us ramp, a brown-out to 0.3 V and a core at rest at full supply with its gates held at their off levels for the operating point. Without its start-up the core now needs 8.5 us at tt and never starts at slow, while the real start-up restores the current within 0.1 us at every corner.
