Subvane datasheet
=================

Subvane is a 5.25 GHz direct-conversion receiver front end in IHP SG13G2,
from the antenna pin to I/Q baseband, built with sg13_lv MOS only. An
inductively degenerated cascode LNA turns the antenna voltage into an RF
current, which a cap_cmim coupling capacitor passes to a four-phase 25%
passive NMOS mixer. Each channel's mixer outputs drive the virtual ground of
a two-stage Miller TIA, whose rsil and cap_cmim feedback converts the
baseband current to a voltage and sets the single baseband pole near 10 MHz.
A beta-multiplier bias feeds the LNA and both TIAs, an rhigh divider and
clamp hold the outputs in power-down, a precharge divider pulls them to VCM
as the receiver wakes, and a SystemVerilog sequencer releases the blocks in
turn after EN and then raises READY. The LNA's input device and cascode are
the kit's RF MOS (rfmode=1).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Type
     - Function
   * - RF_IN
     - input
     - RF input from a 50 ohm source. The pad and its wiring are estimated at
       80 fF. ESD protection belongs to the pad ring.
   * - LOB_0, LOB_90, LOB_180, LOB_270
     - input
     - Four-phase LO, active-low 25% pulses at 5.25 GHz. LOB_90 is centred a
       quarter period after LOB_0, so the Q output leads the I output for an
       RF tone above the LO. Each pin drives one inverter, which drives one
       mixer switch. While the LO is stopped with EN high, hold every pin
       high.
   * - CLK
     - input
     - Sequencer clock, 50 MHz. It can run or be stopped in power-down.
   * - EN
     - input
     - High wakes the receiver. Low resets the sequencer at once and powers
       the receiver down.
   * - READY
     - output
     - Asserted a fixed number of clock periods after EN, late enough that
       the outputs have settled (row ready_after_settle).
   * - OUT_IP, OUT_IN
     - output
     - I baseband output, differential.
   * - OUT_QP, OUT_QN
     - output
     - Q baseband output, differential.
   * - VDD
     - supply
     - Supply of the LNA, TIAs, bias, clamp and sequencer.
   * - VDDLO
     - supply
     - Supply of the four LO buffers, at the same voltage as VDD. It is a pin
       of its own so that the LO power can be read apart.
   * - VSS
     - ground
     - Ground and substrate.

Operating conditions
--------------------

The receiver is specified from 1.08 to 1.32 V on VDD and VDDLO and from
-40 to 105 C. We simulate it at five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - Supply
     - Temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - ss_hot
     - slow
     - worst case
     - 1.08 V
     - 105 C
   * - ss_cold
     - slow
     - worst case
     - 1.08 V
     - -40 C
   * - ff_hot
     - fast
     - best case
     - 1.32 V
     - 105 C
   * - ff_cold
     - fast
     - best case
     - 1.32 V
     - -40 C

The testbenches drive and load the IP as follows:

- Each LO pin is driven from 0 to VDD through 50 ohm, with 20 ps edges and
  25% duty at 5.25 GHz.
- CLK and EN are driven from 0 to VDD through 50 ohm, the clock with 200 ps
  edges.
- RF_IN sees a 50 ohm source. The receive testbench applies a tone 4 MHz
  above the LO at -40 dBm available power.
- Each output pair is loaded by 10 kohm across it and 2 pF from each side to
  VSS. READY is loaded by 10 fF.

Wake-up and power-down
----------------------

While EN is low, BIAS_EN and LNA_EN are low and CLAMP is high. The bias,
the LNA, the TIAs, the precharge divider and the LO buffers are off, the LO
buffers' supply header is open and pull-downs hold every switch gate low.
Each output pair is shorted and held at VCM (VDD/4) by an rhigh divider. The
LO must be static, with its pins at either level. The clock can run or be
stopped, because EN low also closes the sequencer's clock gate (the kit's
integrated clock gate, sg13g2_lgcp_1, at the root of its clock tree), so no
clock edge reaches its clock buffers or flip-flops. EN must be held low until
VDD has reached 1.08 V, so that the sequencer starts from its reset state.

When EN rises, the sequencer synchronises it in two flip-flops and counts
clock periods. BIAS_EN starts the bias and a precharge divider of about
5.3 kohm, whose tap (about 1 kohm) pulls the clamped outputs to VCM. The
precharge stays on while the receiver runs, where it draws about 0.23 mA
at tt.
The times below are those of the wakeup testbench. They depend on the phase
of EN against the clock and can differ by up to one period (20 ns).

.. list-table::
   :header-rows: 1

   * - Count
     - Event
     - After EN
   * - 0
     - BIAS_EN rises, the bias and the precharge start
     - 47 ns
   * - 8
     - LNA_EN rises, the LNA and the LO buffers start
     - 207 ns
   * - 10
     - CLAMP falls, the outputs are released and the TIAs start
     - 247 ns
   * - 22
     - READY rises and the count stops
     - 487 ns

The LO must run at every pin before CLAMP falls at count 10. Starting the
LO kicks each output pair through the mixer and the TIA. In a 240 ns copy
of the receive testbench at the five corners (the cells of commit a6391a3)
the differential kick is still up to 33 mV 20 ns after the LO starts
(ss_hot), and it decays with a time constant of 12 ns (ff_cold) to
29 ns (ss_hot). The wake-up times and READY's margin were taken with the LO
started 10 ns before CLAMP falls, so an LO started later can leave the
outputs unsettled when READY rises.

The LNA's gate bias settles through its 21 kohm isolation resistor and the
mirror diode (about 22 kohm in all) into about 2.9 pF, the DC block, CEX and
the input device, so its time constant is near 64 ns. The gate is held at
VSS until LNA_EN rises at count 8, and READY rises 14 periods (280 ns) later,
so the gate is then within about exp(-280/64), 1.3% of its final value,
about 8 mV at tt. This is a hand estimate. No row reads the gain in the
first periods after READY.

EN falling resets the sequencer without waiting for a clock edge, so the
receiver returns to power-down at once.

The wakeup testbench starts from its operating point, where the
co-simulated sequencer's outputs are all low, so the clamp is open and the
outputs sit where leakage puts them (up to about 1.03 V at ss_hot). A
receiver that has been in power-down for a long time starts from VCM, and
one woken soon after power-up starts like the testbench. READY rises at
least 145.9 ns after the latest settling of the testbench at every corner
(ss_cold in the CI run of commit cf7e60f), against the 150 ns that the design aims for.

How the figures were taken
--------------------------

The analog figures come from ngspice with the PDK's models, run by the
sign-off command at each corner. The source column of the results table says
what was simulated:

- rx_core (the mixer switches, both TIA input pairs and their feedback) is
  simulated as extracted from its layout in every testbench that holds it.
  The other analog blocks are schematics with estimated wire loads.
- The wakeup testbench co-simulates the sequencer through d_cosim. The
  co-simulated sequencer is reset only by a falling EN, so a simulation must
  start with EN high and drop it before the first wake-up. With EN low from
  the start, LNA_EN, CLAMP and READY never change. The
  powerdown testbench simulates the sequencer as the PDK's standard cells,
  from the netlist of its OpenROAD flow, so that their leakage counts.
- The LO pin load comes from a testbench of the LO buffer alone, on the
  schematic.
- Mismatch rows take 30 fixed-seed samples at each corner.
- The IIP3 and the model's agreement with the transistors come from the
  real-number SystemVerilog model. The receive testbench runs the whole
  receiver on transistors once at each corner and then the model's block
  runs, so the model is compared with the very run that gives the gain
  row. A two-tone run on transistors at tt and
  ss_hot (``make two-tone``, not part of the sign-off run) reads -7.71 and
  -11.88 dBm at -34 dBm a tone, 4 to 5.5 dB under the model, for reasons
  given in the design notes.
- The sequencer rows come from its Icarus testbenches and from the OpenROAD
  flow, at one corner.
- The noise figure is a .noise estimate of the LNA loaded by the mixer and
  the TIA with one LO phase held on, because ngspice has no periodic noise
  analysis. The LNA's devices are the kit's RF MOS. The receiver's noise at
  baseband is not simulated yet, and the design notes give a hand estimate
  (about 6.9 dB at tt, single sideband).
- The LO drive power is what the receive testbench's four LO sources spend
  behind their 50 ohm (3.10 mW at tt). A CMOS driver from a supply would
  spend 4 C VDD^2 f into the four pins, about 5.6 mW at tt with 184 fF each,
  a hand estimate.
- The offset rows are taken with the LO stopped and every LO pin held
  high, so every switch is open. With the LO pins held low while EN is
  high, every switch is on and ties the four TIA inputs together through
  the RF node, and the offset fails the row.
- The power-down current is the worst of three states: every LO pin high
  and every LO pin low with the clock stopped, and every LO pin low with the
  clock running at 50 MHz. A VCM more than 20 mV from VDD/4 voids the run.

Note that the row titles are the about lines of the sign-off configuration,
which keep the specification's wording. The S11 row is worded for the
schematic, but its testbench simulates the extracted core behind the LNA like
every other testbench that holds it.

The results below were read from the run folder of one ``.ci/run`` in a
fresh clone of commit cf7e60f, which ran every configuration whole and
ended SIGNOFF PASS for both.

.. include:: results.rst

Layout
------

The drawn core (rx_core) is 387 um by 467 um. The mixer switch row and the
common-centroid TIA input pairs sit at the top, above the rsil feedback strip.
The cap_cmim array of the feedback and baseband capacitors fills the rest.
Its columns are placed so that every capacitor shares the array's centre.
The picture is rendered from ``build/gds/rx_core.gds`` by KLayout with the
PDK's layer properties (``make datasheet``).

.. figure:: images/rx_core_layout.png

   rx_core as drawn.
