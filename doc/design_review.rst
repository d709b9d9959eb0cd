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
       at every corner. The planted fault that strobes on phi2e is not built
       yet and is listed in ``signoff/pending``.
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
