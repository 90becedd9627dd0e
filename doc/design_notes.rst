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

Bias start-up bench
-------------------

The first start-up bench passed with the start-up device's gate tied to vss, for two reasons. Its settling measure used ``>`` in a ``let``, which the ngspice control language takes as output redirection, so the figure was always 0. The 10 us ramp also started the core without help, because leakage and the ramp's displacement currents pushed it out of its zero-current state near 0.65 V at tt. The comparisons now use ``gt``, and the bench adds a 100 us ramp, a brown-out to 0.3 V and a core at rest at full supply with its gates held at their off levels for the operating point. Without its start-up the core now needs 8.5 us at tt and never starts at slow, while the real start-up restores the current within 0.1 us at every corner.
