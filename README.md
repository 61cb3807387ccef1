# Subvane

Subvane is a 5.25 GHz direct-conversion receiver front end in IHP SG13G2, from the antenna pin to I/Q baseband, for a wireless-sensor chip that sleeps between packets. It is a current-mode passive-mixer receiver: an inductively degenerated cascode LNA drives a four-phase 25% NMOS mixer through a cap_cmim coupling capacitor, and each channel's mixer outputs feed the virtual ground of a two-stage Miller TIA whose rsil and cap_cmim feedback sets the baseband pole near 10 MHz. A beta-multiplier bias, an output clamp for power-down and a SystemVerilog wake-up sequencer complete the IP. It runs from 1.08 to 1.32 V between -40 and 105 C, with sg13_lv MOS only.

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
  bias (beta multiplier) --> LNA, TIA I, TIA Q      clamp (rhigh divider) --> VCM, output short
```

## Results

All figures below come from one run of `.ci/run` (`make test`, the whole `signoff run signoff/subvane.toml`) on commit cee3eed, in a fresh clone on 2026-12-19. Every analog block ran as its SPICE schematic with estimated wire loads. No layout is drawn yet, so rows that the specification judges on the extracted core are met on the schematic only, which the specification does not accept as final. Worst means the worst over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, where a row has samples, over 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain at 4 MHz, differential | at least 22 dB | 26.08 dB | ss_cold | met on the schematic |
| Main function at typical (gain) | at least 22 dB | 28.04 dB | tt | met |
| Main function at every corner (Q relative to I) | 80 to 100 deg | 89.51 deg | ss_hot | met |
| LNA noise figure at 5.25 GHz, one LO phase on | at most 4 dB | 3.75 dB | ss_hot | met |
| I output offset, 3 sigma, LO stopped | within 12 mV | -4.92 mV | ff_cold | met on the schematic |
| Q output offset, 3 sigma, LO stopped | within 12 mV | -5.03 mV | ff_hot | met on the schematic |
| I/Q gain mismatch, worst sample | at most 0.4 dB | 0.208 dB | ss_cold | met on the schematic |
| I/Q phase mismatch, worst sample | at most 2 deg | 1.957 deg | ss_cold | met on the schematic |
| Wake-up from EN, outputs within 5 mV | at most 2 us | 1.007 us | ss_hot | met |
| READY after the outputs settle (project row) | at least 0 ns | 328.7 ns | ss_hot | met |
| Supply power, LO running | at most 21 mW | 15.55 mW | tt | met |
| Power-down current | at most 10 uA | 4.41 uA | ff_hot | met |
| S11 over 5.15 to 5.35 GHz (stretch) | at most -10 dB | -13.27 dB | ff_cold | met |
| IIP3 from the model (stretch) | at least -15 dBm | none | | no model yet |
| TIA differential and common-mode phase margin | at least 45 deg | none | | pending |
| Bias start-up | at most 500 ns | none | | pending |
| Model gain against the transistors | at most 1 dB | none | | pending |
| Sequencer bench, reset test, slack and routing | | none | | pending |

The receive bench also prints the switch gate drive. At tt the gates peak at 1.32 V and stay above VCM + VT + 0.1 V for 54.3 ps of each period, with 5.60 mW drawn from VDDLO. At ss_cold they peak at 1.18 V and stay above that level for 36.4 ps, against the plan's 30 ps. The noise figure row is taken on the current that the LNA delivers through Cc. Taken on the RF node voltage, which also counts the on switch's own channel noise, it reads 3.5 to 5.5 dB over the corners (`nf_rf_node_db`). The wakeup bench's LO-running output DC (`vout_dc_i_mv`, `vout_dc_q_mv`) is under 1 uV at every corner, because the run has no mismatch.

The rows still open, and the parts not built yet, are listed in `signoff/pending` with their reasons.

## Using it

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and runs the receive bench at tt (`CORNER=ss_cold` for another corner) |
| `make test` | builds the sequencer and the drawn core, runs the unit tests of the project's scripts, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws rx_core with Magic into `build/gds/rx_core.gds` and writes its extracted netlist with the parallel fingers merged |
| `make BENCH` | runs one bench at one corner (`make iq CORNER=ff_hot`) |
| `make blocks` | runs the block testbenches in `benches/block/` at tt |
| `make crossed` | runs the block testbenches and the short sign-off benches at the eight crossed corners and rewrites `runs/crossed.txt` |
| `make wakeup-long` | runs the 5 us wake-up record at tt and ss_cold and rewrites `runs/wakeup_long.txt` |

The project needs `signoff`, the sign-off command installed on this machine kind, beside ngspice 45, Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`, and Debian's tcllib for the tone fit. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which `make test` prints. `.ci/run` installs what it needs and calls `make test`, and fails if any configuration fails.

There are two configurations. `signoff/subvane.toml` (kind models) holds every row of the specification on the whole receiver, with rx_core simulated as extracted from its layout and the other blocks as schematics with estimated wire loads. `signoff/rx_core.toml` (kind analog) holds the drawn core alone: DRC, LVS, its offset row on the extracted netlist, and the matching of its gate lines and mixer nodes.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top levels `subvane_rx` and `subvane` |
| `rtl/` | the wake-up sequencer |
| `layout/` | `rx_core.tcl`, the Magic script that draws the core, and the configuration that extracts it |
| `benches/` | the sign-off benches, plain ngspice decks, and `block/` with the block testbenches |
| `scripts/` | `measure.tcl`, the measurements that ngspice's own `meas` can't make, and `merge_fingers.tcl`, which merges the extracted fingers |
| `tests/` | tcltest cases for the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `runs/` | the crossed-corner and long wake-up configurations and their records |
| `doc/` | the design review table and the design notes |

## Run times

Measured in the same CI run, on a machine with 8 cores, with one ngspice thread per run. Times are wall-clock seconds of one run at tt, except powerdown, whose only corner is ff_hot.

| Bench | Run at tt | Runs in CI |
|---|---|---|
| receive | 351 s (329 to 357 s over the corners) | 5 |
| lna_noise | 1 s | 5 |
| s11 | 1 s | 5 |
| offset | 1 s a sample | 150 |
| iq | 5 s a sample | 150 |
| wakeup | 1802 s (1457 to 2105 s over the corners) | 5 |
| powerdown | 9 s at ff_hot | 1 |

The whole CI run took 41 minutes of wall-clock time and 188 CPU minutes, within the plan's 200 CPU minutes. On a 2-core machine it would take about 95 minutes. The wakeup bench carries `minutes = 60` because its runs exceed 20 minutes. A 5 us wake-up (`make wakeup-long`) took 2 h 56 min at tt and 2 h 26 min at ss_cold. Its record, `runs/wakeup_long.txt`, shows the differential output DC moving by less than 0.1 uV between 1.2 us after EN and the end of the run, in both corners, with no mismatch.
