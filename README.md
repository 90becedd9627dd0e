# nep-monitor-adc

nep-monitor-adc is a burst-power monitor channel for the upstream receiver of an optical line terminal, on IHP SG13G2 at 1.2 V. A monitor photodiode's current is integrated on a 1 pF feedback capacitor for a 400 ns window with correlated double sampling, and the charge is converted to 10 bits at 1 MS/s by serial charge redistribution. One OTA does both the integration and every transfer, and cancels its own offset in a calibrate phase. Six equal MIM capacitors rotate in three pairs: reservoir P holds positive charge, reservoir N the same negative charge, and pair T carries half of one reservoir onto the feedback capacitor at each step of a non-restoring binary search. A test mode lets a production tester inject a known half-scale charge and watch the integrator on an analog pin.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, and the sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim on Icarus Verilog.

## Block diagram

```
                     +----------------------------- core -----------------------------+
  PD --intg--+       |               +--------- Cf 1 pF ----------+                   |
     \-dump-> VREF2  |               |                            |                   |
                     |  +---- SUM ---+---- Cos 4 pF ---(-)\       |                   |
  injector ----------+--+            |                     OTA----+-- out    outf --+ |
  (Cinj, TPIN)       |  |  VREF2 ----|-----------------(+)/         |          |    | |
  pedestal 20 fF ----+  |                                      reset switch   CL 1 pF |
                     |  capbank: P(C1,C2) T(C3,C4) N(C5,C6), switches, drivers        |
                     +------------------------------------------------------------+---+
                                               out and outf joined as OUT ----+
  OUT --+-- 1k -- hold 2 pF (V0)
        +-- preamp + StrongARM (OUT vs V0) -- dec --> sequencer
        +-- gate -- 100k -- ATEST
  bias --> OTA bias voltages, preamplifier tail
  CLK RST_N START TEST_EN --> sequencer --> switch phases, code[9:0], valid

  Every switch that settles a charge near VREF2 (CAL pair, reset, V0 sample, share, park,
  join, discharge, equalize) is a bootstrapped switch.
```

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | Beta multiplier with start-up, cascode gate voltages |
| ota | spice/ota.spice | NMOS-input folded cascode with gain-boosted output cascodes, Cos 4 pF and its bootstrapped calibrate switches |
| bootswitch | spice/bootswitch.spice | Bootstrapped NMOS switch with a parallel PMOS, its boost capacitor recharged in every off tick |
| capbank | spice/capbank.spice | Six 0.60 pF units, bootstrapped share, park, join, discharge and equalize switches, drivers |
| comparator | spice/comparator.spice | Resistor-loaded preamplifier, StrongARM with a hold latch on dec |
| injector | spice/injector.spice | Cinj 0.25 pF with its plate driven between TPIN and VREFN |
| core | spice/core.spice | The drawn core: ota, capbank, Cf and CL (their driven plate is the port outf, apart from the OTA's out) and the bootstrapped reset switch |
| channel | spice/channel.spice | The core with out and outf joined, hold and its 1 kohm resistor, bootstrapped sample switch, integrate and dump switches, pedestal, ATEST gate |
| sequencer | rtl/sequencer.sv | 200-tick frame at 200 MHz, START and TEST_EN handling, code and valid |
| sequencer flow | flow/sequencer, scripts/sequencer_flow.py | The stock OpenROAD flow on ihp-sg13g2 at 5 ns, slow and fast corners with a 5% derate, and the constraint on dec's arrival |
| model | model/ | Charge model of the search (numpy and scipy) with its block benches on the extracted core, DNL and noise, and the agreement bench |

## Results

The figures below come from the CI run of commit 8a917da (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-23), which runs `signoff run` on signoff/core_parts.toml, signoff/nep_monitor_adc.toml and signoff/core.toml. The transistor rows that it shares with the CI runs of commits 87e04ce and 7a9f210 read the same there, except v0_sample, and the model's rows the same as `signoff sim` of the model bench on the circuits of 7a9f210. That run ended SIGNOFF FAIL only because the model's planted fault was not yet listed in signoff/pending (signoff counts it as able to catch nothing while row dnl fails without it), which the next commit lists. Every bench that holds the core (channel, overload, transfer settling, core loop, the model's block benches, agreement, 2 MS/s) simulates the core extracted from its layout. The rows test_charge and model_agreement come instead from the CI run of commit 3e2d27f (2026-12-24), in which the drawn injector is extracted too; `signoff sim` of the channel bench at each corner on the circuits of commit f1fde4f read the same channel figures. In that CI run the other rows read as in the table, apart from linearity at slow (5.6 LSB) and model_agreement at slow (6.0 LSB, 6.6 before). The block benches of the OTA, the capacitor bank, the bootstrapped switch and the comparator (settle, share settling, bit charge, switch, OTA gain and loops, comparator kickback) simulate their schematics, which carry the drawn wire loads. The channel's verdict is SIGNOFF OPEN: the rows marked pending, and the parts not built yet, stand in signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt (fit error, whole channel, extracted core) | at most 1.5 LSB | 2.6 | | | pending |
| linearity (fit error, extracted core) | at most 1.5 LSB | 2.6 | 6.8 | 6.4 | pending |
| test_charge (extracted core and injector) | at most 8 LSB | 2.41 | 2.95 | 6.18 | met |
| power (extracted core) | at most 1.7 mW | 0.672 | | | met |
| pm_integrate | at least 55 deg | 60.6 | 60.2 | 59.8 | met |
| pm_transfer | at least 55 deg | 70.1 | 70.1 | 69.2 | met |
| pm_calibrate | at least 45 deg | 86.2 | 81.7 | 95.0 | met |
| bias_startup | at most 5 us | 0.098 | 0.078 | 0.083 | met |
| sequencer_bench (failed checks) | 0 | 0 | | | met |
| sequencer_reset (unknown outputs) | 0 | 0 | | | met |
| ota_gain_swing (project row) | at least 72 dB | 85.9 | 91.2 | 81.3 | met |
| ota_residual_offset (project row, channel's own CAL) | at most 0.05 mV | 0.015 | 0.039 | 0.048 | met |
| boost_p_margin (project row) | at least 45 deg | 47.5 | 42.0 | 51.4 | pending at slow |
| boost_n_margin (project row) | at least 45 deg | 55.0 | 52.6 | 57.5 | met |
| share_settling (project row) | at most 5e-5 | 4.1e-6 | 3.0e-3 | 2.7e-7 | pending at slow |
| transfer_settling (project row, extracted core) | at most 0.1 mV | 1.02 | 0.96 | 0.97 | pending |
| join_settling (project row) | at most 5e-5 | 8.6e-5 | 2.2e-2 | 1.0e-6 | pending |
| discharge_settling (project row) | at most 5e-5 | 1.9e-6 | 4.8e-4 | 1.5e-6 | pending at slow |
| v0_sample (project row) | at most 0.05 mV | 0.029 | 0.059 | 0.013 | pending at slow |
| bit_charge (project row) | at most 4 aC | 3.5 | 2.7 | 31.1 | pending at fast |
| switch_ron (project row) | at most 0.8 kohm | 1.08 | 1.96 | 0.875 | pending |
| switch_stress (project row) | at most 1.26 V | 1.02 | 0.98 | 1.05 | met |
| switch_gate_bulk_off (project row) | at most 1.26 V | 0.0020 | 0.0016 | 0.0019 | met |
| switch_held (project row) | at most 5 kohm | 0.91 | 1.41 | 1.08 | met |
| comparator_noise (project row, .noise estimate) | at most 0.15 mV | 0.097 | 0.078 | 0.114 | met |
| comparator_decision (project row) | at most 3 ns | 0.77 | 1.12 | 0.60 | met |
| comparator_kickback (project row, OTA schematic) | at most 0.03 mV | 0.0002 | 0.0002 | 0.0035 | met |
| overload_zero_code (project row, 3 mismatch samples, extracted core) | at least 1 | 30 | | | met |
| overload_full_code (project row, 3 mismatch samples, extracted core) | at most 1022 | 883 | | | met |
| overload_recovery (project row, 3 mismatch samples, extracted core) | at most 1 LSB | 0 | | | met |
| dnl (model) | at most 0.9 LSB | 1.87 | 4.59 | 1.00 | pending |
| dnl_mismatch (model, 10 mismatch samples) | at most 0.9 LSB | 5.23 | | | pending |
| noise (model, .noise and kT/C) | at most 0.7 LSB | 0.632 | 0.514 | 0.771 | pending at fast |
| model_agreement (extracted core and model) | at most 1 LSB | 3.2 | 6.0 | 6.4 | pending |
| sequencer_route (violations) | 0 | 0 | | | met |
| sequencer_setup (slow and fast, 5% derate) | at least 0 ns | 0.041 | | | met |
| sequencer_hold (slow and fast, 5% derate) | at least 0 ns | 0.110 | | | met |
| dnl_11bit (model, stretch) | at most 1 LSB | 3.74 | 9.17 | 1.25 | stretch, missed |
| rate_2msps (extracted core, stretch) | at most 1.5 LSB | 7.2 | | | stretch, missed |

In the three mismatch samples the overload deck read 30, 875, 1023 and 30; 30, 875, 1023 and 30; and 39, 883, 1023 and 39 for zero, 500 fC, 1000 fC and zero. The model reads the extracted core at each corner: its DNL is set by the offset that bits 2 to 10 see at their strobes against bit 1 (doc/design_notes.rst, Strobe after the join), and its noise misses at fast by 0.07 LSB (Noise at the fast corner). The sequencer's flow routes it on a 135 x 135 um block with 366 cells, and the sequencer draws 1.36 mW at 200 MHz (typical Liberty), so the IP with its logic draws 2.03 mW against the specification's 1.7 mW (item total_power). The channel read codes 862, 51, 535, 215, 699 and 375 at tt for 490, 10, 298, 106, 394 and 202 fC, and 459 for the test frame; 763, 47, 471, 190, 615, 331 and 445 at slow; 951, 55, 599, 239, 771, 415 and 463 at fast (`signoff sim` of the channel bench on the circuits of commit f1fde4f, with the drawn injector extracted). The endpoints of the fit at 10 and 490 fC move by four codes between runs that differ by a few tenths of a femtocoulomb (doc/design_notes.rst, Drawn core in the channel and Release of the reservoirs), and with them the line that the test frame is judged against. With the schematic core and its earlier wire-load estimates (3 to 10 fF where the drawing has 87 to 380 fF) the channel had read 0.6 LSB at tt. Both planted faults of the channel's configuration (a start-up device with its gate tied off, and a sequencer that discharges the wrong reservoir) were caught. The model's planted fault (unit C1 drawn 19.8 um square, tests/faults/model_unit_size_slip.patch) makes C1 591.2 fF against 603.2 fF and leaves a missing code at tt (`signoff sim` of the model bench on a patched copy, before the strobe offset was in the model), so row dnl fails with it. Row dnl also fails without it, so signoff counts the fault as able to catch nothing, and it stands in signoff/pending until dnl is met.

The core (ota, capbank, Cf, CL and the reset switch) is drawn by scripts/draw_core.py and judged by signoff/core.toml, and its parts (the capacitor array, the bootstrapped switch, the OTA and the bank's switches) by signoff/core_parts.toml. In the run named above both configurations reach SIGNOFF PASS: the core passes the kit's DRC and LVS, is 0.208 mm2, and its six top plates carry 174.8 fF of wiring each with a spread of 0.037 fF, counting any piece of metal that no device ties in series with its own capacitance. The planted layout fault (a plate trim typed 3.2 um instead of 32.0 um) was caught. Probing the extracted core tick by tick found two layout faults and three circuit faults, each fixed (doc/design_notes.rst, Drawn core in the channel and Release of the reservoirs): two shield lines tied to nothing beside t4 and t6, bank drivers that released the boost before the gate's discharge path let go, boost capacitors sized for a gate node a third as large as the drawn one, bottom plates let go on the same edge as their tops, and bottom gates whose impedance differed between VREFN and VREFP.

| Row (signoff/core.toml) | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| DRC, LVS, extraction of core | zero errors, match | pass | | | met |
| core_plate_spread (project row, extracted) | at most 0.1 fF | 0.037 | | | met |
| pm_core (extracted core, worst of integration and transfer with the ATEST load) | at least 55 deg | 65.9 | 63.1 | 66.9 | met |

![Drawn core](doc/core.png)

## Use

You need the `signoff` command installed on the machine: it is the project's sign-off, and runs every bench at the corners and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending. You also need ngspice with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, KLayout and Python 3.

| Command | What it does |
|---|---|
| `make sim` | Simulates the whole channel at tt (seven frames after reset) and prints its codes and figures |
| `make test` | Runs the measurement tests, draws the core, then `signoff run` on signoff/core_parts.toml, and on signoff/core.toml beside signoff/nep_monitor_adc.toml; this is what .ci/run calls |
| `make layout` | Draws the core and its parts (capacitor array, bootstrapped switch, OTA, the bank's switches) from the kit's PCells into build/layout |
| `make crossings` | Runs the block benches at the crossings of the supply, temperature and passive corners (benches/crossings.toml), outside CI |
| `make frame-line` | Runs the six linearity charges as single-burst frames, each its own one-thread job, on the extracted core at tt, slow and fast and prints each corner's fit error, outside CI (FRAME_LINE_CONFIG=benches/sweep.toml runs the schematic) |
| `make msb-sweep` | Sweeps single-burst frames across the MSB transition in quarter-LSB steps and prints the widths of codes 509 to 514, outside CI |
| `make cputime` | Runs the channel bench at tt and slow, one thread each, and prints the CPU time per 1 us frame |
| `make citime` | Runs .ci/run and prints its wall time |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into build/flow and prints its violations, slack and power |
| `make plots` | Simulates one 298 fC frame at tt and draws doc/frame.png |

.ci/run installs what the test uses into build/ and runs `make test` from a clean clone.

## Frame

A frame is 200 ticks of 5 ns. While RST_N is low, and in idle, the sequencer holds the calibrate pattern: the OTA in unity gain, every top plate on SUM, the photodiode dumped and the hold capacitor on OUT. A START level sampled high begins a frame two clock periods later, and frames follow back to back while START stays high. In the clock period before a frame that starts from idle, the CAL, park and sample switches open for one tick, so that their boost capacitors are charged before tick 0. TEST_EN is sampled at tick 0.

| Ticks | Phase |
|---|---|
| 0-7 | CAL: offset stored on Cos, hold tracks OUT |
| 8-16 | RST and release: reservoirs charged through SUM, tops released at tick 15 and bottoms at tick 16 |
| 17-22 | CDS: the hold capacitor samples OUT (V0) while the bottoms equalize to VREF2 |
| 23-31 | FORCE and pedestal: half of P moved onto Cf, 20 fC pedestal stepped |
| 32-111 | INT: photodiode (or injector in test mode) on SUM |
| 112-195 | Ten decisions: bit 1 at tick 115, bits 2-5 of 10 ticks, bits 6-10 of 8 ticks |
| 196-199 | code[9:0] valid |

## Simulation time

The channel bench simulates 7.32 us (power-up, the reset lead-in and seven frames) on one ngspice thread. The goal (nep-monitor-adc architecture, Budgets) is 1 min a frame. `make cputime` on 2026-12-23 (schematic core, one thread each, 8 cores) took 1402 s of CPU at tt and 1449 s at slow, 192 and 198 s a frame. With the drawn core extracted, `signoff sim` of the channel bench on the circuits of commit 379b545 took 2297 s of CPU at tt, 2394 s at slow and 2254 s at fast (one thread each, five to eight runs sharing the 8 cores, 2026-12-23), about 310 s a frame. One 10 fC frame from power-up took 398 s at tt and 411 s at slow.

## CI time

The CI run of commit 8a917da (`bash .ci/run` on a clean clone with an empty HOME under `/usr/bin/time -v`, 2026-12-23) took 69.1 min of wall time and 28,300 s of CPU on 8 cores. The sequencer's flow took 325 s of it. Both goals are missed (item ci_time in signoff/pending): 30 min of wall time on 8 cores, and about 10,000 s of CPU so that the run fits 120 min on a machine with 2 cores. The seven-frame channel bench on the extracted core takes about 38 min at each corner on one thread, and beside it run the agreement bench (six one-thread frames at each corner), the 2 MS/s bench, the model bench in three corners and ten mismatch samples, the overload deck in three samples and signoff/core.toml. The CI run of commit 87e04ce, before the model, the agreement bench, the flow and the 2 MS/s bench, took 43.5 min and 16,200 s. The CI run of commit 58d54f3, which lists the model's fault as pending and changes nothing else that runs, exited 0 in 64.2 min with 26,300 s of CPU (`make test` 3839 s), with signoff/core_parts.toml and signoff/core.toml at SIGNOFF PASS and signoff/nep_monitor_adc.toml at SIGNOFF OPEN. The CI run of commit 3e2d27f, with the drawn injector extracted in every bench that holds it, exited 0 with the same three verdicts in 87.7 min and 35,500 s of CPU (`make test` 5246 s, 2026-12-24); where the extra CPU time went has not been measured.

## Model

The model (model/) follows the search event by event: the six units with their own capacitance and plate wiring, the reservoirs' release, FORCE, the shares, the transfers with the OTA's finite gain over the swing, the alternating discharged half and the joins. It adds the residual offset r at every discharge, the net charge that each bit cycle leaves on SUM (a constant and a decision-dependent part), the comparator's kickback on V0, and the offset that bits 2 to 10 see at their strobes against bit 1. Every parameter comes from short block benches (model/decks) that the model runs itself on the extracted core at the corner and seed it is given: capacitances as ngspice sets them with the kit's mismatch, plate wiring from the extracted netlist, gain from operating points and AC runs, r from the channel's own CAL, bit charge, kickback and strobe offset from short transients, and noise from .noise (an estimate). The code edges are found with scipy's root finder, and each noise term is traced through the search from its own event. `python3 -m model` is the command bench model, and `python3 -m model.agreement` runs the six linearity frames on transistors, each its own one-thread ngspice job, beside the model at the same corner.

The datasheet is doc/datasheet.rst. Its plots are made by scripts/plot_datasheet.py (DNL and the transfer curve, from a model run's params.json and a channel run's log) and scripts/plot_frame.py (one frame).

## Documents

doc/design_review.rst is the review table of the plan, and doc/design_notes.rst records each design failure met with its cause and fix, and the results of the crossings run.
