# Subvane

Subvane is a 5.25 GHz direct-conversion receiver front end in IHP SG13G2, from the antenna pin to I/Q baseband, for a wireless-sensor chip that sleeps between packets. It is a current-mode passive-mixer receiver: an inductively degenerated cascode LNA on the kit's RF MOS drives a four-phase 25% NMOS mixer through a cap_cmim coupling capacitor, and each channel's mixer outputs feed the virtual ground of a two-stage Miller TIA whose rsil and cap_cmim feedback sets the baseband pole near 10 MHz. A beta-multiplier bias, an output clamp for power-down with a precharge for a fast wake-up, and a SystemVerilog wake-up sequencer complete the IP. It runs from 1.08 to 1.32 V between -40 and 105 C, with sg13_lv MOS only.

```
             Lg coil            LNA_D        Ld coil to VDD
RF_IN --pad--/\/\--[Cdc]--+--[M1 cascode]--+----------------+
  (50 ohm)                |    Ls coil      |  Cc (cap_cmim)
                          |                 +---||--- RF node
                                                     |
  LOB_0   -[lo_buffer]- switch 0   --> I+ \
  LOB_180 -[lo_buffer]- switch 180 --> I- |-- TIA I --> OUT_IP, OUT_IN
  LOB_90  -[lo_buffer]- switch 90  --> Q+ |
  LOB_270 -[lo_buffer]- switch 270 --> Q- /-- TIA Q --> OUT_QP, OUT_QN

  EN, CLK --> sequencer --> BIAS_EN, LNA_EN, CLAMP, READY
  bias (beta multiplier) --> LNA, TIA I, TIA Q
  clamp (rhigh divider, precharge divider on BIAS_EN) --> VCM, output short
```

The datasheet, with pins, operating conditions, the wake-up sequence, results over the corners and plots, is [doc/datasheet.rst](doc/datasheet.rst).

## Results

All figures below come from one run of `.ci/run` (`make test`, every configuration in `signoff/` run whole) on commit cf7e60f, in a fresh clone with ../shared beside it and an empty HOME on 2026-12-22. Both configurations ended SIGNOFF PASS, and every planted fault was caught (four patches in five fault runs). rx_core, the mixer switches with both TIA input pairs and their feedback, ran as extracted from its layout, with its parallel fingers merged, in every bench that holds it, which is every row below except the LO pin load (a block bench of the LO buffer). The other analog blocks ran as SPICE schematics with estimated wire loads, the LNA's input device and cascode on the kit's RF MOS (rfmode=1), the wakeup bench co-simulated the sequencer, and the powerdown bench simulated it as the kit's standard cells from the netlist of its OpenROAD flow. Worst means the worst over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, where a row has samples, over 30 fixed-seed mismatch samples at each corner. The table is written by `make datasheet` from that run's folder, as is the datasheet's.

<!-- BEGIN RESULTS TABLE, written by make datasheet -->

Figures of the run of commit cf7e60f on 2026-12-22, as in the datasheet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain at 4 MHz, differential, extracted core | at least 22 dB | 24.32 dB | ss_cold | met |
| LNA noise figure at 5.25 GHz by .noise, loaded by the mixer and TIA with one LO phase on | at most 4 dB | 2.949 dB | ss_hot | met |
| I output offset before trim, 3 sigma, LO stopped, extracted core | -12 to 12 mV | -6.265 mV | ff_cold, 3sigma of 30 samples | met |
| Q output offset before trim, 3 sigma, LO stopped, extracted core | -12 to 12 mV | 5.196 mV | ff_cold, 3sigma of 30 samples | met |
| I/Q gain mismatch, worst mismatch sample, baseband AC response plus LO-buffer skew, extracted core | at most 0.4 dB | 0.207 dB | ss_cold sample 9 | met |
| I/Q phase mismatch, worst mismatch sample, baseband AC response plus LO-buffer skew, extracted core | at most 2 deg | 1.207 deg | ss_hot sample 26 | met |
| Wake-up from EN to outputs within 5 mV of final, no RF input, transistors with the sequencer | at most 2 us | 0.4872 us | ss_hot | met |
| Supply power with LO running | at most 21 mW | 17.69 mW | tt | met |
| Power-down current at fast, 1.32 V and 105 C, transistors | at most 10 uA | 5.427 uA | ff_hot | met |
| IIP3, two tones 500 kHz apart near 4 MHz, model | at least -15 dBm | -7.745 dBm | ss_hot | met (stretch) |
| S11 over 5.15 to 5.35 GHz, schematic | at most -10 dB | -14.69 dB | ff_cold | met (stretch) |
| Main function on transistors at typical: an RF tone 4 MHz above the LO converted to I and Q | at least 22 dB | 25.92 dB | tt | met |
| Main function on transistors at every corner: phase of Q relative to I for an RF tone above the LO | 80 to 100 deg | 90.11 deg | ff_cold | met |
| TIA differential loop phase margin against the mixer | at least 45 deg | 66.02 deg | ff_hot | met |
| TIA common-mode loop phase margin against the mixer | at least 45 deg | 90.74 deg | ff_cold | met |
| Beta-multiplier bias start-up from the zero-current state | at most 500 ns | 111.8 ns | ss_cold | met |
| Model conversion gain against the transistors at 4 MHz | at most 1 dB | 0.1544 dB | ff_hot | met |
| Sequencer self-checking bench around the model, failed checks | at most 0 | 0 | tt | met |
| Sequencer reset test in Icarus, unknown outputs after reset | at most 0 | 0 | tt | met |
| Sequencer setup slack at slow and fast with a 5% derate | at least 0 ns | 14.88 ns | tt | met |
| Sequencer hold slack at slow and fast with a 5% derate | at least 0 ns | 0.1146 ns | tt | met |
| Sequencer routed with no violation | at most 0 | 0 | tt | met |
| READY rises only once every output is within 5 mV of its final value | at least 0 ns | 145.9 ns | ss_cold | met |
| TIA outputs within 5 mV of their final values after a start from both rails, clamp released | at most 1000 ns | 324.5 ns | ss_cold | met |
| Power-down current at fast, 1.32 V and 105 C, transistors, CLK running at 50 MHz and every LO pin low | at most 10 uA | 5.427 uA | ff_hot | met |
| Load of each LO pin on the later on-chip divider, from the charge of a full swing | at most 200 fF | 195 fF | ff_cold | met |
| Model I output offset from the TIA block runs at the corner, nominal circuit, LO stopped | -12 to 12 mV | 0 mV | tt | met |

<!-- END RESULTS TABLE -->

The receiver trades the first cut's surplus gain for linearity. Each Rf is 0.9 kohm instead of 1.585 kohm, with Cf of 14 array units (17.5 pF) instead of 8 to hold the pole, and the TIA's second stage and the first-stage loads that it mirrors run at half their former current density, which gives the outputs about 30 mV more room below VDD/4 at ss_hot. The gain now reads 24.32 dB at ss_cold to 26.82 dB at ff_hot (29.16 to 31.19 dB before), and the model's IIP3 -7.74 dBm at ss_hot (-16.93 dBm before) to 0.81 dBm at ss_cold. The hand analysis, the two attempts and the noise that the lower Rf costs are in `doc/design_notes.rst`.

signoff/rx_core.toml ended SIGNOFF PASS in the same run: zero DRC errors, an LVS match, its offset row met at every corner (-6.27 mV at ff_cold), and the extracted capacitance of the four LO gate lines and of the four mixer nodes within 0.46% and 0.041% of each other at worst (the rows allow 2%). The core is now 387 um by 467 um, with 110 MIM units in its array.

The I/Q phase row is taken for the worse sideband, |b| + |s| for baseband phase error b and LO skew s. Its worst sample reads 1.207 degree (ss_hot, sample 26).

The LNA noise figure reads 1.37 dB (ff_cold) to 2.95 dB (ss_hot) on the kit's RF MOS, against the 4 dB row: 1.98 dB at tt, 2.95 dB at ss_hot, 1.79 dB at ss_cold, 2.24 dB at ff_hot and 1.37 dB at ff_cold. It is taken on the current that the LNA delivers through Cc. Taken on the RF node voltage, which also counts the on switch's own channel noise, it reads 2.86 to 4.38 dB over the corners (`nf_rf_node_db`). The receiver's baseband noise is not simulated yet. By hand the lower Rf raises it by about 0.9 dB at tt (to about 6.9 dB single sideband), where the TIA's own noise already outweighs the LNA's.

The receive bench also prints the switch gate drive and the LO power. Its post now reads each gate's time above VCM + VT + 0.1 V from interpolated crossings, because ngspice's integral of the comparison counted whole time steps of about 3.7 ps. At tt the gates peak at 1.29 V and stay above that level for 50.3 ps of each period, with 6.30 mW drawn from VDDLO. At ss_cold they peak at 1.11 V and stay above it for 30.5 ps, just over the 30 ps first budgeted for it. That reading carries about 1 ps of integration error. Copies of the deck cut to 20 ns, with the step limit refined until the figure stops moving, read 29.5 ps at ss_cold, under the budget, which `signoff/pending` lists (design notes, smooth LO edges). The gain row still holds there. The bench's four LO sources spend 3.10 mW behind their 50 ohm at tt (`lo_drive_mw`), which no supply row sees. A CMOS driver from a supply would spend 4 C VDD^2 f, about 5.6 mW with the 184 fF pins, a hand estimate.

The wake-up is 0.487 us at every corner: READY rises at count 22, 145.9 ns (ss_cold) to 186.8 ns (ff_hot) after the outputs settle. The wider second stage settles 7 ns later at ss_cold than before, so the margin there is 4 ns under the 150 ns that the design aims for, which `signoff/pending` lists.

Power-down reads 5.43 uA at ff_hot with CLK running at 50 MHz and every LO pin low, the worst of the powerdown bench's three states, and 4.56 uA (pins low) and 4.17 uA (pins high) with the clock stopped. EN low closes the sequencer's clock gate (sg13g2_lgcp_1) at the root of its clock tree, so a running clock reaches only the gate's own clock inverters, which draw the remaining 0.87 uA from VDD.

The model's IIP3, a stretch row, reads -7.74 dBm at ss_hot, -5.54 dBm at ff_hot, -2.18 dBm at tt, -0.19 dBm at ff_cold and 0.81 dBm at ss_cold. Two tones on transistors with the extracted core (`make two-tone`, record in `runs/two_tone.txt`) read -7.71 dBm at tt and -11.88 dBm at ss_hot at -34 dBm a tone, so the row holds on transistors too, but the model is about 4 to 5.5 dB optimistic. At -28 dBm a tone the two-tone peaks clip the outputs, and at -40 dBm the products sink into the transient's integration error, so the record's IM3 slope is not the 3 dB per dB of a clean cubic. Block runs show why (the TIA's two-tone IM3 above its single-tone coefficient, and a third-order term of the LNA and switches with the LO running that the model lacks), and the gap stands on `signoff/pending`.

The rows still open, and the parts not built yet, are listed in `signoff/pending` with their reasons. The crossed corners (`make crossed`, record in `runs/crossed.txt`) were run on commit 23a5cb8, whose analog cells and benches are those of this run, and every row of the blocks held at all eight crossings. The receive bench now runs there too. Its gain reads 23.55 dB at the gain-worst crossing (slow MOS with bcs passives at 1.08 V and -40 C) and 24.35 to 26.80 dB at the other seven, so it keeps at least 1.5 dB over the row everywhere. Its supply power reads 21.03 mW at fs with 1.32 V and 105 C, over the 21 mW of the power row, which the specification holds at typical only (17.69 mW). The 5 us wake-up record (`runs/wakeup_long.txt`, `make wakeup-long`) was run on commit f91f794, whose analog cells and wakeup deck are those of this run, at tt and ss_cold. READY rose 167.75 ns (tt) and 145.76 ns (ss_cold) after the outputs settled (167.75 and 145.86 ns in the sign-off runs, which end sooner), and between 1.2 us and the end of the run at 5.06 us the differential outputs moved by 22.6 uV (I) and -20.6 uV (Q) at tt and by less than 0.2 uV at ss_cold. Each run carries about 4.8 us of running LO, and they took 4.3 hours (tt) and 3.9 hours (ss_cold) of wall-clock time, one ngspice thread each, partly beside the CI run.

## Using it

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and runs the receive bench at tt (`CORNER=ss_cold` for another corner) |
| `make test` | builds the sequencer, the drawn core and the sequencer's flow, runs the unit tests of the project's scripts, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws rx_core with Magic into `build/gds/rx_core.gds` and writes its extracted netlist with the parallel fingers merged |
| `make BENCH` | runs one bench of `signoff/subvane.toml` at one corner (`make iq CORNER=ff_hot`), except `sequencer` and `flow`, whose targets are below |
| `make blocks` | runs the block testbenches in `benches/block/` at tt |
| `make crossed` | builds the core and runs the block testbenches, the short sign-off benches and the receive bench at the eight crossed corners, `CROSSED_JOBS` runs at a time (2 unless set), and rewrites `runs/crossed.txt`, where a missing log or receive figure is written as such and fails the target |
| `make wakeup-long` | runs the 5 us wake-up record at tt and ss_cold and rewrites `runs/wakeup_long.txt` |
| `make two-tone` | runs two tones 4.0 and 4.5 MHz above the LO at -34 and -28 dBm each (`LOW=`, `HIGH=`) on transistors at tt and ss_hot, about an hour of CPU a run, and rewrites `runs/two_tone.txt`, where a missing run or figure is written as such and fails the target |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sg13g2_stdcell into `build/flow`, and converts its netlist into a subcircuit of the kit's cells for the powerdown bench |
| `make sequencer` | runs the sequencer's self-checking testbench and its reset test in Icarus |
| `make model-params` | runs the model_offset bench at the five corners and rewrites the baseband parameter files in `tests/cases/` that the sequencer's testbench reads |
| `make datasheet RUN=build/signoff/subvane COMMIT=... DATE=...` | writes the datasheet's results (`doc/results.rst`) and plots from one signoff run folder, puts the same results table into this README between its two marker lines, and renders the layout of rx_core |

The project needs `signoff`, the sign-off command installed on this machine kind, beside ngspice 45, Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`, and Debian's tcllib for the tone fit. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which `make test` prints. `.ci/run` installs what it needs and calls `make test`, and fails if any configuration fails.

There are two configurations. `signoff/subvane.toml` (kind models) holds every row of the specification on the whole receiver, with rx_core simulated as extracted from its layout and the other blocks as schematics with estimated wire loads. `signoff/rx_core.toml` (kind analog) holds the drawn core alone: DRC, LVS, its offset row on the extracted netlist, and the matching of its gate lines and mixer nodes.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top levels `subvane_rx` and `subvane` |
| `rtl/` | the wake-up sequencer |
| `model/` | `subvane_rx.sv`, the real-number model of the receiver |
| `flow/` | the OpenROAD flow configuration and constraints of the sequencer |
| `layout/` | `rx_core.tcl`, the Magic script that draws the core, and the configuration that extracts it |
| `benches/` | the sign-off benches, plain ngspice decks, `model/` with the model's block decks, and `block/` with the block testbenches |
| `scripts/` | `measure.tcl`, the measurements that ngspice's own `meas` can't make, `merge_fingers.tcl`, which merges the extracted fingers, `model.tcl`, the receive bench, which runs the receive deck and then the model's block runs and the model against it, and the model_offset bench, `sequencer.tcl` and `flow_report.tcl`, the logic's command benches, `verilog_to_spice.tcl`, which turns the flow's netlist into kit cells, `benches.tcl`, which lists the benches for the Makefile, `crossed.tcl`, which writes the crossed-corner record, `two_tone.tcl`, which writes the two-tone record, `receive_window.tcl`, which compares shorter receive fits on a longer run, and the datasheet's generators |
| `tests/` | tcltest cases for the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `runs/` | the crossed-corner, long wake-up and two-tone configurations and their records |
| `doc/` | the datasheet, the design review table and the design notes |

## Run times

Measured in the CI run of commit cf7e60f, on a machine with 8 cores, with one ngspice thread per run and every run of a configuration sharing the cores, and nothing else running on the machine. Times are wall-clock seconds of one run, from the start of its deck or command to the last file that it wrote, read from the run folders. This machine is slower than the one that ran commit 2d4a4e0, whose runs took about 0.3 to 0.7 of these times.

| Bench | One run | Runs in CI |
|---|---|---|
| wakeup | 1143 s at tt (1080 to 1380 s over the corners) | 5 |
| receive | 583 s at tt (547 to 682 s), of which the receive deck took 462 s (428 to 554 s) and the model's block runs the rest | 5 |
| powerdown | 165 s at ff_hot | 1 |
| startup | 59 s at tt (59 to 63 s) | 5 |
| tia_loop | 12 s at tt (8 to 22 s) | 5, and 5 more for the Miller fault (9 to 22 s) |
| lo_buffer_pulse | 13 s at ff_cold | 1 |
| model_offset | 11 to 13 s | 5, and 5 more for the TIA-load fault (12 to 14 s) |
| iq | 4.1 to 9.0 s a sample | 150 |
| offset | 0.7 to 1.7 s a sample (0.7 to 2.8 s on the rx_core configuration) | 150 and 150, and 150 more for the TIA-load fault (0.7 to 1.5 s) |
| lna_noise, s11 | 1 to 3 s | 5 each |
| core_caps | 1 s or less | 5 |
| sequencer, flow | 2 s or less | 1 each, and 1 more sequencer run for the READY fault |

The run cost is judged as a ratio against commit 23c3602, both runs in fresh clones with ../shared beside them and an empty HOME, on the same machine with nothing else running (`/usr/bin/time` around `.ci/run`). The clone of 23c3602 took the lock that it was written for, because the present lock reads the model's rows from the receive bench.

| Run | Wall-clock | CPU (user + system) |
|---|---|---|
| commit cf7e60f | 24.5 minutes | 139.6 minutes (8266.9 s + 111.6 s) |
| commit 23c3602, right after cf7e60f | 37.1 minutes | 232.9 minutes (13834.4 s + 139.2 s) |

The CPU time of cf7e60f is 0.5996 of that of 23c3602, within the target of 0.6 by less than the 7% by which two runs of 23c3602 differed on the machine of 2d4a4e0, so the ratio holds only to within a few hundredths. The run took 24.5 minutes, within the 30 minutes that the specification aims for on 8 cores, and the whole run is within the bound of 60 minutes. The longest single run was the wakeup run at ff_cold, 23.0 minutes, within the bound of 25 minutes by 2 minutes on this machine. Each bench's `minutes` is at least three times its longest run here. The powerdown bench's running-clock window is paid for by the 30 wake-up clock periods that the bench dropped (design notes, clock left running in power-down).

The cuts that brought 2d4a4e0 to 0.556 and 0.599 of two runs of 23c3602 on its machine, in the order of their yield, with the CPU times of those runs:
- The receive bench runs the receive deck once a corner and compares the model with it, so the model bench and its 170 ns chain, which repeated the receive deck, are gone. The five receive runs took 1609 s with the model's block runs in them, against 1789 s for the receive runs and 1984 s for the model runs of 23c3602.
- The wakeup run ends 10.7 ns after READY instead of 105 ns, with the final values read within 0.1 mV of those of the longer window at every corner (design notes). The five runs took 1770 s against 2989 s.
- The iq and offset operating points start from nodesets of the receiver's rest voltages and converge by Newton, without dynamic gmin stepping, with the same figures. The 150 iq samples took 453 s against 960 s.

Smooth LO edges were tried on every bench with a running LO and not taken. At the bench's step limit they cut the receive deck's time points by a third, but they moved the ss_cold gate on-time from 30.5 to 28.1 ps and the gain by up to 0.12 dB, so every bench keeps its pulses (design notes, smooth LO edges).
