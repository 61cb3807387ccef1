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
power-down block bench (``benches/block/tia_powerdown.sp``) showed the
outputs floating in power-down. The gates now take CLAMP.

Second-stage leakage pulled VCM down in power-down
--------------------------------------------------

With its gates at VSS, the TIA's NMOS second stage still leaks about 0.45 uA
per side at ff_hot. Through the clamp switches this pulled the outputs and
the 264 kohm VCM node to 0.03 V. A shared NMOS footer, off in power-down,
now sits under the second stage, and VCM holds 0.320 V at ff_hot (0.330 V
ideal). Run: ``benches/block/tia_powerdown.sp`` with an ff_hot header.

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

LO pulse skew from one length draw per buffer
---------------------------------------------

The I/Q phase row was met by 0.04 degree on the schematic (1.957 degrees at
ss_cold), and the error was almost all LO skew. The kit draws the length
mismatch of a MOS device once per instance, as an absolute 2 nm, which is
1.5% of a 0.13 um gate whatever the width. With the whole pull-up one
instance, the drive of each buffer moved by that much, and the rising gate
edge, which crosses VCM + VT close to the top of its swing at ss_cold, moved
by up to 1 ps. Each buffer side is now split into finger groups drawn as
separate instances (five for the pull-up, two for the pull-down), which is
how the fingers of a real device vary. The worst of 30 samples at ss_cold
fell to 0.905 degree. Run: ``signoff sim signoff/subvane.toml iq --corner
ss_cold`` on the schematic, before and after.

LO pulses read too early
------------------------

The iq bench read the second pulse of each phase after a static start, when
the reservoir and RF nodes are still moving. With no mismatch that reading
alone gave 0.185 degree of skew at ss_cold, against 0.001 to 0.007 degree
from the third pulse on. The bench now reads the fourth pulse, which the
same 1 ns transient still holds. Run: a copy of the iq bench reading pulses
2 to 12 at ss_cold, not kept.

The bench now also instantiates subvane_rx and injects its test current at
the RF node by its flattened name, where it used to wire a copy of the top
level. At tt on the schematic with no mismatch, the old and new benches give
the same four baseband responses to every printed digit (-1212.56 + 713j for
G0), and LO skews of -0.017 and 0.012 degree, from their different pulses.

Gate tracks coupled to their neighbours
---------------------------------------

On the first extracted core the iq bench read 0.81 degree of skew and
0.14 dB of gain error at ss_cold with no mismatch, where the schematic reads
0.003 degree. The pulse widths ran 42.4, 41.5, 41.6 and 40.9 ps from G0 to
G270. The four gate tracks were parallel Metal2 lines 0.6 um apart, so each
edge coupled into the phase beside it, and G0 and G270, with one such
neighbour each, came out wider and narrower than the rest. The tracks now
have a VSS line between each pair, and the extracted core reads 0.082 degree
and 0.016 dB. Runs: ``signoff sim signoff/subvane.toml iq --corner ss_cold
--samples 0`` with and without ``--schematic``, before and after.

Gate and mixer lines of different length in the first drawing
--------------------------------------------------------------

The first drawn core had a gate capacitance spread of 3.4% (G0 and G270 at
73.1 fF, G90 and G180 at 75.7 fF), because the two outer tracks had one
neighbour and the inner two had two. A VSS line outside the outer tracks
brought it to 0.32%. The Metal4 mixer tracks also ran over different spans,
which left 27 fF between them. One common span and VSS lines outside the
outer tracks brought that to 8.5 fF. Run: ``core_caps`` in
``signoff/rx_core.toml`` at tt.

LO pin load read from an unsettled charge
-----------------------------------------

The LO buffer bench took the pin charge inside one pulse, which ends before
the pin settles and reads 12 to 18% low (163 fF at tt). It now takes the
charge of a full swing of a step, which reads 192 fF at tt and 204 fF at
ff_cold against the 200 fF that the later on-chip divider may drive. The
pull-up went from 100 to 95 um, for 184 fF at tt and 195 fF at ff_cold. The
switch gate still stays above VCM + VT + 0.1 V for 34.4 ps of each period at
ss_cold, against 30 ps. The gate time constant is 15.2 ps at ss_cold and
16.1 ps at ss_hot, over the 15 ps first aimed at, and the gate-on time is
the figure that counts. Run: ``signoff sim runs/crossed.toml
block_lo_buffer_pulse --corner tt,ss_hot,ss_cold,ff_hot,ff_cold``.

TIA common-mode start read twice from VDD
-----------------------------------------

The first rail-start block bench changed its start level through
``alterparam``, which does not reach ``.ic`` values, so both of its cases
started from VDD. The block bench now carries two copies of the TIA pair,
and from VSS it settles in 87 ns at tt, against 240 ns from VDD. The
sign-off startup bench starts separate copies from each rail in the same
way. Run: ``signoff sim runs/crossed.toml block_tia_cm_start --corner tt``
on the block bench before it was replaced.

Switch gate overshoot
---------------------

The LO edge couples through the buffer, and the switch gate peaks at
1.434 V at ff_cold on a 1.32 V supply, and at 1.469 V at the slow, cold
crossing with 1.32 V. The SG13G2 process specification (sections 2.1 and
2.2) characterises the low-voltage MOS for a gate-source voltage up to
1.65 V at 125 C, and the switch source sits at VCM, so the gate stays
inside that range with 0.18 V to spare. We leave it as it is. Runs:
``block_lo_buffer_pulse`` at the five corners and ``make crossed``.

Bias currents over the supply ramp
----------------------------------

With the supply ramped from zero, the startup bench read 440 ns at tt and
1082 ns at ff_hot against the 500 ns row, because the bias currents followed
VDD. From 1.08 to 1.32 V at ff_hot the TIA lines rose 14.8% and the LNA line
11.2%. At L = 1 um the NMOS output conductance is 0.3 to 0.8 per volt of its
current, so the drains of XMN2, XMP1 and the output mirrors, which follow
VDD, moved the current, and longer devices barely helped (3 times the length
gave 816 ns, 6 times 676 ns). Every device whose drain follows VDD is now
cascoded. The PMOS devices are stacked pairs with one shared gate, which
need no extra branch, and the NMOS cascode gates sit on an rppd resistor
above nbias, which holds the drains near 0.25 V. From 1.146 to 1.32 V the
currents now move 1.5 to 2.4% at every corner, and settle_ns is 61 ns at tt
and at most 112 ns (ss_cold). Runs: a DC supply sweep of the bias into its
loads at each corner, then ``signoff sim`` of the startup bench at all five
corners, and lna_noise at ss_hot (3.68 dB).

Wake-up run cut to its final-value window
-----------------------------------------

The first wakeup run held EN low from 20 to 200 ns, ran the LO from 350 ns
and ended 1.2 us after EN, with READY at count 48. The operating point
already has every block off, so EN now rises at 60 ns after a 40 ns reset
pulse, the LO starts 25 ns before CLAMP falls, READY rises at count 40
(0.847 us after EN), and the run ends 115 ns after READY, with the final
value taken from READY to the end. The outputs settled 0.444 to 0.692 us
after EN over the corners, so READY came 154.8 ns after the latest settling
(ss_hot). The drift figure of the long record moved to its own post
(``wakeup_long``), because the sign-off run now ends before 1.2 us after EN.
Run: the CI run of commit b5aed24.

Extracted fingers slowed every run
----------------------------------

Magic extracts each finger of the drawn core as a device of its own, 112 PSP
devices where the schematic has 16. A receive run at tt took 24 CPU minutes
on the extracted core against 14.7 on the schematic, and a wakeup run at
ss_hot had not finished after 60 minutes. The netlist that the benches
simulate is now Magic's extraction with the parallel fingers merged into one
device with m (``scripts/merge_fingers.tcl``), which keeps every wiring
capacitor. The kit draws the mismatch of each merged device once, as it does
for one device of the schematic, which is no more optimistic than a draw per
finger. On the same receive run the merged netlist took 19.4 CPU minutes and
gave 28.205 dB against 28.201 dB, and the iq bench at ss_cold gave the same
skew to every printed digit. Runs: ``recv_base`` and ``iq`` through
``signoff sim`` at tt and ss_cold, copies of the sign-off decks, not kept.

Looser integration tolerances for the long runs
-----------------------------------------------

A larger charge tolerance (chgtol 1e-13) with no step limit cut the points of
a 20 ns LO-running stretch by 36%, but over a whole receive run at tt it moved
the gain from 28.205 to 28.052 dB, and a wakeup run at ss_hot with it was no
faster. Tanh LO edges saved 3% on a wakeup run. Neither is used. Runs: copies
of the receive and wakeup decks through ``signoff sim``, not kept.

Model gain from the gate waveform alone
---------------------------------------

The first model took the mixer's first-harmonic factor from the switch gate
waveform alone (0.448 to 0.450). The composed gain then read 0.87 dB above
the full-chain transient at tt and 2.0 dB above it at ss_hot, against the
1 dB row, because the switches' harmonic currents into the RF node
capacitance shunt part of the RF current, as the architecture's gain
section expects, and part is lost in the RF node's own capacitance. The
mixer block run now holds the four baseband nodes at VCM with the LO
running for 6 ns, reads the RF current into the running mixer, the baseband
current that it delivers and the shunt admittance at the held nodes, and the
model divides the baseband current between that shunt and the TIA's input
impedance. The composed gain then agreed within 0.09 dB at tt, ss_hot and
ff_cold. The gate-waveform factor is still printed beside it. Runs: the
model bench through ``signoff sim`` at tt, ss_hot and ff_cold, before CI.

A full-chain transient of 200 ns, fitted from 100 ns, read 0.21 dB low at
ss_hot, where the baseband settles slowest. The chain runs 240 ns and is
fitted from 140 ns, which gave 28.197 and 27.380 dB against 28.205 and
27.392 dB from the 350 ns receive bench at tt and ss_hot.

Open points from the block runs
-------------------------------

- The model's settling after CLAMP falls came from a TIA block run with the
  LO stopped that started from the clamped outputs, while the wakeup bench
  started from outputs left where leakage puts them. The model's block run
  now starts from the same deepest state as the wakeup bench and goes
  through the precharge (see the wake-up counts below).
- With the sequencer as the kit's cells, the powerdown bench adds about
  0.83 uA at ff_hot (4.75 uA against 3.92 uA with the co-simulated
  sequencer), against the 0.2 uA first budgeted for the cells. The total is
  still under half of its row. Runs: the powerdown bench at ff_hot in the CI
  runs of commits 23d3684 (cells) and b5aed24 (d_cosim).

- On the extracted core the switch gate stays above VCM + VT + 0.1 V for
  26.5 ps of each period at ss_cold, against the 30 ps first budgeted (47.6
  ps at tt). The schematic read 36.4 ps there in the CI run of commit
  cee3eed, before the pull-up went from 100 to 95 um and the core was drawn.
  The gain still reads 26.49 dB at ss_cold, 4.5 dB over its row. Run: the receive bench at
  ss_cold in the CI run of commit b5aed24.
- Adjacent gate pulses overlap by about 11 ps per edge at tt (59 ps wide at
  VCM + VT against 47.6 ps). The receive bench carries the cost in its gain.
- In power-down the TIA output stack leaks into the divider, and VCM sits
  10 to 16 mV low at the fast, hot crossings (``make crossed``). The
  common-mode loop recovers from it in under 312 ns.

Precharge held back by the TIA's floating first stage
-----------------------------------------------------

The precharge divider pulls the clamped outputs to VCM through a 1 kohm
tap. In its first block run the outputs came within 5 mV of their clamped
level 217 ns after BIAS_EN at tt, with a tail of about 100 ns where the
plan expected a time constant near 40 ns. The tail came from the TIAs,
which are off while clamped. Their first-stage nodes float, the precharge
step reaches them through the 2 pF Miller capacitors, and they then relax
through the 50 kohm CMFB resistors, dragging the outputs back for hundreds of
nanoseconds. Each first-stage node is now held at VSS by a small NMOS while
the TIA is off, and the same run settles in 172 ns. Run: a copy of the
model's settle deck with the clamp held for 30 counts, through ``signoff
sim`` at the five corners, not kept.

Clamp ties without gate drive from a high start
-----------------------------------------------

At ss_hot the outputs start at 1.03 V, where leakage of the TIA loads puts
them with the clamp open. The NMOS ties to VCM and the pass switch then had
only 0.55 V of gate drive. VCM sat at 0.53 V for 100 ns while the outputs
crept down, and the outputs settled 394 ns after BIAS_EN. The ties and the
pass switch are now transmission gates, and the same run settles in 350 ns,
limited by the tap's 1 kohm against the charge on the outputs and mixer
nodes (a time constant of about 66 ns at ss_hot). The TIA loop takes over
once the clamp lets go, so the clamp need not wait for the precharge to
finish. With CLAMP at count 10, 200 ns after BIAS_EN, the outputs settled
241 to 283 ns after BIAS_EN over the five corners (ss_cold latest),
against 280 to 324 ns with CLAMP at count 12. Runs: the same copy of the
settle deck with the clamp released at counts 10, 12 and 30.

Output common mode above VCM
----------------------------

The second stage's PMOS loads are a copy of the CMFB diode. A ratio of 6.75,
meant to source the 270 uA that three times the first-stage load would sink,
put the output common mode 43 mV above VCM at tt, so the second stage
sinks less than that at its operating point. The original 5.4 left it
8.4 mV above VCM at tt and 12.5 mV above at ff_hot. A ratio of 5.16
(25.8 um) centres it. The startup bench, with the clamp released from both
rails, reads the worst common-mode error over the five corners as 10.0 mV
(ff_cold, above VCM) and 8.6 mV (ss_hot, below), against its 20 mV check.
Runs: the settle deck copy at tt and ff_hot with each ratio, and
``signoff sim signoff/subvane.toml startup`` at the five corners with 5.16.

Wake-up runs twice as costly per nanosecond
-------------------------------------------

A nanosecond of running LO cost about twice as much CPU in the wakeup deck
as in the receive deck. The step limit was not the cause: a 20 ns stretch of
the receive deck took 7560 time points with a 5 ps limit and 7561 with none.
Any XSPICE event-driven instance was. The same stretch with the co-simulated
sequencer beside the receiver took 14336 points, and so did copies with a
plain d_buffer in place of the sequencer, with the clock stopped, or with
only a d_pulldown and a d_buffer joined to nothing analog. With a smooth LO
instead of pulses the counts were 4838 without event-driven instances and
13170 with them, so the LO's breakpoints are not the cause either. The
steps showed why: without the instances they ran at the 5 ps limit (4.76 ps
on average), and with them at 2.27 ps. ngspice replaces its truncation
tolerance trtol by the option xtrtol whenever event-driven instances are
present. With ``.options xtrtol=7``, the trtol of every other deck, the
copy with the instances took 4838 points, exactly as many as the copy
without them. The wakeup deck now sets it. Runs: copies of the receive deck
cut to 20 and 40 ns, through ``signoff sim`` at tt, with ngspice's ``rusage``
counts, not kept.

LO buffer header at the full supply with its LO pin low
-------------------------------------------------------

A stopped LO can rest with its LOB pins low. In power-down each buffer's
pull-up then joins the header's drain to the switch gate, which the gate
hold keeps at VSS, so the header holds the whole supply instead of a few
tens of mV. With the powerdown bench reading both resting states, the IP drew
10.47 uA at ff_hot with the pins low, over the 10 uA row, and 4.70 uA with
them high.

A 0.13 um PMOS at ff_hot with its gate at its source and 1.32 V across leaks
6.6 nA per um. Longer devices leak much less for the conduction that they
lose. Per unit of on-current at ss_cold with 20 mV across, the leakage is
0.35 of the 0.13 um figure at 0.2 um, 0.27 at 0.3 um and 0.25 at 0.4 um. Two
0.3 um devices in series leak half as much as one and conduct half as much,
so a stack gains nothing once the device is long.

The header is now 320 um at 0.3 um, with a 4.8 pF reservoir in place of
2.4 pF. Matching the old on-resistance would have taken 640 um. With the
320 um header and the old reservoir the switch gate stayed on 2.2 ps less
at ss_cold (32.21 against 34.37 ps in the block bench), and the larger
reservoir more than recovers it. The receive bench on the extracted core read
26.46 and then 30.11 ps, but its reading moved in steps of about 3.7 ps (see
the note on the gate on-time reading below), and the block bench's 0.3 ps is
the change that the header and reservoir made. The reservoir is one cap_cmim of
56.6 um square, so the buffer keeps its instance count and the iq bench's
mismatch samples draw the same values as before. On wake-up the larger
header gate still lets VS reach 99% of VDD within 3.3 ns of EN at ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Run
   * - Power-down, pins low (VDD + VDDLO)
     - 10.474 uA (3.209 + 7.265)
     - 4.397 uA (3.209 + 1.188)
     - powerdown, ff_hot
   * - Power-down, pins high (VDD + VDDLO)
     - 4.701 uA (3.229 + 1.472)
     - 4.009 uA (3.229 + 0.781)
     - powerdown, ff_hot
   * - VCM in power-down
     - 0.3172 V
     - 0.3171 V
     - powerdown, ff_hot
   * - Gate on-time, whole time steps
     - 26.46 ps
     - 30.11 ps
     - receive, ss_cold
   * - Conversion gain
     - 26.488 dB
     - 26.493 dB
     - receive, ss_cold
   * - Gate on-time, block
     - 34.37 ps
     - 34.67 ps
     - lo_buffer_pulse, ss_cold
   * - LO pin load
     - 195.02 fF
     - 195.04 fF
     - lo_buffer_pulse, ff_cold
   * - LO skew, no mismatch
     - -0.0823 deg
     - -0.0828 deg
     - iq, ss_cold, no samples
   * - I/Q phase, worst of 30 samples
     - 0.820 deg (sample 26)
     - 0.846 deg (sample 26)
     - iq, ss_cold

The worst I/Q sample moved by 0.026 degree. Over the 30 samples the skew's
sigma went from 0.274 to 0.275 degree and its mean from -0.133 to -0.134
degree, and the samples moved by 0.016 degree rms. In the block bench a 2%
stronger pull-up or pull-down in one buffer moves the skew by the same
amount before and after, within 0.002 degree, so the new header adds no
sensitivity to the buffer's mismatch. Runs: ``signoff sim
signoff/subvane.toml BENCH --corner CORNER`` for each row, with the old
buffer on commit 5de6d94 and with the new one, the receive bench on the
extracted core, the iq bench with ``--samples 0`` and with its 30 samples.
The leakage and on-current figures come from a DC deck of single 10 um
devices, and the 32.21 ps from a copy of the block bench, neither kept.

Power-down readings taken before they settled
---------------------------------------------

With the LO pins high the header holds only tens of mV, so its drain and the
reservoir settle through leakage alone. The LO buffer block bench read the
supply 200 ns after power-down and gave 1.20 uA at ff_hot with the old
buffer, against 1.47 uA once settled. It now reads each state over a
settled 1 us window.

A 20 us copy of the powerdown bench at ff_hot with the new header (its
reservoir then two 2.4 pF units), the pins high until 12 us, showed how long
each reading takes:

- VDDLO with the pins high read 0.723 uA 1 us after EN fell, 0.775 uA after
  2.5 us and 0.7808 uA from 5.5 us on.
- VDDLO with the pins low read 1.196 uA 1 us after the pins fell and
  1.1881 uA from 4 us on.
- VCM fell from 0.330 to 0.262 V in about 250 ns after EN fell and climbed
  back with a time constant near 6 us, to 0.304 V at 10 us and 0.3175 V at
  20 us. The VDD current fell with it, from 3.2305 uA at 9 us to
  3.2088 uA at 20 us.

The bench therefore reads the pins-high state from 9 to 10 us, 7.5 us after
EN falls, moves the pins low at 10 us, and reads that state and VCM from 19
to 20 us. Its post voids a state whose two half-window means differ by more
than 1%. In the bench's run with the new buffer they differed by 0.05% with
the pins high and 0.01% with them low, and the VDD current still falls by
about 0.1% per us in the first window, which leaves that reading slightly
high. With a 20 ns step limit the bench took 224 to 258 s of CPU at ff_hot
in three runs on a shared machine, against 287 s for the old 2.5 us run with
its 1 ns limit. The cause of the VCM drop at power-down entry was not
traced. Runs: ``signoff sim signoff/subvane.toml powerdown
--corner ff_hot``, ``signoff sim runs/crossed.toml block_lo_buffer_powerdown
--corner ff_hot``, and the 20 us copy, not kept.

Wake-up counts with the precharge
---------------------------------

CLAMP falls at count 10, 200 ns after BIAS_EN, and READY rises at count
22. With READY at count 24 the wakeup bench's outputs settled 0.293 us
(ff_hot) to 0.334 us (ss_cold) after EN, so READY at count 22, 0.487 us
after EN, leaves 152.8 ns at ss_cold and 173.9 ns at tt, against the 150 ns
that the plan asks for. The wake-up figure is READY itself, 0.487 us at
every corner, against 0.847 us before the precharge, and the running LO in
each run fell from 620 to 355 ns. The sequencer testbench's READY check on
the model, whose settle block run now starts from the same state, gives
156 ns (ss_cold) to 199 ns (ff_hot) with the same counts, within 8 ns of the
transistors wherever both were run. Runs: ``signoff sim
signoff/subvane.toml wakeup`` at the five corners with READY at count 24,
and at tt with count 22, then ``make model-params`` and ``make sequencer``.

LNA on the kit's RF MOS
-----------------------

With rfmode=1 on M1 and M2 and nothing else changed, ``lna_noise`` missed
the 4 dB row at ss_hot and ff_hot. A copy of the deck that prints ngspice's
noise contributions showed where the rise came from. At ss_hot, in units of
the source's noise at 290 K, M1's channel gave 0.65, its gate resistance
0.55, its bulk network 0.34, the on mixer switch 0.30 and Lg 0.15. In the
kit's RF model the gate resistance is RGO (40 ohm) plus a sheet term that is
under 1 ohm here, and RGO is per instance, so more fingers never lower it.
The bulk and well resistors are each 0.002 ohm m over the finger width (500 ohm
at 4 um), also per instance. Both fall only with m, as parallel RF cells.

We made four attempts, each run at the five corners:

======= ================= ================= ============================= ==== ====== ======= ====== ======= ===== =====
Attempt M1                M2                Match and mirror              tt   ss_hot ss_cold ff_hot ff_cold S11   tt mA
======= ================= ================= ============================= ==== ====== ======= ====== ======= ===== =====
1       120 um, ng 30     96 um, ng 24      384 fF, 2.0 nH, 0.7 nH, 1:120 3.95 5.53   3.75    4.28   2.88    -12.8 6.53
2       4 x (30 um, ng 4) 4 x (24 um, ng 4) as 1                          2.56 4.03   2.50    2.80   1.69    -11.9 7.26
3       6 x (20 um, ng 4) 4 x (60 um, ng 6) as 1, but 1:133               2.35 3.60   2.20    2.57   1.56    -11.4 7.84
4       6 x (20 um, ng 4) 4 x (60 um, ng 6) 256 fF, 2.7 nH, 0.5 nH, 1:120 1.98 2.95   1.79    2.24   1.37    -14.7 7.32
======= ================= ================= ============================= ==== ====== ======= ====== ======= ===== =====

The noise figures and S11 are in dB, S11 is the worst over the band and
corners (at ff_cold every time), and the match is CEX, Lg and Ls.

- Attempt 2 cut M1's gate resistance to 10 ohm and its bulk network by
  7.5, but ss_hot still missed. A larger mirror ratio on it (1:133, 1:150)
  left ss_hot at 4.00 dB, because M1 had only about 0.31 V of VDS there
  and sat near the edge of saturation.
- Attempt 3 widened the cascode, which lowers its VGS and gave M1 0.43 V of
  VDS at ss_hot, and cut the switch's share there from 0.27 to 0.20. It met
  the row, with S11 close to its own.
- Attempt 4 is kept. A smaller CEX raises the input stage's effective fT, so
  M1's channel noise is referred to the input with less gain lost in the
  extra capacitance. Lg 2.7 nH brings the resonance back to 5.25 GHz, Ls
  0.5 nH sets the real part, and the mirror went back to 1:120. At ss_hot
  M1's channel now gives 0.33, Lg 0.20, M2's channel 0.08, the switch 0.07,
  M1's gate resistance 0.06 and its bulk network 0.04.

M1's six cells share one mismatch draw (m), which does not matter for a
single-ended input device. Every bench that copies the receiver's input
network (the model's LNA and mixer benches, tia_loop, startup and the LNA
block benches) took the new Lg and Ls. The LNA draws 7.3 mA at tt and
5.8 mA at ss_hot from the beta multiplier. The receive bench on the
extracted core reads 30.51 dB of gain at tt and 29.18 dB at ss_cold (28.21
and 26.49 dB before), and 17.52 mW at tt against the 21 mW row. The gain
rose with the stage's transconductance. The model's IIP3 with this LNA is
in the note on the TIA's compression below.

Runs: attempts 1 and 4 through ``signoff sim signoff/subvane.toml
lna_noise`` and ``s11`` at the five corners, attempt 4 on commit 21b28c8.
Attempts 2 and 3 and the contributions come from copies of the same decks
with the LNA's sizes as parameters, not kept, which gave the sign-off
figures of attempt 1 to every printed digit. The currents are the operating
points of those decks. Gain and power come from ``signoff sim
signoff/subvane.toml receive --corner tt,ss_cold`` on commit 21b28c8.

RF MOS on the mixer switches
----------------------------

With rfmode=1 on the eight switches of the rx_core schematic, the receive
bench moved by less than 0.2 dB, so the switches keep the default model.
The extracted netlist comes from the layout and was not changed.

======= ============= ============= ================ ===============
Corner  Gain, default Gain, rfmode  Gate on, default Gate on, rfmode
======= ============= ============= ================ ===============
tt      30.368 dB     30.342 dB     54.04 ps         51.42 ps
ss_cold 29.015 dB     28.848 dB     33.48 ps         33.60 ps
======= ============= ============= ================ ===============

The gate time (gate_on_ps) is read on the gate net, outside the model's gate
resistance. Each run with the RF switches took about 66 CPU minutes against
about 22, mostly in the non-quasi-static model. Runs: ``signoff sim
signoff/subvane.toml receive --corner tt,ss_cold --schematic`` on commit
5511586, and the same on a scratch copy of the cells with rfmode=1 on
XS0A to XS270B, not kept.

Wakeup runs over the time limit on a slower machine
---------------------------------------------------

On this session's machine a 20 ns stretch of the receive deck took about
twice the CPU time of the machine that ran the CI of commit 23d3684, with the
same number of time points. With xtrtol at 7 and READY at count 24, the
wakeup runs took 25 minutes (ss_cold) to 35 minutes (ff_cold) of wall time
with eight runs sharing the cores, over the 25-minute limit for one run.
READY at count 22, a final-value window of 105 ns and the LO from 10 ns
before CLAMP falls cut the running LO from 420 to 355 ns, and the tt run then
took 19 minutes, while the ff_cold run had not finished after 24 minutes of
CPU. The wakeup deck now integrates with the trapezoidal rule. Against gear
it settled at the same time to within 1 ns at ss_cold, ff_cold, tt, ss_hot
and ff_hot (0.3344 us at ss_cold in both), and its runs took 13.6 (ss_cold)
to 19.2 minutes (ff_hot). One more transistor run at tt let EN fall 140 ns
into the wake-up, with the precharge on, and rise again 100 ns later. The
sequencer returned to reset (CLAMP high, BIAS_EN low) and the second wake-up
took 0.487 us with READY 174.8 ns after settling, as from the deepest start.
Runs: ``signoff sim signoff/subvane.toml wakeup`` with and without the
trapezoidal rule, and a copy of the deck with the extra EN pulse, not kept.

TIA compression with the mixer's shunt
--------------------------------------

The model took the TIA's third-order coefficient from a block run with every
switch off, where the TIA's loop gain is about three times what it keeps
with the LO running. The TIA block run now repeats its two compression
transients with an rppd resistor across each input pair, equal to the
shunt that the mixer block run measures at the corner (2 over the pair
admittance y_ii). Its length is set from two rppd replicas at the corner,
and the script checks the built resistor against the target within 1%. The
shunt read 848 ohm (ff_hot) to 2.12 kohm (ss_cold), and the coefficient rose
3.1 to 5.8 times. The model's IIP3 fell by 5.3 to 7.9 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - Shunt
     - IIP3, every switch off
     - IIP3, with the shunt
   * - tt
     - 1.10 kohm
     - -2.94 dBm
     - -10.22 dBm
   * - ss_hot
     - 1.81 kohm
     - -11.68 dBm
     - -16.93 dBm
   * - ss_cold
     - 2.12 kohm
     - -0.98 dBm
     - -6.59 dBm
   * - ff_hot
     - 848 ohm
     - -6.53 dBm
     - -14.40 dBm
   * - ff_cold
     - 876 ohm
     - 2.87 dBm
     - -3.39 dBm

The ss_hot figure misses the -15 dBm stretch row. Against the -8.54 dBm of
the CI run of commit 23d3684 the LNA's extra gain on the RF model (about
2.5 dB) accounts for part of the loss. Run: the model bench at the five
corners in the CI run of commit dbb40e8, which prints both figures.

Receive run cut to 240 ns
-------------------------

The receive bench ran 350 ns and fitted its tone from 100 ns. Fitted from
140 ns to 240 ns on the same waveforms, the gain read 28.1827 against
28.1889 dB at tt and 27.3707 against 27.3766 dB at ss_hot, and the
quadrature moved by at most 0.54 degree, so the bench now stops at 240 ns.
Run: a copy of the receive bench with 350 ns through ``signoff sim`` at tt
and ss_hot, refitted with ``measure::receive``, before the RF-model LNA.

Gain plan for linearity
-----------------------

The CI run of commit dbb40e8 read 29.16 dB of gain at ss_cold, 30.5 dB at
tt and 31.19 dB at ff_hot, 7.2 dB over the 22 dB row, and the model's IIP3
read -16.93 dBm at ss_hot against the -15 dBm stretch row. We set the gain at
about 24 dB at its worst corner and looked at four levers by hand before
changing anything.

- Rf with Cf scaled to hold the pole. The gain follows Rf, so 1.585 kohm to
  0.9 kohm costs 4.9 dB. Cf goes from 8 to 14 array units (10 to 17.5 pF),
  which keeps Rf Cf at 15.8 ns and the pole near 10 MHz at tt. Where the
  output swing sets the distortion, the IIP3 rises dB for dB.
- The TIA's loop gain at 4 MHz with the mixer's shunt. The open-loop gain is
  about gm1 / (2 pi f Cc), 21 at tt and 16 at ss_hot with gm1 of 1.06 and
  0.80 mS per side and Cc of 2 pF. The feedback factor is the shunt side
  (half the differential shunt, in parallel with Cb) over the shunt side plus
  Rf in parallel with Cf. At ss_hot with the 1.81 kohm shunt it is 0.38 with
  the first cut's feedback and 0.52 with 0.9 kohm, so the loop gain rises
  from about 6.1 to 8.3 (2.7 dB), and by 3.3 dB at tt with its 1.10 kohm
  shunt. The noise gain 1 + 2 Rf / R_sh falls from 2.75 to 2.0 at ss_hot and
  from 3.9 to 2.6 at tt.
- The second stage's saturation at ss_hot. An operating point of the TIA
  block at ss_hot puts each output at 0.266 V, the footer at 6.7 mV and the
  second-stage NMOS at a saturation voltage (PSP vdss) of 0.203 V, so a
  single-ended output has only about 56 mV to swing down before that device
  leaves saturation. At tt the margin is 0.12 V and at ss_cold 0.14 V, which
  is why ss_hot compresses first.
- The LNA's transconductance. The LNA block run at ss_hot gives 48.3 mS per
  volt of available source voltage and a third-order coefficient of
  3.8 per V^2, an IIP3 of its own near +5 dBm. The LNA is not the limit, and
  lowering its transconductance for the same gain would cost noise.

So Rf and the second stage are the levers. We made two attempts, each on the
model bench, whose IIP3 comes from block runs at the corner, and on the
receive bench with the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Gain, extracted core
     - IIP3 at ss_hot, model
     - TIA cubic at ss_hot
   * - first cut
     - Rf 1.585 kohm, Cf 8 units
     - 29.16 dB at ss_cold, 30.5 at tt, 31.19 at ff_hot
     - -16.93 dBm
     - about 0.59 per V^2
   * - 1
     - Rf 0.9 kohm, Cf 14 units
     - 24.28 dB at ss_cold, 25.83 at tt, 25.49 at ss_hot, 26.70 at ff_hot,
       24.73 at ff_cold
     - -11.86 dBm (ss_cold -2.58 dBm)
     - 0.574 per V^2
   * - 2
     - as 1, and the second stage and the first-stage loads at half the
       current density (XMN2 96 um, XML1 32 um, both 0.8 um long)
     - 24.33 dB at ss_cold, 25.92 at tt, 25.58 at ss_hot, 26.82 at ff_hot,
       24.95 at ff_cold
     - -7.73 dBm (-7.74 dBm on the extracted core)
     - 0.219 per V^2

Attempt 1 met the stretch row, but the TIA's third-order coefficient per
volt of output hardly moved, because the output still ran out of headroom
below VDD/4 at ss_hot, and the loop gain gained only 2.7 dB. The IIP3 rose by
the gain that it gave up and little more. Attempt 2 keeps the currents and
halves the current density of the second stage and of the first-stage load
that it mirrors, so the second stage's vdss at ss_hot falls from 0.203 to
0.173 V and its gm rises by 27%. The coefficient fell by 2.6 times and the
IIP3 rose to -7.73 dBm, past the -10 dBm goal. The first-stage nodes sit
64 mV lower (0.334 V at ss_hot), which the input pair's drains take easily.
Attempt 2 is kept.

With the receive run stopped at 170 ns, the CI run of commit 70420a1 reads
the kept design's gain as 24.32 dB at ss_cold, 25.92 at tt, 25.57 at ss_hot,
26.82 at ff_hot and 24.94 at ff_cold, and the same model IIP3.
Runs: the model bench through ``signoff sim signoff/subvane.toml model
--schematic`` at ss_hot and ss_cold (attempt 1) and at ss_hot (attempt 2),
the CI run of commit 261bba0 for attempt 2 on the extracted core,
on scratch copies of the cells; a copy of the receive bench at 240 ns on the
extracted core of commit 45658d9 at the five corners (attempt 1); and an
operating-point copy of the model's TIA block run at tt, ss_hot, ss_cold and
ff_hot for the saturation voltages and gm, none of them kept. The first
cut's coefficient is worked back from its IIP3 and gain.

Noise of the lower Rf, by hand
------------------------------

Referred to the available source voltage at tt, the source gives kT0 Rs,
the two Rf of a channel give 8 k T Rf at the output, and the TIA's input
noise e_n gives e_n^2 (1 + 2 Rf / R_sh)^2 there. With the pair's gm of
1.06 mS per side, a noise factor of 0.7 and the first-stage load adding half
again, e_n is about 5.7 nV per root hertz differential. Against the source
at 290 K, single sideband:

.. list-table::
   :header-rows: 1

   * - Contribution
     - First cut (30.5 dB, 1.585 kohm)
     - Rf 0.9 kohm (25.9 dB)
   * - LNA, from lna_noise (1.98 dB)
     - 0.58
     - 0.58
   * - both Rf
     - 0.23
     - 0.38
   * - TIA input noise times the noise gain
     - 2.2
     - 2.9
   * - noise figure
     - 6.0 dB
     - 6.9 dB

The Rf term grows as 1 / Rf and the TIA term as the square of noise gain
over transimpedance, so the plan costs about 0.9 dB of receiver noise at tt,
most of it in the TIA's own noise, which already outweighs the LNA's.
The LNA noise figure row does not see it, because its bench reads the LNA's
current into the mixer. These figures are estimates by hand, not a run. The
receiver's noise figure estimate from .noise comes with the offset trim.

Partial reset of the sequencer
------------------------------

A runt low pulse on EN, shorter than a flip-flop's reset pulse width, can
clear the two-flop EN synchroniser and leave the saturated count in place,
because the synthesised reset tree reaches the twelve or more reset pins at
different times. When the synchroniser set again, BIAS_EN, LNA_EN, CLAMP low
and READY would all assert on the same clock edge, about 300 ns before the
outputs settle. The count now also clears on every clock edge while the
synchronised EN is low, so any partial reset starts a clean count. The
sequencer testbench forces that state (count at its top, synchroniser
cleared, EN high) and checks that READY rises READY_COUNT periods after the
synchroniser sets. The case fails on the old RTL. Runs: ``make sequencer``
on both, the old one on a scratch copy.

VCM dip at power-down entry
---------------------------

As EN falls, TIA_EN falls with BIAS_EN, and the first-stage hold devices pull
DP and DN from about 0.4 V to VSS while the clamp closes. Each swing couples
through its 2 pF Miller capacitor into a clamped output. By hand, 4 x 2 pF x
0.35 V on about 38 pF moves VCM by about 74 mV, against the 68 mV seen in the
20 us copy of the powerdown bench (0.330 to 0.262 V), and the rhigh divider
restores it with a time constant near 6 us. We accept the dip. In power-down
nothing but the clamped outputs hangs on VCM, the outputs carry no
information, and no current flows because of it. A wake-up within the next
20 us starts from a VCM up to 68 mV low, which the precharge tap (1 kohm
onto about 38 pF, some 40 ns) restores long before CLAMP falls at count 10,
and the wakeup bench already starts from deeper states (outputs up to
1.03 V at ss_hot). The powerdown bench reads VCM from 17.5 to 18.5 us after
EN falls, about three time constants, so the dip's remainder is a few mV of
its reading. Releasing the hold devices only after CLAMP has risen would
remove the dip but needs a delay on TIA_EN, for no gain in any row.

Gate on-time read in whole time steps
-------------------------------------

The note on the LO buffer's header gave 30.11 ps of switch-gate on-time at
ss_cold on the extracted core, and the CI run of commit 1d7e2a5 printed
26.44 ps. The receive bench of commit b38f030 still reads 30.112 ps at
ss_cold, and 30.107 ps with the RF-model LNA put into it, so the run was
found and the LNA is not the cause. A 60 ns copy of the same bench read
26.45 ps on both b38f030 and the present design. In every run each gate's
reading was one of two values, 26.45 or 30.11 ps (5.29 or 6.02 x 1e-10 s over
20 periods), and the figure is the lowest of the four. The bench took the
integral of the comparison v(gate) > v(gate_on), which ngspice evaluates on
its own time points, so a crossing counts a whole step of about 3.7 ps or
none, depending on where the steps fall. The two figures differ by that step,
not by anything the header or the precharge changed, and the block bench's
0.3 ps is the change the header made. The receive bench now writes each
gate's margin over VCM + VT + 0.1 V and its post interpolates every crossing
(``measure::time_above``). In the CI run of commit 261bba0 the gates stay above
that level for 30.56 ps of each period at ss_cold, and in the CI run of
commit 70420a1, whose receive runs stop at 170 ns, for 30.52 ps. Runs: ``signoff sim
signoff/subvane.toml receive --corner ss_cold`` on b38f030, on b38f030 with
the LNA and coils of 21b28c8, and 60 ns copies of the bench on b38f030 and
with the cells of commit a6391a3, none of the copies kept.

Receive and chain runs cut to 170 ns
------------------------------------

The receive bench and the model's full-chain transient simulate the same
receiver, and both spent their first 140 ns waiting for the start
transient. Averaged over whole LO periods, that transient is one decaying
exponential, with a time constant of 11 ns (ff_cold) to 28 ns (ss_hot) on
the present design, and a third harmonic of the tone (about 0.09 mV at
ss_hot) rides on it. Both runs now fit the tone, its third harmonic, an
offset and the decay together, with the decay's time constant found by a
search, on LO-period means from 20 ns to the end (``measure::tone_decay``).

On 240 ns copies of the receive bench at the five corners, the fit from
20 ns read the gains below against the same fit to 240 ns. The runs first
stopped at 180 ns and now stop at 170 ns, which keeps every gain within
the 0.05 dB we allow. A run to 160 ns missed it at ff_cold, and on the
cells of commit a6391a3 its fit from a later start failed there, where the
decay's time constant ran to the edge of its range. The outputs carry about
0.3 mV of slow integration error (reltol 1e-3 on a 0.3 V output), which a
short window cannot average away. The quadrature at 170 ns lies within
0.13 degrees of the fit to 240 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - To 160 ns, I and Q
     - To 170 ns, I and Q
     - To 180 ns, I and Q
   * - tt
     - 0.001, -0.001 dB
     - -0.001, 0.000 dB
     - -0.002, 0.000 dB
   * - ss_hot
     - -0.049, -0.001 dB
     - -0.032, 0.000 dB
     - -0.020, 0.000 dB
   * - ss_cold
     - -0.034, -0.010 dB
     - -0.023, -0.003 dB
     - -0.010, 0.000 dB
   * - ff_hot
     - 0.014, -0.015 dB
     - 0.013, -0.012 dB
     - 0.009, -0.003 dB
   * - ff_cold
     - -0.056, -0.047 dB
     - -0.032, 0.003 dB
     - -0.015, 0.004 dB

Before the decay was fitted, the tone was fitted alone from 140 ns on a
240 ns run. Against the new fit to 180 ns that read up to 0.082 dB higher
(I at ff_cold), and at ff_cold it read I and Q 0.07 dB apart on a circuit
with no mismatch, where the new fit reads them 0.01 dB apart. The
trapezoidal rule saved only 7% of a 40 ns receive run at tt and moved the
LO power by 1.2%, so the runs keep gear. Through the whole 180 ns run at the
five corners on commit f5acdfb it took 46.9 CPU minutes, moved the gain by
up to 0.05 dB (ss_hot) and the gate on-time at ss_cold by 0.65 ps, and was
not taken either. The power and gate readings now span 60 to 170 ns and the
last 20 LO periods before 170 ns. Runs: a copy of the receive bench with
240 ns through ``signoff sim`` at the five corners on commit f5acdfb, read
by ``scripts/receive_window.tcl``, the same copy to 180 ns with the
trapezoidal rule, a 40 ns copy with each integration method at tt, and the
old fit's comparison on the cells of commit a6391a3.

Receive fit at the gain-worst crossing
--------------------------------------

Slow MOS with bcs passives at 1.08 V and -40 C (ss_bcs_low_cold) is the
crossing with the least gain, and the receive bench gave no figure there.
Its post stopped on the Q channel because the decay's best time constant
lay at the 120 ns edge of the 4 to 120 ns search. Q's start transient at
this crossing is small, 0.14 mV when fitted at 2 ns against 9 mV on I, and
over LO-period means its fit leaves 37 uV rms whatever the time constant:
from 2 ns to 5 us the squared residual changes by less than 10%. The old
fit refused a best time constant at an edge unless the decay was below
1e-4 of the tone, so it judged the transient by its size and by where its
time constant fell, although no time constant from 2 ns to 5 us moves the
tone by more than 0.023 dB.

The fit now searches the decay from 2 ns to 5 us on 57 log-spaced points,
about 15% apart as before, and refines the best one by golden section. It
judges the transient by how far it moves the tone. The candidates are every
grid time constant whose squared residual is within 10% of the best's and,
where the best lies at an edge, the decay's limit beyond that edge (a step
in the first LO-period mean below 2 ns, a ramp above 5 us). The post fails
where the candidates' tones span more than 0.05 dB, the error that the
170 ns window allows, and otherwise gives the best fit. At the five corners
the residual of each channel crosses zero only 7 to 17 times in the
window, so it holds some ten independent values, and a tenth of its square
is about one standard error.

At ss_bcs_low_cold the post now reads 23.57 dB (I) and 23.55 dB (Q), 0.77 dB
under ss_cold and 1.55 dB over the gain row, with a quadrature of
89.95 degrees. The I decay is placed at 10.0 ns. The Q decay's best time
constant lies at 5 us, and its candidates, the whole grid and the ramp, move
the tone by 0.023 dB. At the five corners the new fit reads the same
waveforms as the old one to within 0.00002 dB and 0.00004 degrees:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, I and Q
     - Quadrature
     - Spread, I and Q
   * - tt
     - 25.928, 25.920 dB
     - 89.983 deg
     - 0.000, 0.000 dB
   * - ss_hot
     - 25.569, 25.589 dB
     - 89.983 deg
     - 0.000, 0.000 dB
   * - ss_cold
     - 24.319, 24.328 dB
     - 90.088 deg
     - 0.007, 0.004 dB
   * - ff_hot
     - 26.845, 26.816 dB
     - 90.090 deg
     - 0.000, 0.003 dB
   * - ff_cold
     - 24.937, 24.966 dB
     - 90.114 deg
     - 0.011, 0.032 dB
   * - ss_bcs_low_cold
     - 23.572, 23.553 dB
     - 89.953 deg
     - 0.000, 0.023 dB

Q at ff_cold comes nearest the limit, because its decay is small (4 mV)
and its residual large (86 uV rms), so time constants from 10.7 to 16.3 ns
fit about equally well. A transient of two comparable decays is not caught.
It is fitted at a compromise time constant whose neighbours fit clearly
worse, so the spread stays small while the tone is off: a 56 mV tone under
20 mV decays at 10 ns and at 60 ns reads 0.14 dB high with a spread of
0.02 dB. A second decay of 5% of the first reads within 0.003 dB.

``make crossed`` now runs the receive bench at every crossing, and the
record lists gain_db, gain_i_db, gain_q_db and quadrature_deg for each,
read by name from the run's own output, whether the bench is a deck with a
post or a command. A crossing without one of them is a gap and fails the
target. Rerun on commit 23a5cb8, every crossing gave both gains, 23.55 dB
at ss_bcs_low_cold and 24.35 to 26.80 dB at the other seven, with spreads of
at most 0.023 dB (``runs/crossed.txt``).
Runs: the receive.dat of each corner's receive run in the CI run of commit
23c3602, whose own post printed the old figures, read again by the new
post, and ``signoff sim
runs/crossed.toml receive --corner ss_bcs_low_cold --samples 0`` on commit
7506cad, whose receive deck and cells are those of 23c3602.

Model IIP3 against two tones on transistors
-------------------------------------------

``make two-tone`` runs the whole receiver with the extracted core at tt and
ss_hot, two tones 4.0 and 4.5 MHz above the LO at two levels 6 dB apart,
for 1.15 us each. Each output is averaged over whole LO periods, and the
fundamentals, the third-order difference products and the sum products at
12.0 to 13.5 MHz are fitted together from 150 ns.

The first record took -40 and -34 dBm a tone. At -40 dBm the IM3 products
were 35 to 150 uV, as small as the transient's own integration error, and
their slope to -34 dBm read 1.2 dB per dB (tt, Q lower side) and 2.3 dB per
dB (ss_hot, I lower side). Where a side grew at 3 dB per dB (tt, I lower
side, 3.0), the IIP3 read the same at both levels (-7.56 and -7.71 dBm), so
the -34 dBm figures hold and the lower level was the one at fault. The
committed record takes -34 and -28 dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone
     - Fundamental, I lower side
     - Worst IM3
     - IIP3, worst side
   * - tt
     - -34 dBm
     - 0.124 V
     - -52.6 dBc (I lower)
     - -7.71 dBm
   * - tt
     - -28 dBm
     - 0.222 V
     - -26.7 dBc (I upper)
     - -14.65 dBm
   * - ss_hot
     - -34 dBm
     - 0.119 V
     - -44.2 dBc (I lower)
     - -11.88 dBm
   * - ss_hot
     - -28 dBm
     - 0.204 V
     - -22.7 dBc (I upper)
     - -16.65 dBm

From -34 to -28 dBm the worst side's IM3 grew 5.1 dB per dB at tt and 4.1 dB
per dB at ss_hot, and the fundamentals lost 0.9 and 1.3 dB. Two tones of
equal size peak at twice one tone's amplitude, so at -28 dBm each output
swings about 0.22 V below its rest at tt, into the triode region of the
second stage, and the figures there are clipping, not a cubic. At ss_hot the
second stage has only about 89 mV of room below VDD/4 even after attempt 2,
and the two-tone peak at -34 dBm (about 0.12 V a side) already reaches it,
which may be why the lower side there reads 10 dB worse than the upper. So
with this integration accuracy no pair of levels was found whose IM3 grows
at 3 dB per dB at both corners: below -34 dBm the products sink into the
integration error, and above it the outputs clip. We read the IIP3 at
-34 dBm. A run with reltol 1e-4 would lower the error floor at about two to
three times the CPU, and is left with the model's gap on
``signoff/pending``.

The model reads -2.18 dBm at tt and -7.74 dBm at ss_hot on the same cells,
so it is 5.5 and 4.1 dB optimistic, more than the 2 dB we allow. Two facts
from block runs show where it goes wrong.

- The TIA alone, with the switches open, the running mixer's shunt across
  its inputs (1.81 kohm at ss_hot, 1.10 kohm at tt) and two tones of current
  at the mixer nodes for an output near the transistor runs', gave IM3 of
  -53.4 and -51.4 dBc (lower and upper side, 0.10 V output) at ss_hot and
  -62.8 and -62.2 dBc (0.11 V) at tt. The model's single-tone coefficient
  gives 2 to 4 dB less IM3 at those outputs, about 1 to 2 dB of IIP3.
- On the whole receiver at ss_hot and -34 dBm the lower side reads
  -44.2 dBc and the upper side -54.7 dBc, against -50.7 and -48.7 dBc for
  the TIA alone scaled to the same output. A second IM3 source of about the
  TIA's size adds on one side and cancels on the other. At tt both sides
  read 5 to 8 dB above the TIA's, so there it dominates. It lies ahead of
  the TIA, in the LNA and the switches with the LO running, where the model
  has only the LNA's coefficient taken with one switch held on (an IIP3 of
  its own above +5 dBm). A memoryless cubic also can't give sides 10 dB
  apart.

The model therefore needs a third-order term for the LNA and mixer with the
LO running, and its TIA coefficient from two tones. A two-tone block run of
the LNA and mixer needs about 1 us of running LO at each corner, which the
model bench can't carry in CI, so the term is left for later work and the
gap stands on ``signoff/pending``. The stretch row is met on transistors
too, at -11.88 dBm at ss_hot and -34 dBm a tone. Runs: ``make two-tone`` with -40 and
-34 dBm on commit ed5e6c7 and with -34 and -28 dBm on commit 261bba0, whose
analog cells are the same; the model bench through ``signoff sim`` at tt and
ss_hot on commit a6391a3; a copy of the model's TIA block run with two
current tones, not kept.

Offset runs solved their operating point twice
----------------------------------------------

The offset deck had both an ``.op`` line and a ``run`` in its control
section. In batch mode ngspice ran the ``.op`` line once more after the
control section and printed every node and every device parameter, 4.8 MB
a run, which signoff then read for figures. The offset bench runs 450 times
in CI (150 samples in each configuration and 150 for the TIA-load fault).
The deck now has ``op`` in its control section and no analysis line. 30
samples at tt took 48 s of CPU against 120 s before, with the same offsets.
Runs: ``signoff sim signoff/subvane.toml offset --corner tt --samples 30``
with each deck.

Sequencer routing held up by one spacing violation
--------------------------------------------------

In the CI run of commit 261bba0 the sequencer's flow took 9.8 CPU minutes,
8.9 of them in detailed routing. At a placement density of 0.6 the router
was down to one Metal3 spacing violation after five iterations and cleared
it only on the 19th, spending about a minute of wall time on each of its
three stubborn-tile passes. The same placement gave the same violation in
a second run. At 0.5 the router finished clean on its third iteration, as
it did at 0.65 or at 20% core utilization, and the whole flow took 107 s
of CPU. Slack moved by less than 10 ps (setup 15.026 ns, hold 0.124 ns).
The flow now places at 0.5, and in the CI run of commit 70420a1 it took
1.2 CPU minutes with hold slack of 0.124 ns. Runs: ``make flow`` at 0.6, and copies of
``flow/`` at each setting through the stock flow, not kept.

CPU time grows with the machine's load
--------------------------------------

The CI run of commit 70420a1 took 277.8 CPU minutes against 278.6 for
261bba0, although the sequencer's flow and the offset runs saved about
15 CPU minutes between them and the receive and chain runs lost 10 ns each.
The wakeup deck did not change and computed the same number of time points
at every corner (103348 at tt), yet its five runs took 99 minutes against
85. A 5 ns copy of the receive deck took 14.4 s of CPU with three of the
machine's eight cores busy and 15.3 to 18.9 s (17.5 s on average) with six
copies beside it. The machine's cores share caches and memory, so a run's
CPU time grows by about a fifth when every core is loaded, and the 70420a1
run, 10 minutes shorter than the 261bba0 run, kept them busier. CPU minutes
from two CI runs on this machine are therefore only comparable within about
20%. Runs: ``.ci/run`` on 70420a1 in a fresh clone, and the 5 ns copy alone
and six at once, not kept.

The CI run of commit f91f794, whose benches, decks and cells are those of
70420a1, took 245.4 CPU minutes. For most of it the two runs of the 5 us
wake-up record ran beside it at the lowest priority, so ten runs shared the
eight cores, and the whole run still took 32 CPU minutes less than that
of 70420a1. The machine therefore also varies by itself, for reasons
that no run here shows, and the CPU minutes of
one CI run bound those of the next only to within about a fifth either
way. Run: ``.ci/run`` on f91f794 in a fresh clone.

Operating points found by gmin stepping
---------------------------------------

Each iq sample solves five operating points, one for each held switch and
one before its 0.92 ns transient, and the offset bench solves one. From
ngspice's zero start, Newton failed on 896 of the 900 points of the CI run
of 23c3602, and dynamic gmin stepping then took 180 to 330 iterations a point at tt and 390 to 760 at
ss_cold, a third to a half of an iq sample's CPU. In the last Newton iterate
from the zero start the TIA outputs sat near 2.1 V at tt, and with only the
outputs and VCM started at VDD/4 the bias loop still failed at ss_cold.

Both decks now include one file of nodesets (``benches/receiver_nodesets.sp``)
for every node outside the drawn core: the bench's own nodes, the TIA nodes, and the inner nodes of the bias, clamp,
LNA and LO buffers (75 nodes, and the threshold replica in iq). Each value
is a straight line in VDD fitted to that node's rest value in the 150 iq
samples of the CI run of 23c3602, all switches open, and lies within 65 mV
of every sample's own value. Newton then converges directly, in 12 to 24
iterations a point in the samples run by hand. The core's nodes are left free, so a redraw of the core
needs no new fit, but a change to a block outside it that moves its rest
voltages by more than a few tens of millivolts does. A point whose Newton
fails still falls back to gmin stepping, which the run log notes, so a stale
fit costs time and not figures. Of the eight crossed corners, run without
mismatch, seven converge directly. At ss_wcs_high_cold (slow MOS at 1.32 V)
the fit, which sees slow MOS only at 1.08 V, is too far off, and both decks
fall back to gmin stepping. A fit with each line's slope held to 0, 1/4,
1/2, 3/4 or 1 did no better there.

These starts were tried first, on single samples by hand:

- The pseudo-transient operating point (``optran 0 0 0 10n 1u 0``) took
  1020 to 1250 iterations a point and 12.1 s of CPU for the tt sample that
  took 5.5 s. It gave the same AC responses, but before the LO transient the
  RF node has no DC path, and the power-up charge on its coupling capacitor
  stays there. The fourth LO pulses then crossed VCM + VT 0.13 ps early and
  the skew moved by 0.05 degree.
- Node damping from the zero start still failed, and the transient fallback
  after it stopped with a time step too small.
- Nodesets on up to 25 nodes (the bias loop, the TIA tails, first-stage
  nodes and load gates, VCM and the outputs) took 28 to 48 iterations where
  Newton converged, but 8 of 150 iq samples at four corners fell back to
  gmin stepping. Values moved to the middle of the corner spread, node damping and
  300 Newton iterations each mended some of these samples and broke others.
  The tt sample's own values at ten nodes (the replica, the bias loop, the
  TIA tails, cm_q, di_p and VCM) did not converge either.

The changed decks were run at the five corners with 30 samples each and
compared sample by sample with the CI run of 23c3602. No point of any sample
used gmin stepping. The whole solution before the LO transient agrees within
0.21 mV on every node (the bias start-up's sense node, 0.15 mV on the RF
node, 12 uV on the outputs), and the supply current within 1.7 uA. These
differences are inside Newton's own tolerance, since both solutions stop at
the first iterate that meets it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
     - Sample
   * - iq gain_error_db
     - 1.1e-4 dB
     - tt 4, 0.024209 to 0.024103
   * - iq phase_error_deg
     - 5.8e-4 degree
     - ff_cold 27, 0.220698 to 0.220116
   * - iq baseband_gain_db, lo_gain_db
     - 1.7e-5 dB, 1.1e-4 dB
     - ff_cold 29, tt 4
   * - iq baseband_phase_deg, skew_deg
     - 1.1e-4 degree, 4.7e-4 degree
     - ff_cold 27, ss_cold 24
   * - iq LO crossings, rise and fall
     - 1 fs, the last printed digit
     - several
   * - iq held-switch responses, re and im
     - 4e-5 of the value
     - ff_cold 13
   * - offset vos_i_mv, vos_q_mv
     - 0.66 uV, 1.4 uV
     - tt 13, tt 3
   * - offset vcm_out_v
     - 7.8 uV
     - ff_cold 13
   * - offset on rx_core, ss_cold only
     - 12 nV, 7 nV and 0.2 uV
     - ss_cold 7, 17 and 13

The offset deck with the planted TIA load fault also converged directly
(19 and 22 iterations at tt and ss_cold, sample 1), with the same 79 mV and
69 mV offsets as the fault run of the CI.

The CPU per sample below is a corner's total for its 30 runs, two at a
time, divided by 30, and includes signoff's own share and the iq post. The
decks of 23c3602 ran as scratch benches right after the changed ones. The
machine was shared with other runs, so these figures hold only to within
about a fifth, and the paired hand runs after the table give the same
picture.

======= ========= ======== ============= ============
Corner  iq before iq after offset before offset after
======= ========= ======== ============= ============
tt      5.5 s     3.6 s    0.98 s        0.81 s
ss_hot  5.1 s     4.0 s    1.06 s        0.78 s
ss_cold 5.5 s     3.9 s    1.44 s        0.74 s
ff_hot  4.0 s     3.8 s    1.02 s        0.78 s
ff_cold 5.8 s     3.2 s    1.15 s        0.80 s
======= ========= ======== ============= ============

Six samples a corner run by hand, old and new deck side by side, gave
ngspice's own CPU per iq sample falling from 4.2 to 3.5 s at tt and from 6.4
to 3.7 s at ss_cold, and per offset sample from 1.07 to 0.76 s and 1.35 to
0.68 s. The rest of an iq sample is its LO transient, 1890 to 1920
iterations before and after.

Runs: ``signoff sim signoff/subvane.toml iq`` and ``offset`` at each corner
with ``-j 2`` and ``signoff sim signoff/rx_core.toml offset --corner
ss_cold`` on 5a90951, ``signoff sim runs/crossed.toml iq`` and ``offset`` at
the eight crossed corners with ``--samples 0`` on 55b9b22 (the same
nodesets), the CI run of 23c3602 for the figures before, the decks of
23c3602 through ``signoff sim`` as scratch benches for the CPU before, and
single samples' decks by hand with ngspice's ``rusage``, not kept.

The model bench at tt on f91f794 spent 132 s in its block runs
(mixer 84 s for four 6 ns runs with a running LO, LNA 28 s, TIA 7 s and
9 s with the shunt, settle 5 s) and 447 s in its 170 ns chain, with three
other ngspice runs beside it on the machine. Run: ``signoff sim
signoff/subvane.toml model --corner tt``.

Wake-up final-value window cut to 10 ns
---------------------------------------

The wakeup run ended 105 ns after READY, and the final value of each output
was its mean over that window. The outputs settle 146 to 187 ns before
READY, so the window only averaged a waveform that had long stopped
moving, at the price of 105 ns of running LO in every run. The run now ends
10.7 ns after READY, and the post takes the final value over at least the
last 10 ns.

We cut each corner's wakeup.dat at READY plus a shorter window and read it
again with the same post. Every settling time and READY margin stayed the
same to the picosecond for windows from 5 to 75 ns. The final values moved
as below against the 105 ns window, well inside the 0.2 mV that we allow
(4% of the 5 mV settling band). ss_hot moves most, because its outputs still
drift by about 0.1 mV over the last 100 ns.

.. list-table::
   :header-rows: 1

   * - Window
     - Worst differential DC (I, Q)
     - Worst single output
   * - 5 ns
     - 0.099 mV (ss_hot, I)
     - 0.116 mV (ss_hot)
   * - 10 ns
     - 0.092 mV (ss_hot, Q)
     - 0.071 mV (ss_hot)
   * - 20 ns
     - 0.071 mV (ss_hot, Q)
     - 0.053 mV (ss_hot)

The 10 ns window keeps a factor of two to the tolerance and takes 95 ns off
the 355 ns of running LO. Runs: the five wakeup runs of the CI run of
commit 23c3602 in a fresh clone on this machine, each cut at READY plus the
window and read by ``measure::wakeup``, not kept.

Receive rows and the model from one transistor run
--------------------------------------------------

The model bench compared the model's gain with a 170 ns transient of its
own, which was the receive deck again with the same sources, loads and fit.
In the CI run of commit 23c3602 on this machine the five model runs took
1984 s and the five receive runs 1789 s, so about 40% of the running-LO CPU
simulated the receive deck twice. The receive bench is now a command bench
(``scripts/model.tcl receive``). It runs ``benches/receive.sp`` through the
corner's header and netlist, with the deck's own copies of the listed cells
dropped as signoff drops them from a plain deck, reads it as its post did,
and then runs the model's block runs and the model in Icarus against that
gain. The deck still runs alone in ngspice.

At tt the new bench printed every receive figure and every model figure of
the two old runs to the last printed digit (gain 25.9199 dB, quadrature
89.9827 degrees, model gain error 0.0132 dB, model IIP3 -2.176 dBm). Its
block runs took 87 s after the 284 s deck. Runs: ``signoff sim
signoff/subvane.toml receive --corner tt`` on commit 6e12d5e against the
receive and model runs at tt of the CI run of 23c3602.

Smooth LO edges
---------------

Every LO pin is driven by a trapezoid pulse source behind 50 ohm, and each
of its corners is a breakpoint after which ngspice restarts with a small
step. For a trial we wrote a smooth copy of that source with no
breakpoint, one ``.param`` and five ``.func`` lines included by the decks.
Its step is R(x) = 1/2 + a/(2T) (ln cosh((x + T/2)/a) - ln
cosh((x - T/2)/a)), the linear 0-to-1 ramp of T = ``edge`` = 20 ps convolved
with a logistic kernel that rounds its corners over about a. The pin is
V = VDD (1 - (R(s + P/8) - R(s - P/8))), with s the time from the pulse's
centre c = td + edge/2 + P/8 taken into one period, s = t - c - P
floor((t - c)/P + 1/2), so it keeps the pulse's 50% width of P/4 and its
centre. Each pin stays at VDD until a quarter period before its td, where the
pulse is still zero, as the pulse source does until td. A deck used it as
``BLO0 lo0 0 V=lo_pin(0.25*period)``. No bench takes it (below), so the file
is not kept.

The rounding a sets how far the edge departs from the linear ramp. In a
standalone deck the 20% to 80%, 10% to 90% and 5% to 95% times of the pin's
source were:

======== ============ ============ ============
a        20% to 80%   10% to 90%   5% to 95%
======== ============ ============ ============
linear   12.00 ps     16.00 ps     18.00 ps
1 ps     12.00 ps     16.02 ps     18.15 ps
2 ps     12.04 ps     16.29 ps     18.92 ps
2.5 ps   12.10 ps     16.56 ps     19.49 ps
3 ps     12.22 ps     16.92 ps     20.16 ps
======== ============ ============ ============

A 20 ns stretch of the receive deck at tt took 7577 time points with the
pulses and 5491, 5334, 5346 and 5343 with a of 1, 2, 2.5 and 3 ps, and 39.1
against 28.4 s of CPU with a = 2 ps, run side by side. A rounder corner saves
no more points, so the file uses a = 2 ps, whose 10% to 90% time is 0.29 ps
over the ramp's. A tanh edge of the same 20% to 80% time (tool notes) had
taken 4838 points.

Before the full runs, each figure got a tolerance:

- gain, I and Q gains within 0.05 dB, the bound that the receive fit's 170 ns
  window keeps;
- gate on-time within 1 ps, 3% of the ss_cold on-time, and still at least
  30 ps at ss_cold, the plan's budget;
- gate peak within 5 mV, 3% of the 0.17 V that the ss_cold peak holds over
  VCM + VT + 0.1 V;
- quadrature within 0.2 degree, about the 0.13 degree by which the 170 ns
  run already differs from a fit to 240 ns;
- supply and LO buffer power within 1% (0.2 mW of the 21 mW row), and the LO
  drive within 2%, because the charging loss in the 50 ohm depends on the
  edge itself;
- READY margin and settling time within 2 ns, 1.4% of the smallest margin
  (146 ns at ss_cold), and the final output DC within 0.2 mV, about the
  largest value that the pulse runs read, so that the datasheet's nominal
  figure keeps its size;
- I/Q gain error within 0.01 dB, phase error and skew within 0.05 degree,
  2.5% of the 0.4 dB and 2 degree rows;
- mixer factor and gate factors within 0.5% (0.04 dB of gain), shunt within
  2%, model and chain gain and the model's error within 0.05 dB, as the gain,
  and the model's IIP3 within 0.2 dB, a tenth of the 2 dB within which it
  must meet the transistor two-tone run.

A bench takes the smooth LO only where it meets every tolerance at every
corner.

Receive. The smooth receive deck reads, against the CI run of commit
23c3602 with pulses (pulse / smooth):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, dB
     - I, dB
     - Q, dB
     - Quadrature, deg
     - Gate on, ps
     - Gate peak, V
   * - tt
     - 25.920 / 25.901
     - 25.928 / 25.908
     - 25.920 / 25.901
     - 89.98 / 90.12
     - 50.34 / 49.94
     - 1.2936 / 1.2843
   * - ss_hot
     - 25.569 / 25.543
     - 25.569 / 25.543
     - 25.589 / 25.561
     - 89.98 / 89.96
     - 39.14 / 37.82
     - 1.1043 / 1.0810
   * - ss_cold
     - 24.319 / 24.214
     - 24.319 / 24.230
     - 24.328 / 24.214
     - 90.09 / 89.98
     - 30.52 / 28.12
     - 1.1127 / 1.0850
   * - ff_hot
     - 26.816 / 26.692
     - 26.845 / 26.749
     - 26.816 / 26.692
     - 90.09 / 90.44
     - 58.80 / 58.77
     - 1.3780 / 1.3716
   * - ff_cold
     - 24.937 / 24.887
     - 24.937 / 24.887
     - 24.966 / 24.919
     - 90.11 / 90.24
     - 54.18 / 53.92
     - 1.4021 / 1.3947

.. list-table::
   :header-rows: 1

   * - Corner
     - Power, mW
     - LO buffers, mW
     - LO drive, mW
   * - tt
     - 17.687 / 17.633
     - 6.299 / 6.246
     - 3.104 / 3.076
   * - ss_hot
     - 12.941 / 12.830
     - 4.728 / 4.616
     - 2.130 / 2.115
   * - ss_cold
     - 13.157 / 13.016
     - 4.682 / 4.541
     - 2.135 / 2.101
   * - ff_hot
     - 24.114 / 24.081
     - 7.766 / 7.732
     - 4.108 / 4.104
   * - ff_cold
     - 24.125 / 24.086
     - 7.684 / 7.645
     - 4.177 / 4.164

It misses at every corner: at ss_cold the gate is on for 28.12 ps, 2.40 ps
less and under the 30 ps budget, the gain is 0.105 dB lower, the gate peak
28 mV and the LO buffer power 3.0%; at ss_hot the gate loses 1.32 ps, its
peak 23 mV and the LO buffer power 2.4%; at ff_hot the gain is 0.124 dB
lower and the quadrature 0.35 degree off; at ff_cold the gain is 0.0501 dB
lower, just past its bound; at tt the gate peak is 9 mV lower. The receive
deck keeps its pulses, and so does the two-tone deck. The model's chain of
that commit, the same receiver under the same sources, read within 0.01 dB
of the smooth receive run with the smooth LO, and it has since been folded
into the receive bench. The smooth runs took 34% to 38% fewer time points at every
corner (37507 against 57136 at tt, 36856 against 57138 at ss_cold), and at
ss_cold 244 against 274 s of CPU, not side by side.

The step, not the edge, makes most of the difference. On 20 ns stretches of
the receive deck at ss_cold, with the gate read over the last 20 LO periods
as the bench reads it:

.. list-table::
   :header-rows: 1

   * - LO and integration
     - Time points
     - Gate on
     - Gate peak
   * - pulse, 5 ps limit (the bench)
     - 7158
     - 30.49 ps
     - 1.1127 V
   * - pulse, reltol 1e-4
     - 14046
     - 29.59 ps
     - 1.1053 V
   * - pulse, 1 ps limit
     - 22706
     - 29.52 ps
     - 1.1031 V
   * - pulse, 0.5 ps limit
     - 42448
     - 29.48 ps
     - 1.1029 V
   * - pulse, 0.25 ps limit
     - 82344
     - 29.47 ps
     - 1.1028 V
   * - smooth a = 2 ps, 5 ps limit
     - 5169
     - 28.16 ps
     - 1.0851 V
   * - smooth a = 2 ps, trtol 1
     - 12195
     - 28.34 ps
     - 1.0928 V
   * - smooth a = 2 ps, reltol 1e-4
     - 13898
     - 28.56 ps
     - 1.0926 V
   * - smooth a = 2 ps, 0.5 ps limit
     - 40034
     - 28.95 ps
     - 1.0950 V
   * - smooth a = 2 ps, 0.25 ps limit
     - 80030
     - 28.96 ps
     - 1.0952 V
   * - smooth a = 1 ps, 5 ps limit
     - 5320
     - 28.57 ps
     - 1.0925 V
   * - smooth a = 1 ps, 0.5 ps limit
     - 40034
     - 29.33 ps
     - 1.1006 V

Converged, the a = 2 ps edge takes 0.51 ps and 7.6 mV off the gate at
ss_cold, and a = 1 ps 0.15 ps and 2.3 mV (at tt, 0.07 ps with a = 2 ps).
At the bench's settings (5 ps limit, reltol 1e-3) the pulse run reads 1.0 ps
and 10 mV high, because each corner restarts the step small, and the smooth
run 0.8 ps and 10 mV low, because it crosses each edge in the few steps
that save the time points. Integrated to the same accuracy (reltol 1e-4),
the two took the same number of points (13898 and 14046), so the smooth
edge's saving is a looser integration of the LO edges, which the gate
figures at ss_cold cannot spare. A 2.5 ps limit on the smooth run took
more points (8033 at tt) than the pulses at 5 ps. The same table shows
that the pulse bench's own ss_cold on-time of 30.5 ps, DR37's figure, is
about 1 ps of integration error over a converged 29.5 ps, under the 30 ps
budget.

Model. The mixer block deck with the smooth LO moved the mixer factor by
-10% at ff_hot (its held-current factor from 0.468 to 0.427) and by +2.7% at
ss_cold, and the model's error against its chain from 0.024 to 0.361 dB at
ss_cold (pulse / smooth, CI run of 23c3602 against ``signoff sim ... model``
on the smooth block decks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mixer factor
     - Gate factor I
     - Shunt, ohm
     - Model gain, dB
     - Model error, dB
     - IIP3, dBm
   * - tt
     - 0.3905 / 0.3908
     - 0.4484 / 0.4486
     - 1097 / 1101
     - 25.907 / 25.879
     - 0.013 / 0.018
     - -2.18 / -2.14
   * - ss_hot
     - 0.3631 / 0.3665
     - 0.4504 / 0.4504
     - 1808 / 1841
     - 25.623 / 25.630
     - 0.054 / 0.085
     - -7.74 / -7.72
   * - ss_cold
     - 0.4032 / 0.4139
     - 0.4469 / 0.4455
     - 2122 / 2206
     - 24.342 / 24.574
     - 0.024 / 0.361
     - 0.81 / 0.67
   * - ff_hot
     - 0.4139 / 0.3721
     - 0.4444 / 0.4442
     - 848 / 850
     - 26.970 / 26.403
     - 0.154 / 0.289
     - -5.54 / -4.98
   * - ff_cold
     - 0.4152 / 0.4134
     - 0.4476 / 0.4476
     - 876 / 928
     - 25.038 / 24.706
     - 0.102 / 0.176
     - -0.19 / 0.27

The mixer block's four runs of 6 ns took 37 to 53 s of CPU each way, so it
saves nothing it could give, and it keeps its pulses.

I/Q. The iq deck's transient is 0.92 ns at a 2 ps step limit, and about half
of each sample is operating points. With the smooth LO in series with the
hold sources, its nominal runs (``--samples 0``, both LOs run by this note)
read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, dB
     - Phase error, deg
     - Skew, deg
   * - tt
     - 0.0065 / 0.0056
     - 0.057 / 0.068
     - -0.056 / -0.067
   * - ss_hot
     - 0.0145 / 0.0148
     - 0.111 / 0.114
     - -0.110 / -0.112
   * - ss_cold
     - 0.0139 / 0.0141
     - 0.071 / 0.072
     - -0.070 / -0.071
   * - ff_hot
     - 0.0027 / 0.0026
     - 0.031 / 0.035
     - -0.030 / -0.034
   * - ff_cold
     - 0.0035 / 0.0051
     - 0.037 / 0.020
     - -0.036 / -0.019

Over the 30 samples at ss_cold, the gain error moved by up to 0.015 dB
(sample 9, 0.207 to 0.217 dB, the worst of 30 with either LO), over the
0.01 dB tolerance, and the phase error and skew by up to 0.018 degree (the
worst phase error 1.032 to 1.014 degree, sample 26). A nominal run took 3.0
to 5.0 s of CPU with either LO. The iq deck keeps its pulses: the smooth LO
saves it nothing and moves the gain error of one sample past its tolerance.

Wake-up. The first smooth wakeup runs skipped the LO's first pulses. The
deck's step grows to 100 ps while the LO is still, and with no breakpoint
at lo_start the first three pulses at tt brought their pins only to 1.07,
0.53 and 0.81 V instead of 0.1 V. A PWL source on a node of its own, with
corners at lo_start and at the first pulse, gives ngspice breakpoints there,
and the runs then drove every pulse from the first. With it (pulse / smooth,
the deck of commit 1cd2368):

.. list-table::
   :header-rows: 1

   * - Corner
     - READY margin, ns
     - Settled, us
     - Output DC I, mV
     - Output DC Q, mV
   * - tt
     - 167.75 / 167.75
     - 0.3194 / 0.3194
     - 0.010 / 0.025
     - 0.196 / 0.170
   * - ss_hot
     - 153.86 / 153.76
     - 0.3333 / 0.3334
     - 0.074 / 0.106
     - 0.207 / 0.006
   * - ss_cold
     - 145.86 / 145.66
     - 0.3413 / 0.3415
     - 0.112 / 0.118
     - 0.063 / 0.013
   * - ff_hot
     - 186.84 / 186.84
     - 0.3003 / 0.3003
     - 0.093 / 0.073
     - 0.206 / 0.220
   * - ff_cold
     - 165.64 / 166.65
     - 0.3215 / 0.3205
     - 0.063 / 0.084
     - 0.163 / 0.155

Every figure is within its tolerance except the Q output DC at ss_hot, which
moved by 0.202 mV, from 0.207 to 0.006 mV, against the 0.2 mV allowed. With
reltol 1e-4 at ss_hot both LOs read it within 0.012 mV of each other (0.014
mV with pulses, 0.026 mV smooth) and every other figure alike, so the miss
is the pulse run's own integration error at reltol 1e-3, 0.19 mV. The
smooth runs took 46% fewer time points at tt (55742 against 103348) and 39%
at ff_hot (62407 against 102715), and side by side 372 against 514 s of CPU
at tt and 471 against 525 s at ff_hot. At the five corners they took 1890 s
against the 2826 s of the CI run's wakeup runs, 33% less, with the machine
as loaded.

The smooth runs also fail the shorter final-value window. Read with the 10
ns window of the note above, the smooth run at ss_cold gives output DC 0.16
mV (I) and 0.39 mV (Q) away from its own 105 ns window, and windows of 20 to
40 ns still miss 0.2 mV on I (0.22 to 0.26 mV), where the pulse runs keep
every window from 5 ns within 0.12 mV. The looser integration of the LO
edges leaves the smooth run's outputs wandering by a few tenths of a
millivolt. So the wakeup deck keeps its pulses, and its 10 ns window saves
about as much as the smooth LO would with its 105 ns. The output DC that
the wakeup bench prints is itself only good to about 0.2 mV, the pulse
run's integration error at ss_hot above, which the datasheet says.

Two tones. The two-tone deck (about an hour of CPU a run) was not run whole.
A copy cut to 150 ns at tt with -34 dBm a tone took 33096 time points and
157 s of CPU with the smooth LO against 50416 and 209 s with the pulses, run
side by side. Its outputs' LO-period means from 60 to 150 ns differed by
1.7 mV (I) and 2.1 mV (Q) rms on tones of about 180 and 150 mV, about
0.1 dB, as in the receive runs. A fit of the tones over 90 ns is
ill-conditioned (tool notes), so no IIP3 was compared. It keeps its pulses
with the receive deck.

In all, the smooth LO cut the time points by a third or more where it ran
(receive and chain 34% to 38%, wakeup 39% to 46%, two tones 34%), and the
CPU by 10% to 33%, while the mixer block and iq saved nothing. Only the
wakeup runs keep their figures, within what the bench resolves. The gate
figures at ss_cold need a converged step more than a cheaper one.

The pulse figures are those of the clean CI run of commit 23c3602 on this
machine (23.8 minutes, 8489 s of CPU), whose run folder holds every bench's
deck and log. ``signoff sim`` of the unchanged receive deck at ss_cold on the
same commit read the same figures to the last printed digit (24.3186 dB,
30.5212 ps, 1.112673 V, 13.157304 mW), and so did the unchanged wakeup deck
at tt and ff_hot, with the LO pins saved beside its outputs. CPU times were
read from /proc while the runs ran, on the same 8-core machine with 5 to 12
ngspice runs on it at once, so those not taken side by side compare only
within about a fifth (CPU time grows with the machine's load). Runs:
``signoff sim`` on commit 23c3602 with the smooth source file, of copies of
the receive, wakeup, iq and two-tone decks and the model's mixer and chain
decks with the smooth LO (receive, wakeup and model at the five corners, iq
at the five corners with ``--samples 0`` and at ss_cold with its 30
samples), the unchanged iq deck at the five corners with ``--samples 0``,
the unchanged receive deck at ss_cold and wakeup deck at tt and ff_hot,
the wakeup deck at ss_hot with reltol 1e-4 with each LO,
20 ns copies of the receive deck at tt and ss_cold with each a, step limit
and tolerance above, and 150 ns copies of the two-tone deck at tt, none of
the copies kept.

Clock left running in power-down
--------------------------------

The datasheet lets CLK run while EN is low, but the powerdown bench stopped
the clock before it read the current. EN held every flip-flop in reset, while
each clock edge still switched the three clock buffers and every flip-flop's
clock inverters. With a third state in the bench, CLK running at 50 MHz and
every LO pin low, the old sequencer read 22.82 uA at ff_hot against the
10 uA row, and 4.53 uA with the clock stopped.

The sequencer now gates its clock at the root of the tree with the kit's
integrated clock gate (sg13g2_lgcp_1), whose latch takes EN, and the flow
builds the clock tree behind it. Icarus and the d_cosim runs take the cell's
function, a latch that is open while CLK is low and an AND. The bench then
reads 5.43 uA with the clock running, 4.56 uA with the pins low and
4.17 uA with them high. About 0.9 uA of the running clock's share remains,
drawn by the gate's own clock inverters, which still follow CLK.

The running clock is read with the pins low only. In the CI run of commit
cf7e60f it added 0.87 uA to VDD and nothing to VDDLO, while the pins high
drew 0.41 uA less from VDDLO and 0.01 uA more from VDD than the pins low.
By that sum the running clock with the pins high would read about 5.03 uA,
under the 5.43 uA of the state that the bench runs. This sum was not
simulated.

At the bench's 20 ns step limit the charge of each clock period depends on
where the steps fall. A copy that integrated each supply current in the
circuit read 23.10 and 21.84 uA from VDD in alternate runs of about nine
periods on the old sequencer, and a window placed across such a change
voided the run on the 1% check between its halves. With the gate the
running clock's share is small, and the same relative error would move the
reading by about 0.05 uA. The halves of its clock window agree within 0.5%.

The bench's wake-up now ends at 0.9 us, about 200 ns after READY, instead of
1.5 us. The 30 clock periods it dropped read no figure, and the run at
ff_hot took 3.5 minutes instead of 4.7, alone on this machine, which pays
for the clock window. Every figure moved by less than 0.1%. Runs:
``signoff sim signoff/subvane.toml powerdown --corner ff_hot`` on commit
1e0b464, and on commit a8db037 with the powerdown deck of 1e0b464, and the
copy on a8db037, not kept.
