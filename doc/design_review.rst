Design review of the plan
=========================

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, worked concrete cases through it by hand and with
the loop equations, and reported faults that they could show with a failing
case. A second round of cases arrived after the first blocks were designed.
Every fault below was fixed in the plan or in the circuits, and no limit was
eased. The last column says which bench or test covers the case and whether it
exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator strobed at the early phi2 edge lets D flip while the
       phi2 reference switches are still closed. At +0.5 FS the integrator
       then sees a comparator-delay-dependent charge (SNDR 82 to 29 dB, mean
       error 2.3% in the loop equations), and D and DB can enable both
       references at once.
     - serious
     - The comparator strobes when the late phi2 falls, D changes only while
       both phases are low, and each reference switch is enabled only while
       its own phase is high (gating in kit cells inside ``sunwake_dac``).
     - ``system`` prints ``dac_open_margin_ns`` and ``dac_close_margin_ns``
       at every corner. A planted fault that strobes on phi2e is not
       built. The circuit fault planted beside the model's is the dead CMFB
       of R4, listed in ``signoff/pending``.
   * - 2
     - The DAC step at the start of phi2 pulls the summing nodes below
       ground (x to -0.41 V, y to -0.31 V with a 0.2 V plan), so the off
       switches on x and y conduct at ff_hot.
     - serious
     - x sits at VX = 0.4 V in phi1 and the OTA input common mode at
       VY = 0.2 V.
     - ``transfer`` prints ``x_min_v`` and ``y_min_v`` for DAC steps of
       0.25, 0.75 and 1.0 V of both signs at every corner.
   * - 3
     - PD was only synchronised and also gated the sequencer clock, so a
       rising PD closed the clock before the synchroniser saw it and the
       macro stayed on (about 150 uA). With PD high from time zero every
       flop stayed unknown.
     - serious
     - PD resets every flop of ``sunwake_seq`` asynchronously, only its
       release passes the two-flop synchroniser, and the kit clock gate in
       ``sunwake_top`` takes the raw inverted PD.
     - ``sleep`` enters PD from conversion. ``seq_reset`` and ``seq_bench``
       are listed in ``signoff/pending`` until they are built.
   * - 4
     - The first DAC state after reset was left to the comparator's offset,
       so a first state of +1 against the model's -1 moves the 256-bit mean
       by 1.56%, over the 1.5% agreement row.
     - serious
     - RST clears the comparator's SR latch and the DOUT register, so the
       first state is D = 0 (y = -1). The model will start from
       u1 = u2 = 0 and y = -1 and count the same 256 bits.
     - ``system`` at every corner. The agreement row waits for the model and
       is listed in ``signoff/pending``.
   * - 5
     - The charge-transfer budget left out C_H/C_B and the OTA input
       capacitance, and the OTA gain was budgeted at tt only. The error
       reaches 0.15% at 33 dB, and 0.15% of a step is 0.2 mV, below the
       default ngspice tolerance.
     - serious
     - A0 of at least 35 dB at every corner at both ends of the swing, and
       ``transfer`` runs with reltol 1e-5 or lower from both ends of the
       swing.
     - ``transfer`` at every corner (on the schematic until the first
       integrator is drawn).
   * - 6
     - The whole-circuit run and CI were about twice the planned time.
     - serious
     - A 20-cycle slice is timed and the bench time limit set to twice the
       whole run. Circuit faults are aimed at the short benches, and
       ``system`` saves only the nodes it measures.
     - The timed slices and whole runs are recorded in the README.
   * - 7
     - phi2 settling left out slewing. At ss_cold moving 2 pF by 1 V with
       60 uA left under 4 time constants.
     - minor
     - C_in of 1.5 pF and 80 uA in OTA1, with phi2 budgeted as slewing plus
       4.7 time constants within 150 ns.
     - ``transfer`` at ss_cold with a 1 V step.
   * - 8
     - C_H does not equalise the loads of the two phases (about 8 ns against
       15 ns).
     - minor
     - The claim of equal loads is dropped. C_H stays near 1 pF and the
       integration phase is budgeted on its own.
     - ``transfer`` at ss_cold settles in both phases.
   * - 9
     - A plain SC CMFB takes 16 to 18 cycles from a zero state against the
       8-cycle row.
     - minor
     - The CMFB capacitors are precharged to their nominal bias while RST is
       high.
     - ``cmfb`` from a zero state at every corner, both OTAs.
   * - 10
     - The transfer-error row is judged on the schematic in a configuration
       of kind models, so wiring capacitance at the OTA input and a layout
       with DRC or LVS errors would pass unseen.
     - serious
     - The first integrator will get its own configuration of kind analog
       with the transfer row on the extracted netlist, DRC and LVS. Until
       it is drawn the row is met only on the schematic, and the layout is
       listed in ``signoff/pending``.
     - Not built yet (``signoff/pending``).
   * - 11
     - With 0.1 pF into 2.7 pF, c2 = 1/27 needs a plate step of 0.5 V per
       side, which the references cannot give. Switching each plate between
       the two references doubles c2, and parking both plates at VREFN
       costs a 0.5 V common-mode step at the OTA2 input.
     - serious
     - Each C_FB2 plate switches between VREFP and VREFN (1 V per side, no
       common-mode step), and C_FB2 is 0.05 pF, so c2 = 2 x 0.05 / 2.7.
     - ``int2`` steps the second integrator on transistors with D = 1 and
       prints ``c2_error_pct`` and ``a2_error_pct`` against 1/27 and 5/27
       (-2.1% and -2.5% at tt, from the finite gain of the second OTA).
       ``system`` runs the whole loop.

Review of the first transistor landing
--------------------------------------

A second review reran the block benches on the macro's own bias and read the
whole-macro waveforms at tt and ss_cold. Its findings are R1 to R13. The fixes
for R1, R2 and R7 to R11 were worked out on the blocks but not yet verified in
the whole macro, so they have not landed and each stands in
``signoff/pending``. Their figures come from ``signoff sim`` runs of the
block benches on the schematic, made on 2026-12-23 with the changed cells,
and are given for reference only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The block benches fed the OTAs from ideal 5 uA and 1.25 uA sources and
       VOCM1, VOCM2 and VY from ideal sources. On the bias cell's own
       currents (3.57 and 0.80 uA a unit at ss_cold) ``transfer`` reads
       0.224% at ss_cold and 0.106% at ff_hot.
     - serious
     - A support include holds the macro's bias cell enabled by a real
       edge, the reference pins through 10 ohm, the phase generator and the
       reset drivers of the top level. ``cmfb`` and the comparator deck run
       on it.
       The re-centred OTA (a tail with its own diode, a wider pair and wider
       loads) gives 38.8, 40.8 and 36.1 dB at tt, ss_cold and ff_hot in its
       gain bench, but ``transfer`` and ``pm`` on the real bias, phases,
       switches and DAC were not finished, so the OTA change has not landed.
     - Open. ``transfer`` and ``pm`` still run on the ideal bias and are
       listed in ``signoff/pending`` (``r1_block_benches``).
   * - R2
     - With the phases stopped during the bias wait the OTA inputs float and
       the reset switches tie the OTA outputs to VOCM1, whose buffer sources
       2.5 uA. VOCM1 falls to 1 mV and V1's common mode reaches its level 8
       to 12 us after VALID.
     - serious
     - A redesign of the reference buffers that sources and sinks is drawn up (single-
       stage symmetrical OTA, three times the tail current either way). The
       integrators' reset state, which must keep every OTA input defined and
       no buffer carrying an OTA's common-mode current, is not changed yet,
       and with it no buffer can hold VOCM1.
     - ``system`` prints the settling time of both common modes, VOCM1, VOCM2
       and VY, and ``cmfb`` counts the cycles after RST release. Open
       (``r2_reset_state``).
   * - R3
     - ``wake_us`` was the sequencer's count and read 11.50 us at every
       corner whatever the loop did.
     - serious
     - ``system`` samples the common modes of V1 and V2 and VOCM1, VOCM2 and
       VY once a cycle, 10 ns before each rising CLK edge, against the bias
       cell's levels from its own unloaded run at the same corner. It prints
       ``wake_us`` only if each has stayed within 10 mV from before VALID on,
       and the first 64 bits after VALID give the input within one bit (the
       count of ones within one of 48 at +0.5 FS). It prints ``valid_us``,
       ``first_bits_error`` and each settling time beside it.
     - ``tests/test_system.py`` (a level stuck 30 mV off, a late common mode,
       a stuck comparator and a loop of the wrong sign all fail the test; the
       ideal loop passes). ``system`` at every corner.
   * - R4
     - ``cm_settle`` could not fail: with the CMFB transfer switches held
       open it printed 0 cycles, because RST precharged everything and the
       bench started without a common-mode error.
     - serious
     - ``cmfb`` runs the wake-up as the sequencer drives it on the macro's
       bias, phases, switches, DAC and comparator, and counts 100 cycles from
       RST release. The common-mode error it must correct is the one the
       reset state and the first refresh cycles leave. Each cycle is sampled
       10 ns before the rising CLK edge and judged against VOCM from a
       second, unloaded bias cell, so a level stuck off VOCM counts as all
       100 cycles.
     - ``tests/test_post.py``. On the present integrators ``cmfb`` misses
       its limit (R2), so ``cm_settle`` is listed in ``signoff/pending``.
       The dead-CMFB planted fault waits for the integrators' fix.
   * - R5
     - ``sleep`` passed a macro that never woke, since VALID is the
       sequencer's count.
     - serious
     - Not changed yet. The bench must also hold the VDDA current before PD
       to at least half of the system bench's at ff_hot, and that figure is
       not yet taken from a run of the present design.
     - Open (``r5_sleep_awake``).
   * - R6
     - The zero-volt loop probes in ``sunwake_int1`` and ``sunwake_int2`` are
       ideal elements in product cells and break LVS.
     - serious
     - The probes are out of the cells. ``benches/gen/probed_cells.py``
       writes bench copies with the probes into ``benches/probed/``, and
       ``pm`` simulates those copies. The estimated wire loads stay in the
       cells until the first integrator is drawn.
     - ``tests/test_probed.py`` (the committed copies equal the generator's
       output; a known transform; a missing instance or pin fails). ``pm`` at
       every corner.
   * - R7
     - At ff_hot on the real bias the OTA gives 32.9 dB at +-0.4 V
       differential output, below the 35 dB floor, and at ss_cold the tail
       has VDS 0.215 V against a Vdsat of 0.138 V.
     - serious
     - A gain bench prints the OTA's DC gain at both ends of the swing on the
       bias cell's current. The re-centred OTA reads 38.8, 40.8 and 36.1 dB
       at tt, ss_cold and ff_hot, but it has not landed (R1).
     - Open (``r7_ota_gain``).
   * - R8
     - At ff_hot the bootstrapped switch sees 2.25 V gate to output from 100
       ohm and 1.96 V from 1 kOhm, and at turn-off xbotdis fights xfollow and
       pulls the input pin down by 0.3 V.
     - serious
     - A stress bench prints the worst VGS, VGD and VDS of every switch
       device at ff_hot with the input at both ends from 1 kOhm. A weaker,
       longer follower and bottom-plate discharge bring the pin dip to about
       80 mV in a reduced bench, but the worst voltage is still 2.023 V
       (2.027 V before). The phase lines of the kit buffers overshoot the
       rails by about 15 mV, and the off gate dips 43 mV below VSSA when the
       DAC steps the plate.
     - Open (``r8_switch_stress``). The stress bench and its row land with
       the fix.
   * - R9
     - The DAC's plate order rests on one NAND delay (0.19 ns and 0.30 ns at
       ff_hot).
     - serious
     - Each enable waits for a copy of its phase delayed by an inverter and a
       0.4 pF MIM, so a plate switch closes after the integrator switch on
       the other plate of its capacitor and opens one gate after its phase
       falls. Worked out by hand from the DAC deck's waveforms: 1.52 ns at ff_hot and
       3.86 ns at ss_cold. The deck printed no figure in those runs, and the
       change has not landed.
     - Open (``r9_dac_order``).
   * - R10
     - The reference buffers have 0.5 to 1.1 MHz of closed-loop bandwidth and
       about 45 degrees of phase margin under their switched load. VOCM1
       moves by 20 mV every cycle at ss_cold.
     - serious
     - A single-stage symmetrical buffer, whose load capacitance sets the
       dominant pole, gives 83.0, 82.6 and 83.0 degrees at tt, ss_cold and
       ff_hot (worst of the three buffers, switched load open and closed).
       Recovery within a phase reads 10.45 mV at ss_cold against 10 mV, in
       the cycles after RST release (R2). It has not landed.
     - ``pm_buffers`` is listed in ``signoff/pending`` until the buffer loop
       joins ``pm``.
   * - R11
     - The DAC's reference switches sit on VDDD, and the CMFB sense
       capacitors (1 pF) face about 8 pF of load gates.
     - minor
     - The DAC moves to VDDA and VSSA with its gate drivers, and the sense
       capacitors go to 2 pF against the wider loads. Neither has landed (R1,
       R9).
     - Open (``r11_supply_and_sense``).
   * - R12
     - The power-window test used constant currents, the decks' own
       measurements had no known-answer test, current sunk into VREFN counted
       as negative power, and the README and datasheet disagreed on the OTA
       gain and the wake time.
     - serious
     - Each reference now counts by the magnitude of its power, and the
       window test uses a current that differs inside and outside it. The
       Tian loop gain, phase margin, settling count, transfer error and start
       time are Python functions tested on a two-pole gm-C loop in ngspice
       against its exact return ratio, on synthetic common-mode and start-up
       waveforms and on an ideal integrator with a known gain error. ``cmfb``
       uses them. ``pm``, ``transfer`` and ``bias`` still compute in their
       decks and move to these functions with R1.
     - ``tests/test_figures.py``, ``tests/test_measure.py``,
       ``tests/test_post.py``. Partly open (``r12_deck_measurements``).
   * - R13
     - ``make system CORNER=tt`` ends with ``make: *** Error 1`` because the
       agreement row has no figure.
     - minor
     - The README says so beside the command until the model lands.
     - README.
