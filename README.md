# nep-monitor-adc

nep-monitor-adc is a burst-power monitor channel for the upstream receiver of an optical line terminal, on IHP SG13G2 at 1.2 V. A monitor photodiode's current is integrated on a 1 pF feedback capacitor for a 400 ns window with correlated double sampling, and the charge is converted to 10 bits at 1 MS/s by serial charge redistribution. One OTA does both the integration and every transfer, and cancels its own offset in a calibrate phase. Six equal MIM capacitors rotate in three pairs: reservoir P holds positive charge, reservoir N the same negative charge, and pair T carries half of one reservoir onto the feedback capacitor at each step of a non-restoring binary search. A test mode lets a production tester inject a known half-scale charge and watch the integrator on an analog pin.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, and the sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim on Icarus Verilog.

## Block diagram

```
  PD --intg--+                     +--------- Cf 1 pF ----------+
     \-dump-> VREF2                |                            |
                     +---- SUM ----+---- Cos 4 pF ---(-)\       |
  injector ----------+             |                     OTA----+---- OUT --+-- R -- hold 2 pF (V0)
  (Cinj, TPIN)       |   VREF2 ----|-----------------(+)/       |           |             |
  capbank -----------+                                      CL 1 pF         +-- comparator (OUT vs V0) -- dec --+
  P(C1,C2) T(C3,C4) N(C5,C6)                                                +-- gate -- 100k -- ATEST          |
  pedestal 20 fF ----+                                                                                         |
  bias --> OTA bias voltages                                                                                   |
  CLK RST_N START TEST_EN --> sequencer <----------------------------------------------------------------------+
                                  +--> switch phases, code[9:0], valid
```

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | Beta multiplier with start-up, cascode gate voltages |
| ota | spice/ota.spice | NMOS-input folded cascode with gain-boosted output cascodes, Cos 4 pF and its calibrate switches |
| capbank | spice/capbank.spice | Six 0.60 pF units, per-unit share, park, join and discharge gates, drivers |
| comparator | spice/comparator.spice | StrongARM with a hold latch on dec |
| injector | spice/injector.spice | Cinj 0.25 pF with its plate driven between TPIN and VREFN |
| channel | spice/channel.spice | Cf, CL, hold and its resistor, reset, integrate and dump switches, pedestal, ATEST gate |
| sequencer | rtl/sequencer.sv | 200-tick frame at 200 MHz, START and TEST_EN handling, code and valid |

## Results

The figures below come from the CI run of commit a29cdcb on 2026-12-22 (`make citime` on a clean clone, which runs .ci/run and with it `signoff run signoff/nep_monitor_adc.toml`). Every figure is from the schematic with estimated wire loads; nothing is drawn or extracted yet. The verdict of that run is SIGNOFF OPEN: the rows marked pending, and the parts not built yet, stand in signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt (fit error, whole channel) | at most 1.5 LSB | 0.6 | | | met |
| linearity (fit error) | at most 1.5 LSB | 0.6 | 8.0 | 0.6 | pending at slow |
| test_charge | at most 8 LSB | 1.08 | 2.74 | 0.40 | met |
| power | at most 1.7 mW | 0.576 | | | met |
| pm_integrate | at least 55 deg | 60.4 | 59.9 | 59.6 | met |
| pm_transfer | at least 55 deg | 70.0 | 70.0 | 69.1 | met |
| pm_calibrate | at least 45 deg | 90.8 | 83.8 | 101 | met |
| bias_startup | at most 5 us | 0.10 | 0 | 0.09 | met |
| sequencer_bench (failed checks) | 0 | 0 | | | met |
| sequencer_reset (unknown outputs) | 0 | 0 | | | met |
| ota_gain_swing (project row) | at least 72 dB | 86.0 | 91.3 | 81.3 | met |
| ota_residual_offset (project row) | at most 0.05 mV | 0.009 | 0.020 | 0.025 | met |
| share_settling (project row) | at most 5e-5 | 4.3e-7 | 7.1e-3 | 0 | pending at slow |
| comparator_noise (project row, .noise estimate) | at most 0.15 mV | 0.110 | 0.083 | 0.137 | met |
| comparator_decision (project row) | at most 4 ns | 0.83 | 1.52 | 0.57 | met |

The rows dnl, dnl_mismatch and noise (model), model_agreement, and sequencer_route, sequencer_setup and sequencer_hold (the sequencer's flow) have no bench yet. In that run the channel at tt read codes 862, 48, 537, 211, 699 and 373 for 490, 10, 298, 106, 394 and 202 fC, and 454 for the test frame. Both planted faults (a start-up device with its gate tied off, and a sequencer that discharges the wrong reservoir) were caught.

## Use

You need the `signoff` command installed on the machine: it is the project's sign-off, and runs every bench at the corners and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending. You also need ngspice with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog and Python 3.

| Command | What it does |
|---|---|
| `make sim` | Simulates the whole channel at tt (seven frames after reset) and prints its codes and figures |
| `make test` | Runs the measurement tests, then `signoff run signoff/nep_monitor_adc.toml`; this is what .ci/run calls |
| `make cputime` | Runs the channel bench at tt and slow, one thread each, and prints the CPU time per 1 us frame |
| `make citime` | Runs .ci/run and prints its wall time |

.ci/run installs what the test uses into build/ and runs `make test` from a clean clone.

## Frame

A frame is 200 ticks of 5 ns. While RST_N is low, and in idle, the sequencer holds the calibrate pattern: the OTA in unity gain, every top plate on SUM, the photodiode dumped and the hold capacitor on OUT. A START level sampled high begins a frame two clock periods later, and frames follow back to back while START stays high. TEST_EN is sampled at tick 0.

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

The channel bench simulates 7.12 us (the reset lead-in and seven frames) on one ngspice thread. `make cputime` runs it at tt and slow side by side and divides each run's CPU time by the simulated microseconds. The goal (nep-monitor-adc architecture, Budgets) is 1 min a frame.

| Corner | CPU time, whole bench | CPU time per 1 us frame |
|---|---|---|
| tt | 611 s | 86 s |
| slow | 668 s | 94 s |

These figures come from `make cputime` on 2026-12-22 with the circuits of commit a08b01f, on a machine with 8 cores. Both corners miss the 1 min goal, which stays on the pending list.

## CI time

The CI run named under Results took 10.2 min of wall time on 8 cores (`make citime`), of which `make test` took 611 s. The goal is 30 min. The channel bench, run at the three corners side by side, takes most of that time.

## Documents

doc/design_review.rst is the review table of the plan, and doc/design_notes.rst records each design failure met with its cause and fix.
