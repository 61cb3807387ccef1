Design notes
============

Each note is a failure met while the first cut was built, with its cause and
its fix. Figures name the run that made them.

LNA mirror starved at the slow corners
--------------------------------------

The first LNA had its enable switch in series with the drain of the bias
diode. At ss_cold the switch's drop left the diode too little headroom, and
the LNA drew 0.78 mA instead of 5 mA (2.5 mA at ss_hot). The switch now sits
in the diode's source, where its drop also matches the DC drop of the Ls coil
under the input device. Run: ``benches/block/lna_rf.sp`` at ss_cold and
ss_hot with copies of its header for those corners.

Clamp switches wired with gate and source swapped
-------------------------------------------------

The first clamp netlist put CLAMP on the switches' sources. The TIA
power-down block bench (``benches/block/tia_powerdown_tt.sp``) showed the
outputs floating in power-down. The gates now take CLAMP.

Second-stage leakage pulled VCM down in power-down
--------------------------------------------------

With its gates at VSS, the TIA's NMOS second stage still leaks about 0.45 uA
per side at ff_hot. Through the clamp switches this pulled the outputs and
the 264 kohm VCM node to 0.03 V. A shared NMOS footer, off in power-down,
now sits under the second stage, and VCM holds 0.320 V at ff_hot (0.330 V
ideal). Run: ``benches/block/tia_powerdown_tt.sp`` with an ff_hot header.

TIA enabled while clamped
-------------------------

The first top level enabled each TIA from BIAS_EN alone, so both TIAs ran
for 16 clock periods with their outputs clamped, the state that review
finding DR4 shows latching. One sg13g2_nor2b_1 in subvane_rx now enables the
TIAs with BIAS_EN and not CLAMP.

Sequencer counted every clock edge twice
----------------------------------------

In the first co-simulation the LNA enable came 80 ns after BIAS_EN instead
of 160 ns. The adc_bridge had a band between its low and high levels, and
passed an unknown state on every crossing, so Icarus saw a rising edge at
0 to X and again at X to 1. Both bridge levels are now VDD/2. Run: a
co-simulation of ``rtl/sequencer.sv`` alone with kit buffers, not kept.

Transient cost of a running LO
------------------------------

A 20 ns LO-running transient of the receive bench took 101 s of CPU with
reltol = 1e-4, which puts a 400 ns run at over 30 minutes. Every point costs
about 7 ms because of the roughly 120 PSP devices, and the 20 ps LO edges
hold the step near 2 ps. With ngspice's default reltol of 1e-3 the same
6 ns stretch took half the time and the same gate figures to within 1%, so
the project runs at the default. The receive run is 350 ns with its tone fit
over the last 250 ns. Run: ``benches/receive.sp`` cut to 20 ns and 6 ns by
hand at tt.

LNA noise figure and the switch's own noise
-------------------------------------------

With the RF node voltage as the noise output, ``lna_noise`` read 4.83 dB at
tt, because the on switch's channel noise (26 ohm) is as large there as the
source's. The row is the LNA's noise figure, so its output is now the current
that the LNA delivers through Cc, read as the voltage across Cc. That reads
2.42 dB at tt. The RF node figure is still printed as ``nf_rf_node_db``. Run:
``signoff sim signoff/subvane.toml lna_noise --corner tt``.

Held LO lost in an operating-point fallback
-------------------------------------------

In 4 of 30 mismatch samples of the iq bench at ss_cold, some AC runs gave no
baseband response. Their operating point had not converged and had fallen
back to a transient one, which takes a pulse source's first level (VDD) and
not its DC value, so the switch meant to be held on was off. The iq bench
now holds a switch on through the pulse's idle level. Run: ``signoff sim
signoff/subvane.toml iq --corner ss_cold``, 30 samples, before and after.

Bias start-up with a second stable state
----------------------------------------

While the failing iq samples were traced, the bias start-up was read and
found to pull its sense node down only while the kick was on. A sense node
left high with no core current then holds, so the zero-current state is a
second stable state at DC. It was not seen in a run. The weak pull-down is
now on whenever the bias is enabled, so only the running state holds, at the
cost of the pull-down's small current.

LNA noise figure at ss_hot
--------------------------

With the LNA at 5 mA nominal the constant-gm bias gives it 3.75 mA at
ss_hot, and ``lna_noise`` read 3.9975 dB there against the 4 dB row. The
mirror ratio went from 1:92 to 1:120, about 6.5 mA at tt, and ss_hot now
reads 3.75 dB. The supply power at tt stays far under 21 mW. Run:
``signoff sim signoff/subvane.toml lna_noise s11`` at each corner.

Operating points that fell back to a transient
----------------------------------------------

In the first whole sign-off run, 10 of 150 offset runs and 18 of 150 iq runs
(all at ss_cold), the lna_noise run at ss_cold and one s11 run found their
operating point only through ngspice's transient fallback, after gmin and
source stepping failed. Several nodes have no DC path in some states (the RF node with every switch
open, a disabled buffer's supply node). Every node now has 1 Tohm to ground
(rshunt, at most 0.3 nA in all), and source stepping converges. In the
CI run on cee3eed one iq run at ss_cold still falls back, in one of its
four AC runs, whose held switch is set through the pulse's idle level.
Runs: ``make test`` at commits 3e7a14c and cee3eed.

LO pin load over its range at ff_cold
-------------------------------------

Each LO pin must present 110 to 170 fF. The buffer's 100 um pull-up presents
163 fF at tt and 180 fF at ff_cold. A pull-up small enough for 170 fF at
ff_cold (about 94 um) puts the ss_cold gate time constant over 15 ps. This
stays open. Run: ``benches/block/lo_buffer_pulse.sp`` at tt, ss_cold and
ff_cold.

Open points from the block runs
-------------------------------

Both come from ``benches/block/lo_buffer_pulse.sp`` at tt and ff_cold.

- The switch gate overshoots its supply by up to 0.11 V at ff_cold (1.43 V
  on 1.32 V), from the LO edge coupling through the buffer. The gate oxide
  limit has not been checked.
- Adjacent gate pulses overlap by about 11 ps per edge at tt (59 ps wide at
  VCM + VT against 47.6 ps). The receive bench carries the cost in its gain.
