Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation, and fixed. A second review of the plan and the specification
added the cases marked R2. Each row names the run that covers it. Runs that
do not exist yet are on ``signoff/pending``.

Rows DR15 onwards come from a third round, which read the built design, the
CI run of commit 23d3684 and the plan for the divider, the trim and the
faster wake-up. Their fixes are built, except DR20, which waits for the
offset trim.

Rows DR27 onwards come from a fourth round, which read the design as built
on the RF-model LNA and the precharged wake-up, with the CI run of commit
1d7e2a5.

Rows DR32 onwards come from a fifth round, which read the gain plan for
linearity as built and checked it with runs at the crossed corners, with
smooth LO edges and with two tones at lower levels. DR33, DR34, DR36 and
DR37 are repaired in the next cycle and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A tapered buffer chain peaks at 0.73 to 0.85 V within a 47.6 ps
       pulse at ss_cold, where the switch needs about 0.9 V to conduct.
     - high
     - One inverting stage per phase driven straight from an active-low LO
       pin. The enable acts through a PMOS header and a gate pull-down,
       outside the pulse path.
     - ``gate_peak_v`` and ``gate_on_ps`` from the receive bench at every
       corner, and the gain and function_corners rows.
   * - DR2
     - A chain sized for those edges switches about 415 fF per phase and
       takes the receiver to 23.2 mW at tt, over the 21 mW row.
     - high
     - The single stage of DR1. VDDLO is its own pin so that the LO power
       is read apart.
     - The power row at tt, and ``lo_mw`` from the receive bench.
   * - DR3
     - The Icarus shim writes the inputs before any always block waits, so
       EN low from t = 0 never resets the sequencer and READY never rises.
     - high
     - The wakeup and powerdown decks start EN high and pull it low at
       20 ns. Both read CLAMP and BIAS_EN in the reset state, and a wrong
       level voids the run.
     - wakeup and powerdown benches (their post checks the levels).
   * - DR4
     - A TIA biased while the clamp holds its outputs pushes its imbalance
       into the 264 kohm VCM node, cuts off its PMOS pair and latches.
     - high
     - Each TIA is enabled by BIAS_EN and not CLAMP, through one
       sg13g2_nor2b_1 in subvane_rx, so it starts from VCM on release.
     - wakeup bench at every corner, and the rail-start case of the startup
       bench (``tia_cm_start_ns``).
   * - DR5
     - At the plan's rate a 3 us wake-up run takes 45 minutes, and the
       whole CI run 440 CPU minutes.
     - high
     - Compressed sequence with a 40 ns reset pulse, READY at count 40, the
       LO from 25 ns before CLAMP falls and the run ending with the final
       value window after READY. Each bench's run time is recorded.
     - Run times in the README. ``make wakeup-long`` for the 5 us record.
   * - DR6
     - A Cf ten times too small raises the gain and improves the margins,
       so no passing item fails and the planted fault is not caught.
     - high
     - The model-moving fault is one first-stage load of tia_amp at twice
       its partner's width, caught by offset_i.
     - The fault entries tia_load_offset (offset_i) and tia_load_model
       (model_offset), both caught in the CI run of commit 23d3684.
   * - DR7
     - With the LO running the switches put a 1 to 2 kohm shunt across each
       TIA input, which triples the TIA's offset and noise gain.
     - medium
     - Counted in the budgets. The LO-running output DC is printed beside
       the offset row.
     - Not covered yet. The wakeup bench has no mismatch, so its
       ``vout_dc_i_mv`` and ``vout_dc_q_mv`` give only the nominal output
       DC with the LO running, not the offset. The offset with the LO
       running is for the trim's make target, which is not built yet
       (DR20).
   * - DR8
     - 880 kohm drawn for the divider falls to 550 kohm at ff_hot, and the
       sequencer's cells are in no transistor bench.
     - medium
     - The divider is 1.41 Mohm nominal. The sequencer's cells join the
       powerdown bench once the flow exists.
     - powerdown row at ff_hot. The cells are pending.
   * - DR9
     - The rx_core and tia_amp port lists could not be wired together.
     - medium
     - rx_core brings out both tails, the four pair drains and the four
       outputs, and tia_amp takes TAIL, DP, DN, OUTP and OUTN.
     - Operating point of every bench at tt.
   * - R2-1
     - READY at a fixed count can rise while the outputs are still more than
       5 mV from final, and the wake-up figure (the later of the two) still
       passes.
     - high
     - READY at a count that leaves 150 ns over the latest settling (count
       40, 0.85 us after EN). The project row ready_after_settle fails any
       run whose outputs settle after READY.
     - ``ready_margin_ns`` from the wakeup bench at every corner.
   * - R2-2
     - A CMFB on the first-stage loads cannot pull outputs that start at
       VDD back down, and no row holds the rail-start time.
     - high
     - The CMFB drives the second-stage PMOS loads, and small bleed currents
       keep the second stage on while the pair is cut off.
     - The rail-start case of the startup bench at every corner, held by
       the project row tia_cm_start.
   * - R2-3
     - A model gain 3 dB low reads -3 dB against a 1 dB maximum and passes.
     - high
     - ``model.gain_error_db`` is the absolute difference, tested with the
       model above and below the transistors.
     - The model bench's gain_error_db, with the model-above and
       model-below cases in tests/model.test, and model_agreement at every
       corner in the CI run of commit 23d3684.
   * - DR10
     - A probe at the TIA outputs leaves the common-mode loop inside tia_amp
       closed, so the common-mode margin has no crossing.
     - high
     - tia_amp brings out CMO and CMG, subvane_rx joins them, and the
       tia_loop bench opens the loop between them.
     - tia_loop bench, tia_cm_stability at every corner.
   * - DR11
     - Magic's cap_cmim generator clamps at 30 um, and one 81.5 um Cf breaks
       the kit's area limit for one MIM device.
     - high
     - 28.81 um units, eight per Cf and four per Cb, in a common-centroid
       array. The schematic carries the same units.
     - drc and lvs of rx_core, and the gain and I/Q rows on the extracted
       core.
   * - DR12
     - The run-cost budget took the receive rate for the wakeup deck and did
       not close.
     - high
     - Budget rebuilt from measured rates, limits of 190 CPU minutes, 30
       minutes on 8 cores and 20 minutes a run.
     - Run times in the README, with the misses on this machine listed in
       ``signoff/pending``.
   * - DR13
     - A bias stuck at zero reads as settled at once, and a latched TIA
       gives no figure that any row reads.
     - medium
     - Final bias currents within 20% of the EN-edge case, the ramp case
       timed from 1.08 V, final common mode within 20 mV of VCM, and a
       project row on tia_cm_start_ns.
     - startup bench, bias_startup and tia_cm_start at every corner.
   * - DR14
     - The first-stage load fault moved no checked figure of the model.
     - medium
     - A model_offset bench and a second fault entry on its row.
     - model_offset at every corner and the fault tia_load_model, in the CI
       run of commit 23d3684.
   * - DR15
     - M1 and M2 of the LNA use the kit's default MOS model (rfmode=0),
       which has no gate resistance, bulk network or non-quasi-static
       charge, so the signed-off noise figure is optimistic. With rfmode=1
       on both, short .noise runs on the built LNA read over the 4 dB row
       at ss_hot.
     - high
     - The LNA moves to the RF model and is redesigned for 4 dB at every
       corner within the 21 mW row, with the finger count and width as the
       first levers.
     - noise_figure and s11 at every corner, with rfmode=1 on M1 and M2,
       in the CI run of commit dbb40e8 (2.95 dB and -14.7 dB worst).
   * - DR16
     - measure::iq_error took ``|b + s|`` for baseband phase error b and LO
       skew s. That is the sideband above the LO only. Below it a late Q
       pulse retards Q, and that sideband reads ``|b - s|``.
     - high
     - ``phase_error_deg`` is ``|b| + |s|``, the worse of the two sidebands.
     - iq_phase in the CI run of commit dbb40e8, and the sideband tests in
       tests/measure.test, with b and s in all four sign pairs and either
       one the larger.
   * - DR17
     - The powerdown bench held every LOB pin high. A stopped LO can rest
       with a pin low, and then that buffer's pull-up joins the header's
       drain to the grounded switch gate, so the header holds the whole
       supply. A copy of the bench with every pin low reads over the 10 uA
       row at ff_hot.
     - high
     - The bench runs both static LO states and takes the worse. The LO
       buffer's power-down is redesigned so that a low pin adds little.
     - The powerdown row with both LOB states, in the CI run of commit
       dbb40e8 (4.55 uA with the pins low).
   * - DR18
     - At the operating point the sequencer's outputs are low, so the clamp
       is open and the outputs start where leakage puts them, far above VCM
       at ss_hot. The 1.41 Mohm divider can't move them within the reset
       pulse, so the TIAs slew from there, READY needs count 40 and the
       wakeup runs are the costliest in CI.
     - medium
     - A precharge divider switched by BIAS_EN, CLAMP at count 10 and READY
       at count 22, from the same deepest start. The model's wake-up block
       run starts from that state too.
     - wakeup and ready_after_settle at every corner in the CI run of
       commit dbb40e8, and the model's wake-up block run.
   * - DR19
     - The model's IIP3 takes the TIA's cubic coefficient from a block run
       with every switch off. With the LO running the mixer's shunt cuts
       the TIA's loop gain by about three (DR7), and the IIP3 falls by
       about 5 dB by hand estimate.
     - medium
     - The TIA block run puts an rppd shunt across its inputs, equal to the
       shunt that the mixer block run measures at the corner.
     - The iip3 stretch row in the CI run of commit dbb40e8, with the TIA
       coefficient taken with the rppd shunt (missed at ss_hot, on
       ``signoff/pending``).
   * - DR20
     - DR7 was said to be covered by the wakeup bench's output DC, but that
       bench has no mismatch, so it shows no offset with the LO running.
     - medium
     - The trim DAC acts at the TIA's first stage, where one code serves
       both LO states. A make target runs the trim with the LO running at
       tt over ten samples and commits its record. DR7's row is corrected.
     - Not covered yet. The trim's make target with the LO running is not
       built yet.
   * - DR21
     - The receive bench's four 50 ohm LO sources deliver about 5.6 mW at
       tt into the LO pins (4 C VDD^2 f with 184 fF a pin, by hand), which
       neither VDD nor VDDLO carries, so the supply power leaves out what an
       on-chip LO source must spend.
     - low
     - The receive bench prints ``lo_drive_mw``, and the datasheet lists it
       beside the supply power.
     - The datasheet's power table at tt (receive.lo_drive_mw) from the CI
       run of commit dbb40e8. The generator fails without the figure.
   * - DR22
     - A precharge divider switched only at its foot still joins VDD to VCM
       through its upper segments in power-down. VCM rises towards the
       supply, the clamp switches stop conducting, the outputs are no
       longer held and the power-down current rises.
     - high
     - The precharge divider has its own tap, joined to VCM by a pass
       switch, and a header and a foot, all driven by BIAS_EN. The
       powerdown bench prints VCM, and a VCM more than 20 mV from VDD/4
       voids the run.
     - The powerdown row and its VCM check, in the CI run of commit dbb40e8
       (VCM 0.319 V at ff_hot).
   * - DR25
     - The first plan charged Cb only through Cf. Cb charges through Rf,
       so the outputs reach VCM after count 8, and READY at count 20 leaves
       less than 150 ns after settling at ss_hot.
     - medium
     - rppd segments, LNA_EN at count 8, CLAMP at count 10, READY_COUNT
       from the measured settling plus 150 ns (22), and a target of
       0.6 us with 0.5 us as the goal.
     - wakeup and ready_after_settle at every corner in the CI run of
       commit dbb40e8.
   * - DR26
     - The rebuilt run-cost budget did not add up. At the wakeup deck's
       measured cost per nanosecond of running LO, the wakeup alone fills
       most of it, and a receive_div run through the sequencer, a
       successive-approximation trim, the LO leakage over 30 samples and a
       TIA coefficient with the LO running take the whole past the
       60-minute bound on 8 cores.
     - medium
     - receive_div drives subvane_rx with static enables, the trim takes
       four operating points, the TIA coefficient comes from a short run
       with an equivalent shunt, the LO leakage is a make target, and the
       budget is rebuilt item by item. The wakeup deck's extra cost was
       traced to ngspice's tighter truncation tolerance (xtrtol) with
       event-driven instances, and the deck now sets it to the common
       trtol.
     - The run times in the README from the CI run, and the run-cost row
       on ``signoff/pending`` while the run misses its budget.
   * - DR27
     - A runt low pulse on EN clears the synchroniser but not every bit of
       the saturated count, so BIAS_EN, LNA_EN, CLAMP low and READY all
       assert on one edge when EN returns, about 300 ns before the outputs
       settle.
     - medium
     - The count clears on every clock edge while the synchronised EN is
       low.
     - The partial-reset case of the sequencer testbench (row
       sequencer_bench), which fails on the old RTL, in the CI run of
       commit 261bba0.
   * - DR28
     - A design note gives 30.11 ps of switch-gate on-time at ss_cold on the
       extracted core, where the receive bench prints 26.44 ps.
     - low
     - The note is corrected from the final run and says what the two runs
       differ in.
     - ``gate_on_ps`` of the receive bench at ss_cold in the CI run of
       commit 261bba0, and the design note on the gate on-time.
   * - DR29
     - As EN falls, the first-stage hold devices pull DP and DN to VSS and
       couple through the Miller capacitors into the clamped outputs, so
       VCM dips by about 70 mV and recovers over about 6 us.
     - low
     - Accepted, with its cause and reason in the design notes. Nothing
       draws current or carries information through VCM in power-down,
       and the precharge restores it long before CLAMP falls.
     - The powerdown bench's VCM check at ff_hot in the CI run of commit
       261bba0.
   * - DR30
     - The LO buffer's reservoir, the LNA's DC block and coupling
       capacitor and the TIA's Miller capacitors are larger than the 30 um
       unit that Magic's generator draws.
     - low
     - Each becomes units of at most 30 um square before its block is
       drawn.
     - Not built yet. None of these blocks is drawn, and the item stands
       with the drawn blocks on ``signoff/pending``.
   * - DR31
     - The gain is 7.2 dB over its row while the IIP3 misses its stretch
       row at ss_hot, by the model and on transistors, and the model reads
       about 3 dB optimistic at tt.
     - medium
     - Rf 0.9 kohm with Cf of 14 units, and the TIA's second stage at half
       the current density for headroom at ss_hot. A make target runs two
       tones on transistors at tt and ss_hot.
     - The gain, iip3 and noise_figure rows at every corner in the CI run
       of commit 261bba0, and ``runs/two_tone.txt`` with its design note.
   * - DR32
     - At slow MOS with bcs passives, 1.08 V and -40 C, the gain-worst
       crossing, the receive bench gave no figure. Its fit stopped
       because the decay's best time constant lay at the edge of its
       range, on a Q channel whose start transient is small and not one
       exponential. The crossed record did not run the receive bench.
     - medium
     - The fit searches the decay from 2 ns to 5 us and fails only where
       its candidate time constants move the tone by more than 0.05 dB.
       ``make crossed`` runs the receive bench at every crossing and
       records its gain and quadrature, which must stay at least 23 dB.
     - ``runs/crossed.txt`` at commit 23a5cb8 (23.55 dB at the gain-worst crossing, 26.80 dB at the best), the fit's tests in
       ``tests/measure.test``, and the gain row at every corner in the CI
       run of commit 2d4a4e0.
   * - DR35
     - The CI run of commit 23c3602 needs at least 123 minutes on 2 cores
       of the slower machine kind, over CI's 120, before the divider
       variant and the trim add about a quarter.
     - medium
     - One transistor run a corner for the receive rows and the model, a
       10 ns final window for the wakeup run, and operating points without
       dynamic gmin stepping. Smooth LO edges were tried and not taken,
       because they moved the ss_cold gate on-time and the gain. The run
       took 0.556 and 0.599 of the CPU time of two runs of 23c3602 on the
       same machine.
     - The CI runs of commits 23c3602 and 2d4a4e0 in fresh clones on one
       machine, with their ratio in the README.
   * - DR38
     - CLK running with EN low still switched the sequencer's clock tree
       and flip-flops, 22.82 uA at ff_hot.
     - high
     - EN gates the clock at the tree's root through sg13g2_lgcp_1.
     - The powerdown and powerdown_clock rows in the CI run of commit
       cf7e60f.
   * - DR39
     - The datasheet did not say that the co-simulated sequencer resets only
       on a falling EN.
     - low
     - The datasheet says to start with EN high and drop it.
     - None; a document change.
