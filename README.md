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

## Results

The figures below come from the CI run of commit 49d957e on 2026-12-23 (`bash .ci/run` on a clean clone with an empty HOME, which runs `make test` and with it `signoff run` on signoff/core_parts.toml, signoff/core.toml and signoff/nep_monitor_adc.toml). Every figure of the channel's configuration is from the schematic core with estimated wire loads. Its verdict is SIGNOFF OPEN: the rows marked pending, and the parts not built yet, stand in signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt (fit error, whole channel) | at most 1.5 LSB | 0.6 | | | met |
| linearity (fit error) | at most 1.5 LSB | 0.6 | 4.2 | 3.4 | pending |
| test_charge | at most 8 LSB | 1.09 | 6.77 | 1.04 | met |
| power | at most 1.7 mW | 0.628 | | | met |
| pm_integrate | at least 55 deg | 60.4 | 59.8 | 59.5 | met |
| pm_transfer | at least 55 deg | 69.9 | 69.9 | 69.1 | met |
| pm_calibrate | at least 45 deg | 86.9 | 82.7 | 95.3 | met |
| bias_startup | at most 5 us | 0.091 | 0.084 | 0.091 | met |
| sequencer_bench (failed checks) | 0 | 0 | | | met |
| sequencer_reset (unknown outputs) | 0 | 0 | | | met |
| ota_gain_swing (project row) | at least 72 dB | 85.9 | 91.2 | 81.3 | met |
| ota_residual_offset (project row, channel's own CAL) | at most 0.05 mV | 0.005 | 0.023 | 0.039 | met |
| boost_p_margin (project row) | at least 45 deg | 47.1 | 41.9 | 51.1 | pending at slow |
| boost_n_margin (project row) | at least 45 deg | 55.1 | 52.6 | 57.4 | met |
| share_settling (project row) | at most 5e-5 | 3.5e-7 | 1.2e-4 | 1.2e-7 | pending at slow |
| transfer_settling (project row) | at most 0.1 mV | 0.29 | 0.29 | 0.17 | pending |
| join_settling (project row) | at most 5e-5 | 5.9e-5 | 3.1e-3 | 1.2e-6 | pending |
| discharge_settling (project row) | at most 5e-5 | 4.4e-6 | 1.7e-4 | 3.7e-6 | pending at slow |
| v0_sample (project row) | at most 0.05 mV | 0.018 | 0.043 | 0.008 | met |
| bit_charge (project row) | at most 4 aC | 5.7 | 1.6 | 30.0 | pending at tt and fast |
| switch_ron (project row) | at most 0.8 kohm | 1.26 | 2.94 | 0.90 | pending |
| switch_stress (project row) | at most 1.26 V | 0.99 | 0.98 | 0.99 | met |
| switch_gate_bulk_off (project row) | at most 1.26 V | 0.0002 | 0.0003 | 0.0005 | met |
| switch_held (project row) | at most 5 kohm | 1.14 | 1.44 | 1.08 | met |
| comparator_noise (project row, .noise estimate) | at most 0.15 mV | 0.097 | 0.078 | 0.114 | met |
| comparator_decision (project row) | at most 4 ns | 0.77 | 1.12 | 0.60 | met |
| comparator_kickback (project row) | at most 0.03 mV | 0.0002 | 0.0002 | 0.0034 | met |
| overload_zero_code (project row, 3 mismatch samples) | at least 1 | 20 | | | met |
| overload_full_code (project row, 3 mismatch samples) | at most 1022 | 876 | | | met |
| overload_recovery (project row, 3 mismatch samples) | at most 1 LSB | 0 | | | met |

In the three mismatch samples the overload deck read 26, 873, 1023 and 26; 31, 876, 1023 and 31; and 20, 865, 1023 and 20 for zero, 500 fC, 1000 fC and zero. The rows dnl, dnl_mismatch and noise (model), model_agreement, and sequencer_route, sequencer_setup and sequencer_hold (the sequencer's flow) have no bench yet. The channel read codes 856, 44, 531, 207, 694 and 369 at tt for 490, 10, 298, 106, 394 and 202 fC, and 449 for the test frame; 768, 39, 474, 184, 618, 328 and 448 at slow; 950, 47, 591, 231, 767, 411 and 453 at fast. Both planted faults of the channel's configuration (a start-up device with its gate tied off, and a sequencer that discharges the wrong reservoir) and the layout fault of the core's (a plate trim typed 84 um instead of 8.4 um) were caught.

The core (ota, capbank, Cf, CL and the reset switch) is drawn by scripts/draw_core.py and judged by signoff/core.toml, and its parts (the capacitor array, the bootstrapped switch, the OTA and the bank's switches) by signoff/core_parts.toml. In the same CI run (signoff/core.toml, SIGNOFF OPEN with pm_core at slow pending) the core passes the kit's DRC and LVS (441 devices), is 546.8 x 378.0 um, and its six top plates carry 168.9 fF of wiring each with a spread of 0.013 fF. The channel's rows do not run on the extracted core yet, because with it the channel does not convert: the channel bench read 10.4 LSB of fit error at tt with the extracted core in its place (codes 858, 107, 565, 255, 705 and 397, against 856, 44, 531, 207, 694 and 369 on the schematic; single run of 2026-12-23). SUM still couples 2.5 fF to each reservoir top through the charge switches' own metal (doc/design_notes.rst, Drawn core). At slow the core loop bench finds no operating point in the transfer case at OUT 0.85 V once the bias block is drawn too; the cases that ran read 63.0 degrees at worst.

| Row (signoff/core.toml) | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| DRC, LVS, extraction of core | zero errors, match | pass | | | met |
| core_plate_spread (project row, extracted) | at most 0.1 fF | 0.013 | | | met |
| pm_core (extracted core, worst of integration and transfer with the ATEST load) | at least 55 deg | 65.8 | no value | 66.8 | pending at slow |

![Drawn core](doc/core.png)

## Use

You need the `signoff` command installed on the machine: it is the project's sign-off, and runs every bench at the corners and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending. You also need ngspice with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, KLayout and Python 3.

| Command | What it does |
|---|---|
| `make sim` | Simulates the whole channel at tt (seven frames after reset) and prints its codes and figures |
| `make test` | Runs the measurement tests, draws the core, then `signoff run` on signoff/core_parts.toml, and on signoff/core.toml beside signoff/nep_monitor_adc.toml; this is what .ci/run calls |
| `make layout` | Draws the core and its parts (capacitor array, bootstrapped switch, OTA, the bank's switches) from the kit's PCells into build/layout |
| `make crossings` | Runs the block benches at the crossings of the supply, temperature and passive corners (benches/crossings.toml), outside CI |
| `make msb-sweep` | Sweeps single-burst frames across the MSB transition in quarter-LSB steps and prints the widths of codes 509 to 514, outside CI |
| `make cputime` | Runs the channel bench at tt and slow, one thread each, and prints the CPU time per 1 us frame |
| `make citime` | Runs .ci/run and prints its wall time |

.ci/run installs what the test uses into build/ and runs `make test` from a clean clone.

## Frame

A frame is 200 ticks of 5 ns. While RST_N is low, and in idle, the sequencer holds the calibrate pattern: the OTA in unity gain, every top plate on SUM, the photodiode dumped and the hold capacitor on OUT. A START level sampled high begins a frame two clock periods later, and frames follow back to back while START stays high. In the clock period before a frame that starts from idle, the CAL, park and sample switches open for one tick, so that their boost capacitors are charged before tick 0. TEST_EN is sampled at tick 0.

| Ticks | Phase |
|---|---|
| 0-7 | CAL: offset stored on Cos, hold tracks OUT |
| 8-16 | RST and release: reservoirs charged through SUM, then released |
| 17-22 | CDS: the hold capacitor samples OUT (V0) |
| 23-31 | FORCE and pedestal: half of P moved onto Cf, 20 fC pedestal stepped |
| 32-111 | INT: photodiode (or injector in test mode) on SUM |
| 112-195 | Ten decisions: bit 1 at tick 115, bits 2-5 of 10 ticks, bits 6-10 of 8 ticks |
| 196-199 | code[9:0] valid |

## Simulation time

The channel bench simulates 7.32 us (power-up, the reset lead-in and seven frames) on one ngspice thread. The goal (nep-monitor-adc architecture, Budgets) is 1 min a frame. `make cputime` on 2026-12-23 (schematic core, one thread each, 8 cores) took 1402 s of CPU at tt and 1449 s at slow, 192 and 198 s a frame. With the first drawn core extracted in its place, the bench took 53 min of CPU at tt. Before the bootstrapped switches, `make cputime` gave 86 s a frame at tt and 94 s at slow with the circuits of commit a08b01f.

## CI time

The CI run named under Results took 32.7 min of wall time on 8 cores, of which `make test` took 1952 s, with a channel bench and a single-frame sweep of other work sharing the machine for its first ten minutes. The goal is 30 min. The channel bench at the three corners side by side takes most of it, with the four-frame overload deck in three mismatch samples and the bit-charge bench beside it. signoff/core.toml runs beside the channel's configuration and took 8 min there (DRC, LVS and extraction of four cells, core_loop at three corners, the plate bench and its layout fault); signoff/core_parts.toml takes under 20 s before them. The previous CI run, of commit 7e999be, took 31 min (`make test` 1853 s).

## Documents

doc/design_review.rst is the review table of the plan, and doc/design_notes.rst records each design failure met with its cause and fix, and the results of the crossings run.
