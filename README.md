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

All figures below come from one run of `.ci/run` (`make test`, every configuration in `signoff/` run whole) on commit 23d3684, in a fresh clone with an empty HOME on 2026-12-20. Both configurations ended SIGNOFF PASS, and all four planted faults were caught. rx_core, the mixer switches with both TIA input pairs and their feedback, ran as extracted from its layout, with its parallel fingers merged, in every bench that holds it, which is every row below except the LO pin load (a block bench of the LO buffer). The other analog blocks ran as SPICE schematics with estimated wire loads, the wakeup bench co-simulated the sequencer, and the powerdown bench simulated it as the kit's standard cells from the netlist of its OpenROAD flow. Worst means the worst over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, where a row has samples, over 30 fixed-seed mismatch samples at each corner.

<!-- BEGIN RESULTS TABLE, written by make datasheet -->

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain at 4 MHz, differential | at least 22 dB | 26.49 dB | ss_cold | met |
| Main function at typical (gain) | at least 22 dB | 28.21 dB | tt | met |
| Main function at every corner (Q relative to I) | 80 to 100 deg | 89.52 deg | ss_hot | met |
| LNA noise figure at 5.25 GHz, one LO phase on | at most 4 dB | 3.68 dB | ss_hot | met |
| I output offset, 3 sigma, LO stopped | within 12 mV | -4.49 mV | ff_cold | met |
| Q output offset, 3 sigma, LO stopped | within 12 mV | -5.84 mV | ff_cold | met |
| I/Q gain mismatch, worst sample | at most 0.4 dB | 0.178 dB | ss_cold | met |
| I/Q phase mismatch, worst sample | at most 2 deg | 0.961 deg | ss_hot | met |
| Wake-up from EN, outputs within 5 mV | at most 2 us | 0.847 us | ss_hot | met |
| READY after the outputs settle (project row) | at least 0 ns | 154.8 ns | ss_hot | met |
| Supply power, LO running | at most 21 mW | 16.56 mW | tt | met |
| Power-down current, sequencer as standard cells | at most 10 uA | 4.75 uA | ff_hot | met |
| TIA differential phase margin | at least 45 deg | 65.9 deg | ff_hot | met |
| TIA common-mode phase margin | at least 45 deg | 91.3 deg | ff_cold | met |
| Bias start-up | at most 500 ns | 112 ns | ss_cold | met |
| TIA start from both rails (project row) | at most 1000 ns | 353 ns | ss_cold | met |
| LO pin load (project row) | at most 200 fF | 195.0 fF | ff_cold | met |
| S11 over 5.15 to 5.35 GHz (stretch) | at most -10 dB | -13.44 dB | ff_cold | met |
| IIP3 from the model (stretch) | at least -15 dBm | -8.54 dBm | ss_hot | met |
| Model gain against the transistors | at most 1 dB | 0.082 dB | tt | met |
| Model I output offset (project row) | within 12 mV | 0 mV | every corner | met |
| Sequencer testbench, failed checks | 0 | 0 | Icarus | met |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | met |
| Sequencer setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 15.03 ns | slow Liberty | met |
| Sequencer hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.151 ns | fast Liberty | met |
| Sequencer routing violations | 0 | 0 | | met |

<!-- END RESULTS TABLE -->

signoff/rx_core.toml ended SIGNOFF PASS in the same run: zero DRC errors, an LVS match, its offset row met at every corner, and the extracted capacitance of the four LO gate lines and of the four mixer nodes within 0.46% and 0.061% of each other at worst (the rows allow 2%). The mixer nodes differ by 8.5 fF of wiring on 15.4 pF each.

On the schematic, a `signoff sim signoff/subvane.toml iq --schematic` run on commit 22615c9, whose circuits are those of b5aed24, at all five corners with 30 samples each gave a worst I/Q phase error of 0.752 degree (ss_cold) and a worst gain error of 0.178 dB (ss_cold), so the layout adds 0.21 degree and no gain error to the worst sample.

The receive bench also prints the switch gate drive. At tt the gates peak at 1.31 V and stay above VCM + VT + 0.1 V for 47.6 ps of each period, with 6.39 mW drawn from VDDLO. At ss_cold they peak at 1.11 V and stay above that level for 26.5 ps, under the 30 ps first budgeted for it, and the gain there is still 4.5 dB over its row. The noise figure row is taken on the current that the LNA delivers through Cc. Taken on the RF node voltage, which also counts the on switch's own channel noise, it reads 3.6 to 5.4 dB over the corners (`nf_rf_node_db`). The receiver's baseband noise is not estimated yet.

The rows still open, and the parts not built yet, are listed in `signoff/pending` with their reasons. The crossed corners (`make crossed`, record in `runs/crossed.txt`) found every block working at all eight crossings, with the LO pin load over 200 fF at the fast, hot crossing with 1.32 V before the pull-up was reduced.

## Using it

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and runs the receive bench at tt (`CORNER=ss_cold` for another corner) |
| `make test` | builds the sequencer, the drawn core and the sequencer's flow, runs the unit tests of the project's scripts, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws rx_core with Magic into `build/gds/rx_core.gds` and writes its extracted netlist with the parallel fingers merged |
| `make BENCH` | runs one bench of `signoff/subvane.toml` at one corner (`make iq CORNER=ff_hot`), except `sequencer` and `flow`, whose targets are below |
| `make blocks` | runs the block testbenches in `benches/block/` at tt |
| `make crossed` | runs the block testbenches and the short sign-off benches at the eight crossed corners and rewrites `runs/crossed.txt`, where a missing log is written as such and fails the target |
| `make wakeup-long` | runs the 5 us wake-up record at tt and ss_cold and rewrites `runs/wakeup_long.txt` |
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
| `benches/` | the sign-off benches, plain ngspice decks, and `block/` with the block testbenches |
| `scripts/` | `measure.tcl`, the measurements that ngspice's own `meas` can't make, `merge_fingers.tcl`, which merges the extracted fingers, `model.tcl`, the model's command benches, `sequencer.tcl` and `flow_report.tcl`, the logic's command benches, `verilog_to_spice.tcl`, which turns the flow's netlist into kit cells, `benches.tcl`, which lists the benches for the Makefile, `crossed.tcl`, which writes the crossed-corner record, and the datasheet's generators |
| `tests/` | tcltest cases for the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `runs/` | the crossed-corner and long wake-up configurations and their records |
| `doc/` | the datasheet, the design review table and the design notes |

## Run times

Measured in the same CI run, on a machine with 8 cores at 2.0 GHz, with one ngspice thread per run and every run of a configuration sharing the cores. Times are wall-clock seconds of one run, from the start of its deck or command to the end of its log.

| Bench | One run | Runs in CI |
|---|---|---|
| wakeup | 1998 s at tt (1467 to 2435 s over the corners) | 5 |
| receive | 492 s at tt (436 to 603 s) | 5 |
| model | 462 s at tt (427 to 539 s), of which the full-chain transient about 370 to 395 s | 5 |
| powerdown | 169 s at ff_hot | 1 |
| startup | 52 s at tt (36 to 52 s) | 5 |
| tia_loop | 7 s at tt (7 to 17 s) | 5, and 5 more for the Miller fault |
| lo_buffer_pulse | 10 s at ff_cold | 1 |
| model_offset | 6 to 9 s | 5, and 5 more for the TIA-load fault |
| iq | 3 to 7 s a sample | 150 |
| offset | 1 to 3 s a sample (1 to 4 s on the rx_core configuration) | 150 and 150, and 150 more for the TIA-load fault |
| lna_noise, s11 | 0 to 2 s | 5 each |
| sequencer, flow | 1 s or less | 1 each, and 1 more sequencer run for the READY fault |
| `make flow` (ahead of signoff) | 55 s | 1 |

The whole CI run took 55 minutes of wall-clock time and 286 CPU minutes: signoff/rx_core.toml about 3 minutes, with DRC, LVS and its 150 offset runs, signoff/subvane.toml 52 minutes (48 minutes for its rows, 3.5 minutes for the four faults), and the flow about 1 minute. The machine ran this CI run about twice as fast as the one on b5aed24, which took 93 minutes and 419 CPU minutes for less work. The run still misses the run-time budget of 190 CPU minutes, 30 minutes on 8 cores and 20 minutes for one run: by 96 CPU minutes and 25 minutes, and every wakeup run is over 20 minutes. The model bench adds 39 CPU minutes, of which the full-chain transient is 32, and runs while the wakeup runs hold five cores, so it adds little wall-clock time. By the ratio of the two runs, a machine as slow as the one that ran b5aed24 would take about 100 minutes, an estimate that was not run. The attempts to cut the cost are in `doc/design_notes.rst` (merged fingers, which is kept, and looser tolerances and smoother LO edges, which are not), and the miss stands on `signoff/pending`. Each bench's `minutes` is at least three times its longest run on the slower machine, or on this one where it was not run there.

A 5 us wake-up record (`make wakeup-long`) was last run at commit 3e7a14c, before the core was drawn, and took 2 h 56 min at tt and 2 h 26 min at ss_cold. Its record, `runs/wakeup_long.txt`, shows the differential output DC moving by less than 0.1 uV between 1.2 us after EN and the end of the run, in both corners, with no mismatch. It has not been run on this design.
