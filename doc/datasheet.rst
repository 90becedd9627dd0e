nep-monitor-adc datasheet
=========================

nep-monitor-adc measures the optical power of each upstream burst at an optical line terminal. It integrates a monitor photodiode's current on a 1 pF feedback capacitor for a 400 ns window, with correlated double sampling, and converts the integrated charge to 10 bits at 1 MS/s. One OTA does the integration and every step of the conversion. The conversion is a non-restoring binary search by serial charge redistribution: six equal 0.6 pF MIM capacitors form a positive reservoir P, a negative reservoir N and a transfer pair T, and at each step T carries half of one reservoir onto the feedback capacitor. There is no binary-weighted array and no trim. A test mode lets a production tester inject a known half-scale charge and watch the integrator on an analog pin.

The IP is built on IHP SG13G2 with sg13_lv devices and runs from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). The analog blocks are hand-written SPICE subcircuits, and the sequencer is synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function and level
   * - VDD, VSS
     - supply
     - 1.2 V (1.14 to 1.26 V) and ground
   * - PD
     - analog in
     - Photodiode cathode side: the channel draws the burst's charge out of SUM through PD. Designed for a photodiode of 0.5 pF with up to 1 nA of dark current. Full scale is 500 fC (1.25 uA for 400 ns).
   * - VREF2
     - reference
     - 0.60 V, the virtual ground and the OTA's input common mode
   * - VREFP, VREFN
     - reference
     - 1.10 V and 0.10 V. The reservoirs are charged to 0.50 V either side of VREF2 from them, so their difference sets the code range.
   * - TPIN
     - analog in
     - Test-charge level, 1.10 V. In test mode the injector's plate rests at TPIN and steps to VREFN when INT starts.
   * - ATEST
     - analog out
     - The integrator's output through a 100 kohm resistor during INT in test mode, for a tester load up to 50 pF. The pin settles with 100 kohm times that load (5 us at 50 pF), so within one INT window it follows only part of OUT's swing. Open otherwise.
   * - CLK
     - digital in
     - 200 MHz, one tick a period
   * - RST_N
     - digital in
     - Active low, asynchronous assertion, synchronised release
   * - START
     - digital in
     - A level sampled on CLK. Frames follow back to back while it is high.
   * - TEST_EN
     - digital in
     - Test mode for the next frame, sampled at tick 0
   * - CODE[9:0], VALID
     - digital out
     - The ten decisions, MSB first, held with VALID high from tick 196 to tick 199

The references and TPIN are driven from outside through 50 ohm in the testbenches. Every digital output drives its load through about 1 kohm, about a small standard cell.

Frame
-----

A frame is 200 ticks of 5 ns (1 us). Switches that conflict are separated by a whole tick.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Ticks
     - Phase
     - What happens
   * - 0-7
     - CAL
     - The OTA is in unity gain with the SUM side of its 4 pF offset capacitor on VREF2, so the offset is stored at the conversion's output level. The photodiode is dumped to VREF2 and T is parked on SUM.
   * - 8-16
     - RST, release
     - OUT is tied to SUM. The reservoir tops are charged on SUM with P's bottoms on VREFN and N's on VREFP. The tops are released at tick 15, the bottoms at tick 16, and RST opens.
   * - 17-22
     - CDS
     - The hold capacitor samples OUT through its 1 kohm resistor (V0, the reset level) while the bottoms equalize to VREF2.
   * - 23-31
     - FORCE
     - T takes half of P onto the feedback capacitor while N discharges one half, and N's halves rejoin. A 20 fC pedestal is stepped onto SUM.
   * - 32-111
     - INT
     - The photodiode is on SUM for 400 ns. In test mode the injector steps instead and OUT is gated to ATEST.
   * - 112-115
     - bit 1
     - Two settling ticks, then the comparator decides sign(OUT - V0).
   * - 116-195
     - bits 2-10
     - Bits 2 to 5 take 10 ticks and bits 6 to 10 take 8. T shares with P after a 1 or with N after a 0, and transfers onto the feedback capacitor while the other reservoir discharges one half. The halves rejoin, then the comparator decides.
   * - 196-199
     - OUT
     - CODE[9:0] and VALID

.. code-block:: text

   tick     0      8        15 17     23      32                 112 116          196  199
   CAL      ‾‾‾‾‾‾‾|_____________________________________________________________________
   RST      _______|‾‾‾‾‾‾‾‾‾‾|__________________________________________________________
   SAMPLE   ‾‾‾‾‾‾‾|__________|‾‾‾‾‾‾|___________________________________________________
   FORCE    _______________________|‾‾‾‾‾‾‾|_____________________________________________
   INT      _______________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________
   BITS     _____________________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______
   VALID    _____________________________________________________________________|‾‾‾‾|

Figure doc/frame.png shows OUT, V0 and the main phases of one frame on transistors.

Codes and range
---------------

The code range is two units times the 0.5 V reservoir step, 600 fC at the typical corner, and one LSB is 0.586 fC. The MIM density varies by 10% between corners, so the range is 540 fC at the low-capacitance corner and 660 fC at the high one, and a 500 fC burst reads about 853 codes at tt, 948 at the low-capacitance corner and 776 at the high one. The pedestal lifts zero charge to about 34 codes, so that a comparator offset of either sign never clips a weak burst at code 0. There is no trim: a tester calibrates gain and offset from two known bursts.

Test mode
---------

Raise TEST_EN before tick 0 of a frame. The injector's 0.25 pF plate then steps from TPIN to VREFN when INT starts and draws about 250 fC out of SUM, the photodiode stays dumped, and OUT is gated to ATEST for the INT window. The expected charge is Cinj times (TPIN - VREFN), with Cinj from the kit's cap_cmim formula at the corner (area and perimeter terms). The drawn capacitor's extracted edge adds 1.0 fF between its plates, so the injector delivers 1.0 fC (0.4%) more at each corner. Because the bank is MIM too, the code is nearly the same at every corner (459, 445 and 463 at tt, slow and fast, ``signoff sim`` of the channel bench on the circuits of commit f1fde4f).

Power-up and reset
------------------

Hold RST_N low for 5 us after the supply ramp, so that the bias settles. While RST_N is low, and whenever no frame runs, the sequencer holds the calibrate pattern: the OTA in unity gain, every top plate on SUM, the photodiode dumped and the hold capacitor on OUT. Raise START to begin a frame two clock periods after START is sampled high. In the one clock period before a frame that starts from idle, the calibrate, park and sample switches open so that their boost capacitors are charged. The first frame after reset is valid.

Results
-------

Each figure names where it comes from: the extracted core (the drawn core extracted from its layout, with the bias, comparator and switches outside the core as schematics), a block schematic, or the model. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs). Every figure in the table comes from the CI run of commit 8a917da (2026-12-23), apart from the test-charge error and the model's agreement, which come from the CI run of commit 3e2d27f (2026-12-24) with the drawn injector extracted as well (the test-charge errors are the same as in ``signoff sim`` of the channel bench on the circuits of commit f1fde4f).

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Fit error of six charges (LSB)
     - 1.5
     - 2.6
     - 6.8
     - 6.4
     - extracted core
   * - Test-charge error (LSB)
     - 8
     - 2.41
     - 2.95
     - 6.18
     - extracted core and injector
   * - DNL, worst over all codes (LSB)
     - 0.9
     - 1.87
     - 4.59
     - 1.00
     - model
   * - DNL in ten mismatch samples, worst (LSB)
     - 0.9
     - 5.23
     -
     -
     - model
   * - Input-referred noise (LSB rms)
     - 0.7
     - 0.632
     - 0.514
     - 0.771
     - model (.noise and kT/C)
   * - Model against transistors (LSB)
     - 1.0
     - 3.2
     - 6.0
     - 6.4
     - extracted core and injector, model
   * - OTA phase margin, integration (deg)
     - 55
     - 60.6
     - 60.2
     - 59.8
     - OTA schematic with the channel's loads
   * - Core loop phase margin, integration and transfer with the ATEST load (deg)
     - 55
     - 65.9
     - 63.1
     - 66.9
     - extracted core
   * - Supply power at 1 MS/s, analog (mW)
     - 1.7 with the logic
     - 0.672
     -
     -
     - extracted core
   * - Sequencer power at 200 MHz (mW)
     -
     - 1.36
     -
     -
     - sequencer flow, typical Liberty
   * - 11-bit DNL, stretch (LSB)
     - 1.0
     - 3.74
     - 9.17
     - 1.25
     - model
   * - Fit error at 2 MS/s, stretch (LSB)
     - 1.5
     - 7.2
     -
     -
     - extracted core

The model's DNL terms at tt, each with the others made ideal, are 0.006 LSB for the plate wiring, 0.051 for the residual offset r, 0.010 for the OTA's finite gain, 0.007 for the bit charge, 0.031 for the kickback on V0 and 1.88 for the strobe offset of bits 2 to 10 (capacitor mismatch is 0 at a corner, and up to 0.42 LSB in the ten samples). Its noise terms at fast, at the worst decision, are 0.194 LSB rms for the comparator, 0.376 for the OTA at the decision, 0.225 for the OTA at the V0 sample, 0.089 for the hold capacitor, 0.240 for the reservoirs' charging, 0.303 for the shares, 0.234 for the discharges, 0.117 for the joins, 0.257 for T leaving SUM, 0.133 for the photodiode and 0.237 for kT/C on Cos.

Figure doc/dnl.png shows the model's DNL over all codes at tt, and doc/transfer.png the channel's six codes at tt with their distance from the two-point line.

Power and area
--------------

The analog channel draws 0.672 mW at tt from its supply and reference pins (row power). The sequencer draws 1.36 mW more at 200 MHz (the sequencer's flow, typical Liberty, with dec toggling in one clock in ten), so the IP draws 2.03 mW in all, above the specification's 1.7 mW. The drawn core (OTA, capacitor bank, Cf, CL and the reset switch) is 539.9 x 386.0 um (0.208 mm2), and the sequencer's routed block is 135.0 x 135.0 um.

What is not met
---------------

The following figures miss the specification or the plan's budgets, each listed with its reason in signoff/pending and in doc/design_notes.rst:

- The fit error of the six charges (linearity and function_tt) at every corner. The transistor codes follow the MSB offset below and the uneven switch charge at each share and join, and at slow the joins do not settle in their tick.
- DNL at tt, slow and fast. Bits 2 to 10 strobe one clock edge after T leaves SUM, on the same edge on which the join opens, so they see OUT about 1.1 to 1.5 mV away from its settled level while bit 1 does not. The model puts 1.9 LSB of DNL at code 512 from this alone.
- The model's agreement with the transistors, because the model has no term yet for the uneven switch charge at each share and join.
- Noise at fast (0.771 LSB), where the OTA's noise at the decision is the largest term.
- Total power with the sequencer's logic.
- Settling of the shares, joins and discharges at slow, the transfer's settling at every corner, the V0 sample at slow, the bit charge at fast (leakage into SUM at 85 C), the bootstrapped switches' on-resistance, the PMOS booster's margin at slow, the core's area (0.208 mm2 against 0.06 mm2), and the CPU time of a frame.
- Both stretch rows: 2 MS/s, where each strobe comes 2.5 ns after T leaves SUM, and 11-bit DNL.
