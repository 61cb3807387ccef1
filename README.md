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

RESULTS_TABLE

## Using it

| Command | What it does |
|---|---|
| `make` | compiles the sequencer and runs the receive bench at tt (`CORNER=ss_cold` for another corner) |
| `make test` | runs the unit tests of the measurement script, the whole `signoff run signoff/subvane.toml`, and prints `signoff/pending` |

`make BENCH` runs one bench at one corner (`make iq CORNER=ff_hot`), `make blocks` runs the block testbenches in `benches/block/` at tt, and `make wakeup-long` runs the 5 us wake-up record.

The project needs `signoff`, the sign-off command installed on this machine kind, beside ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which `make test` prints. `.ci/run` installs what it needs and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top levels `subvane_rx` and `subvane` |
| `rtl/` | the wake-up sequencer |
| `benches/` | the sign-off benches, plain ngspice decks, and `block/` with the block testbenches |
| `scripts/measure.tcl` | the measurements that ngspice's own `meas` can't make, run after a deck |
| `tests/` | tcltest cases for `measure.tcl`, and their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

## Run times

RUN_TIMES
