Design review
=============

The plan was broken by working concrete cases through it before any circuit was drawn, and again after a second reading of the plan. The figures in the failing cases come from those hand-worked cases and small charge models, not from the project's benches. Each finding below keeps its failing case, its severity, the fix taken and the test or run that covers it. Where the covering part is not built yet, the step that will cover it is named and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Test mode at tt: an injector plate stepped up from VREF2 to TPIN pushes +250 fC into SUM with the sign of a P transfer, so OUT falls below 0.30 V and the code reads 0 instead of about 427.
     - high
     - The plate rests at TPIN and steps down to VREFN when INT starts, with Cinj 0.25 pF. The expected charge uses the kit's area and perimeter terms at the corner.
     - The channel bench's test frame (row test_charge) at every corner.
   * - 2
     - Slow corner, plain folded cascode at L = 0.5 um: about 47 dB. Calibrating at 0.40 V while converting near 0.60 V leaves r near 1 mV, DNL 2 to 3.5 LSB and 4 LSB of fit error.
     - high
     - NMOS input pair at VCM = VREF2, so the offset is stored at the conversion's output level. Gain of 72 dB over 0.30 to 0.86 V, r at most 0.05 mV.
     - Bench ota_gain (rows ota_gain_swing, ota_residual_offset) at every corner. The model's DNL rows are not built yet.
   * - 3
     - Fast-corner noise reached 0.77 to 0.85 LSB once the V0 sample's OTA noise, the CAL kT/C on Cos and the photodiode switching were counted.
     - high
     - Cos 4 pF, hold 2 pF sampled through a resistor, CL 1 pF, T off SUM during CDS and decisions, Cinj 0.25 pF, comparator designed for 0.15 mV.
     - Bench comparator_noise (row comparator_noise, an estimate from .noise). The model's noise row is not built yet.
   * - 4
     - The DNL budget at the plan's own bounds exceeded 0.9 LSB in 71 of 100 seed sets, because systematic terms add linearly.
     - high
     - r at most 0.05 mV, plate mismatch at most 0.1 fF, each reservoir alternates its discharged half, terms summed linearly (0.82 LSB).
     - Rows dnl and dnl_mismatch of the model, not built yet. The sequencer bench checks the alternation.
   * - 5
     - Slow corner, bit 2: sharing through the join switches formed a four-capacitor ladder and left T 7.5e-3 short, so DNL reached 3.8 LSB.
     - high
     - Per-unit share and park switches, Ron at most 0.8 kohm, whole gap ticks at 200 MHz, bits 2-5 of 10 ticks and bits 6-10 of 8.
     - Bench share_settle (row share_settling); the sequencer bench checks that a join and a share never overlap.
   * - 6
     - Bit 1 at 300 fC had no settling time after INT, so only the MSB threshold moved (about 0.4 LSB of DNL at code 511/512).
     - low
     - Ticks 112-114 settle before bit 1 is strobed at tick 115.
     - The channel bench's 298 fC frame, at the MSB transition.
   * - 7
     - The first frame after reset or within 5 us of the supply ramp starts from arbitrary plate, Cos and hold voltages with the bias still settling.
     - medium
     - RST_N stays low 5 us after the supply ramp. While it is low the sequencer holds the CAL pattern with every top plate on SUM and the hold capacitor on OUT, so the first frame is valid.
     - The channel bench's first frame (490 fC) directly after reset; row bias_startup; the sequencer reset test.
   * - 8
     - A 50 pF tester pin behind 10 kohm on OUT through the whole INT window drops the loop gain to about 3.
     - low
     - 100 kohm in the ATEST path.
     - Bench ota_loop, integration case with the ATEST pin loaded (figure pm_integrate_atest_deg).
   * - 9
     - CI time: at 2 min a frame the channel bench takes 14 min a corner, and a circuit fault aimed at a channel row adds 14 min more.
     - medium
     - Circuit faults aim at bias_startup and the model, never at the channel bench. One frame's CPU time is measured by ``make cputime``.
     - CI's own run time and the CPU time, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Bits 2-10 were strobed in the tick in which T leaves SUM, while V0 and bit 1 are taken long after. The park switches' charge (say 0.6 fC) then shifts every transition but the MSB's by about 1 LSB, so code 511 or 512 nearly vanishes. The two-point fit hides it.
     - high
     - T leaves SUM one whole tick before every strobe (join tick, then strobe tick). The arrival of dec before the next share must be constrained in the sequencer's timing, and the remaining offset difference between bits, measured on transistors, belongs in the DNL model.
     - The sequencer bench checks that park is low in the tick before and during every strobe. The timing constraint (sequencer flow) and the model term are not built yet.
   * - 11
     - The calibrate phase cancels the OTA's offset but not the comparator's, and zero charge sat exactly at code 0. A 6 mV comparator offset (about 10 codes) makes every burst from 0 to 6 fC read 0.
     - high
     - A 20 fC pedestal is stepped onto SUM after the V0 sample, so zero charge reads about 34 codes and 500 fC still fits the code range at the low-capacitance corner.
     - The sequencer bench's converter model with +6 and -6 mV comparator offsets at 0, 2, 5 and 500 fC, and on transistors the overload deck's zero-charge frames in three mismatch samples (row overload_zero_code).
   * - 12
     - START had no defined meaning and there was no idle state, and TEST_EN changing during INT was undefined. Holding tick 199's pattern between bursts lets SUM and Cos float.
     - medium
     - START is a synchronised request, latched so a one-cycle pulse is never lost, and a frame begins from idle or directly after tick 199 while a request is pending. Idle holds the reset pattern. TEST_EN is sampled only at tick 0.
     - The sequencer bench: a START pulse from idle and during a frame, START held high, TEST_EN changed mid-frame.

Third review, after the first transistor channel
------------------------------------------------

The first transistor channel was probed node by node at the slow corner, and the changed plan was reviewed once more against the measured figures. Rows 13 and 19 come from the probes, the others from the review, checked against the search's arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Slow corner (ss, 1.14 V, -40 C): a 10/10 um transmission gate has 5.9 kohm at 0.6 V. r after CAL was 2.8 mV, a discharge stopped 6 mV short of VREF2, the halves of a reservoir were 3 to 14 mV apart after a join and V0 was 1.6 mV off, for 8 LSB of fit error. The gain bench read r as 0.02 mV because its CAL was longer than the channel's.
     - high
     - Every switch that settles a charge near VREF2 is a bootstrapped switch (spice/bootswitch.spice). The gain bench measures r after the channel's own 8-tick CAL entered with a 30 mV step.
     - Rows linearity at slow, switch_ron, ota_residual_offset and share_settling; bench settle (rows join_settling, discharge_settling, v0_sample), each at its own tick length and entry level.
   * - 14
     - A single NMOS switch holds about 3 fC. A charge left on SUM in every bit cycle shifts bit k's threshold by k-1 times that charge (1 fC a cycle is about 15 LSB of DNL).
     - high
     - Net charge on SUM per bit cycle at most 4 aC at every corner. The CAL switch's charge on Cos is cancelled by a plain PMOS.
     - Bench bit_charge (row bit_charge) runs bits 2 to 10 through the real sequencer with empty reservoirs. The model's dnl row is not built yet.
   * - 15
     - Every NMOS bulk is vss, so a boosted gate tied to one terminal reaches 1.7 V across a switch that closes on 0.1 V against 0.6 V (the FORCE join) or on OUT near 1.1 V (CAL after an overload).
     - high
     - The boost follows VREF2, or a driven terminal that is lower at turn-on. The N join and discharges, which close onto 0.1 V in FORCE, have a smaller boost on VREF2. No floating plate serves as a boost reference.
     - Bench switch (rows switch_stress and switch_gate_bulk_off) with the FORCE join, both discharges, an N share, CAL after an overload and the P equalize, at every corner.
   * - 16
     - Once the core is one flat extracted netlist, Cf's plate is no port, so the loop can't be broken, and block benches that name ota or capbank fall back to schematics.
     - high
     - The core has out and outf as two ports, joined one level up. Block and model benches instantiate the core with its other sections idle.
     - core_loop (row pm_core) and the agreement row, both listed in signoff/pending with the drawn core.
   * - 17
     - Equal loading of the comparator's inputs does not hold V0: OUT is driven back after each kick while V0 keeps every residue, so V0 walks by several mV over nine strobes.
     - medium
     - A resistor-loaded preamplifier in front of the StrongARM isolates both inputs, and its noise is counted in the comparator's budget.
     - Bench comparator_kickback (row comparator_kickback) with all decisions high, all low and alternating at every corner; row comparator_noise.
   * - 18
     - CPU time: 94 s a frame at slow, and the bootstrapped switches add devices, so the seven-frame channel at slow nears 20 min on one thread.
     - medium
     - One frame's CPU time is measured again after the switch change. Benches that repeat frames run each frame as its own one-thread job.
     - ``make cputime``; CI time in the README.
   * - 19
     - Overload at tt: a small burst after one above full scale reads about 3 LSB lower than the same burst before it.
     - medium
     - The frame after an overload must convert within 1 LSB of the same burst without it.
     - Bench channel_overload (zero, 500 fC, 1000 fC, zero) with three mismatch samples at tt (rows overload_zero_code, overload_full_code, overload_recovery), which also covers the comparator-offset case of row 11.
   * - 20
     - MSB transition at tt: sixteen single-burst frames from 281 to 285.7 fC read 510 and then 512, so code 511 is missing.
     - high
     - The per-bit charge and V0 drift budgets of rows 14 and 17. The model carries the measured offset between bit 1 and the later bits.
     - ``make msb-sweep`` sweeps single-burst frames across the transition in quarter-LSB steps and prints the widths of codes 509 to 514, recorded outside CI.
   * - 21
     - Test mode at fast with the drawn injector: SUM's track ran beside the plate's (5.1 fF), so the test frame read 10.2 LSB off.
     - high
     - SUM is the capacitor's top and one pin over it.
     - Row test_charge, injector extracted.
