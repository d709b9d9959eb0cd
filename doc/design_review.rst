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
whole-macro waveforms at tt and ss_cold. Its findings are R1 to R13. Their
figures below come from ``signoff sim`` runs of this landing's cells on
2026-12-23; the README's results table names each run.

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
       VOCM1, VOCM2 and VY from ideal sources. On the bias cell's own currents
       (3.57 and 0.80 uA a unit at ss_cold) transfer read 0.224% at ss_cold and
       0.106% at ff_hot.
     - serious
     - transfer, pm, gain, cmfb, stress and the comparator deck run on the
       macro's bias cell (enabled by a real edge), its reference pins and its
       phase generator, and so does int2. The first OTA has 24 tail units, a
       120/1 pair and 500/4 loads. On the real bias transfer first read
       0.181%, 0.161% and 0.228% at tt, ss_cold and ff_hot, a gain error from
       the pair's gate-to-drain charge. Cross-coupled neutralization devices
       of twice the pair's overlap bring it to 0.012%, 0.074% and 0.124% in
       the CI run of commit bdbbd79 (doc/failures). On the extracted core it
       reads 0.385%, 0.984% and 0.284% (CI run of commit 421fe66),
       which is open (doc/failures/layout.rst).
     - transfer and int2 at every corner.
   * - R2
     - With the phases stopped during the bias wait the OTA inputs float and
       the reset switches tie the OTA outputs to VOCM1, whose buffer sources
       2.5 uA. VOCM1 falls to 1 mV and V1's common mode reaches its level 8 to
       12 us after VALID.
     - serious
     - In reset the first integrator ties each amplifier input to VY and each X
       node to VOCM1. The reference buffers source and sink. At tt the reset
       switches then carry 0.8 to 1.0 uA a side, and every level is within 10
       mV from 7.6 us after PD release. At ss_cold the resized OTA's load-gate
       precharge misses its balance point: the first OTA holds VOCM1 low
       through the bias wait and the second integrator's common mode jumps 0.3
       V at RST release (R11). The replica unit now feeds the load-gate diode
       through a copy of the input pair, so its drain sits at the tail
       voltage, and the second integrator has its own amplifier. Every level
       is within 10 mV from 7.6, 9.1 and 7.6 us at tt, ss_cold and ff_hot,
       before VALID at 11.5 us (CI run of commit bdbbd79).
     - system at every corner prints each settling time; wake is met at
       every corner.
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
     - cm_settle could not fail: with the CMFB transfer switches held open it
       printed 0 cycles, because RST precharged everything and the bench
       started without a common-mode error.
     - serious
     - cmfb runs the sequencer's wake-up on the macro's blocks and counts 100
       cycles from RST release against an unloaded bias cell. VREFN sits 20 mV
       low through the reset and steps to its value at RST release, so VOCM1
       and VOCM2 move and only the refresh path can follow. The refresh
       capacitors are 0.25 pF in place of 0.1 pF. After the replica and
       second-amplifier fixes of R11 it reads 2, 3 and 2 cycles at tt,
       ss_cold and ff_hot (21 cycles at ss_cold before them). The dead-CMFB
       patch read 100 cycles at tt in a run of the same cells.
     - tests/test_post.py, and the planted fault tests/faults/cmfb_dead.patch
       in the configuration, which cm_settle must catch.
   * - R5
     - sleep passed a macro that never woke, since VALID is the sequencer's
       count.
     - serious
     - sleep prints idd_ua only if VALID was high before PD and low after it
       and the VDDA current before PD was at least half of what system draws at
       ff_hot (274 uA); it prints that current as idda_awake_ua. With PD never
       released it printed no figure.
     - sleep at ff_hot: 0.65 uA after 273 uA of VDDA in conversion.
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
     - At ff_hot on the real bias the OTA gave 32.9 dB at +-0.4 V differential
       output, below the 35 dB floor, and at ss_cold the tail had VDS 0.215 V
       against a Vdsat of 0.138 V.
     - serious
     - The gain bench prints the first OTA's DC gain at both ends of the swing
       on the bias cell, with its own row ota_gain. The resized OTA reads 38.5,
       40.3 and 35.9 dB at tt, ss_cold and ff_hot.
     - gain at every corner. The same amplifier with half-length loads
       (250/2) reads 33.8 dB at ff_hot, and the row fails.
   * - R8
     - At ff_hot the bootstrapped switch saw 2.25 V gate to output from 100 ohm
       and 1.96 V from 1 kOhm, and 3.24 V gate to bulk.
     - serious
     - The switch, its follower and its start device sit in an isolated p-well
       on the boot capacitor's bottom plate, the boot capacitor is 0.2 pF, and
       the phase inputs are slowed by poly resistors. A stronger bottom-plate
       hold, the start device in the same well and a wider gate pull-down
       followed. The stress bench prints the worst voltage across any device
       with the input at 0.4 V and 1.4 V from 1 kOhm: 3.263 V on the former
       switch, 2.011 V on the first rework and 1.986 V now, against 1.98 V.
       The phase lines spike 29 mV above VDDA for 0.1 ns, which leaves about
       1.981 V whatever the switch does (doc/failures).
     - stress at ff_hot and tests/test_switch_stress.py. Open after three
       recorded attempts (switch_stress in signoff/pending).
   * - R9
     - The DAC's plate order rested on one NAND delay (0.19 ns and 0.30 ns at
       ff_hot).
     - serious
     - Each enable is a three-input gate of the phase, a delayed copy of it and
       the data, so a plate switch closes after the integrator switch of its
       capacitor and opens as soon as the phase falls. The dac bench prints the
       margin as order_ns: 2.61, 4.55 and 1.76 ns at tt, ss_cold and ff_hot,
       against 0.102 ns for the former DAC at ff_hot.
     - dac at every corner (row dac_order); system's DAC margins.
   * - R10
     - The reference buffers had 0.5 to 1.1 MHz of closed-loop bandwidth and
       about 45 degrees of phase margin under their switched load. VOCM1 moved
       by 20 mV every cycle at ss_cold.
     - serious
     - Two-stage buffers with a degenerated input pair, a 0.65 pF Miller
       capacitor and seven source units, which start from below after power-
       down. pm prints the worst margin of the three with their decoupling and
       switched plate loads: 64.9, 63.1 and 65.6 degrees (41.9, 39.1 and 41.4
       for the former buffer). The crossover stays below the clock (0.63 to
       1.07 MHz).
     - pm at every corner (pm_buffers).
   * - R11
     - The DAC's reference switches sat on VDDD, and the CMFB sense capacitors
       (1 pF) faced about 8 pF of load gates.
     - minor
     - The DAC runs on VDDA and VSSA at the top level. The second integrator
       has its own amplifier with a quarter of the loads, so its 1 pF sense
       capacitors face 8 pF, and two replica units charge the gates within the
       reset. The first amplifier keeps 1 pF against 32 pF, since larger sense
       capacitors slow its differential loop, and its replica unit now feeds
       the diode through a copy of the pair, so the precharge matches the
       tail's drain voltage.
     - cmfb at every corner, pm for the loop speed.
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
       uses them, and so do ``pm``, ``transfer``, ``bias`` and ``int2``, whose
       decks now only write raw files for ``sunwake/post.py``.
     - ``tests/test_figures.py``, ``tests/test_measure.py``,
       ``tests/test_post.py``, ``tests/test_post_blocks.py``.
   * - R13
     - ``make system CORNER=tt`` ends with ``make: *** Error 1`` because the
       agreement row has no figure.
     - minor
     - The README says so beside the command until the model lands.
     - README.

Review of the first-integrator landings
---------------------------------------

A third review read the landings up to commit 7637622, the whole-macro waveforms of CI's
``system`` runs and the drawn core. Its findings outside the drawn core are below. The runs
named are ``signoff sim`` runs of this landing unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The comparator strobed once while V2 was still zero as RST fell, so its
       offset picked the first DAC level: y = +1 at every corner and in
       mismatch samples 1 and 3 of CI's run of 7637622, against y = -1 in the
       loop equations and the model.
     - serious
     - The comparator keeps its latch cleared through that strobe (a flop on
       the falling CK and a kit delay cell lift the mask while CK is low). The
       sequencer is unchanged.
     - Rows ``first_dac_state`` (every corner), ``first_dac_state_mismatch``
       (four samples) and ``second_dac_state``. Slices at tt, ss_cold, ff_hot
       and the four samples read -1 then +1; the measurement reads +1 on CI's
       raw files of 7637622. ``comp`` prints ``q_held_v``.
       ``tests/test_measure.py`` tests steps of both signs.
   * - R21
     - ``switch_stress`` blamed the phase lines, but 5 to 11 mV of the 1.986 V
       at ff_hot comes from the switch, and the isolated p-well had no
       junctions.
     - serious
     - The p-well and deep n-well junctions are in the cell. The measured
       cause (PG lifted through xpgstart at ff_hot, BOT dipping at ff_cold)
       stands in the row's reason and its pending row. The redesign waits
       until the whole specification is built, after three attempts.
     - ``stress`` at ff_hot (1.986 V) and at the ff_cold crossing (1.991 V),
       which prints the moment and terminals of the worst pair.
   * - R23
     - ``transfer`` took its plate times from the supply alone, so at the
       crossings the plates missed the phases and three runs stopped on a
       step-table breakpoint.
     - serious
     - A first pass of the deck measures PH1 and PH2 of the phase generator at
       the run's corner, and the plates move 2 ns after those edges. No
       breakpoint lands on the step grid.
     - ``make crossings``: transfer met at all five crossings
       (doc/sweeps/crossings.rst). ``tests/test_transfer_plates.py``.
   * - R24
     - CI took 49.9 minutes and 68.5 minutes in its run of 7637622, most of
       it seven ``system`` runs at once.
     - serious
     - The system deck runs KLU with device bypass, judged on full runs at
       the three corners. CI of 609e513 still took 44.2 minutes, because
       ``cmfb`` ran after the ``system`` runs and again in the planted fault.
       ``cmfb``, ``sleep`` and ``transfer`` now run KLU, ``cmfb`` takes a
       20 ns print step, the first pass of ``transfer`` takes a 1 ns step,
       ``system`` stops four cycles after its last bit, and the drawn core's
       sign-off runs niced. Each change was judged against CI's figures, and
       the rejected ones are listed (doc/failures/support.rst). CI still
       took 35.0 minutes (1d83c41), and this item is open.
     - CI's wall time, in the closing record of each landing.
   * - R25
     - The README, the review and the sleep deck quoted the VDDA current and
       the level settling from different runs.
     - minor
     - Each table names the run that printed it. The sleep deck's floor is
       half of 275.9 uA, the ``idda_ua`` of CI's ff_hot run of 7637622.
     - README, datasheet.
