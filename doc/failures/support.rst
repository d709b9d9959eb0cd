Bias, comparator, DAC and phases: failures met at tt
=====================================================

Bias start-up pull-up out of the model range
--------------------------------------------

The first start-up pull-up was a pfet_01v8 with L = 50 um, and ngspice stopped with
"could not find a valid modelname". The kit's pfet_01v8 bins end at L = 20 um, so the pull-up is
now W = 0.42 L = 20.

Start-up node left high
-----------------------

With the core running, the node that gates the kick device stayed at 0.72 V for the larger
resistor values, because the release device (W = 1 L = 1) could not hold it against the pull-up.
The kick device then added current to the core. The release device is now W = 4 L = 0.5, and the
node sits below 10 mV.

Reference followers too weak for their loads
--------------------------------------------

The first VOCM1, VOCM2 and VY buffers were five-transistor unity followers. A follower sinks at
most its tail current, its input pair ran in moderate inversion, and the output mirror device sat
at VDS = 0.2 V, so VY moved by about 30 mV per uA of load and VOCM1 by about 60 mV per uA. The
buffer now has a second stage: an NMOS sink driven by the five-transistor stage, a two-unit PMOS
source (2.5 uA) and a 2 pF Miller capacitor. The levels move by under 1 mV from no load to 1 uA.

Ladder taps low
---------------

With eight equal triode NMOS from VREFN, the taps came out at 0.179 V and 0.229 V, because the
upper devices see less gate overdrive and more body effect. The upper four devices are widened
(0.48 to 0.57 um), which puts the buffered levels at 0.200 V and 0.250 V at tt. The ratio still
moves with supply and threshold, and it has not been run at the other corners yet.

VBP2 current low
----------------

The quarter-width mirror gave 0.94 uA instead of 1.25 uA in the unit device, because its VDS and
the diode's differ. The mirror device is trimmed to W = 1.8 um for 1.23 uA at tt.

Phase generator too heavy for the whole-macro run
-------------------------------------------------

The first phase generator made its non-overlap delays from 72 kit delay cells (about 3.6 ns per
block of eight). It held 660 of the macro's 1040 transistors, and every stage put its own edge on
the time axis, so the whole-macro transient ran at about 2 minutes per microsecond of conversion.
Each delay is now a kit inverter slewing a MIM capacitor, followed by a second inverter that
restores the edge (0.2 pF for the short delays, 0.8 pF for the PH2 to PH1 feedback). The gaps at
tt are 7.0 ns (PH2 falling to PH1 rising) and 2.7 ns (PH1 falling to PH2 rising), and 14.4 ns and
5.6 ns at ss, 1.62 V, -40 C, from `benches/blocks/phases.sp` run by plain ngspice.

From the zero state of a `uic` start every phase shows one pulse of about 1.6 ns at power-up,
before the clock gates have settled. RST is high then, so no integrator sees it.

Comparator strobe too close to the PH2 switches
-----------------------------------------------

The first whole-macro run at tt printed a margin of 0.66 ns between PH2 falling and D moving.
The DAC gates each reference switch from PH2 through a kit gate, so the real margin to the
switch opening was smaller, and a faster comparator at ff_hot could close it. CMP now rises a
delay of about 2 ns after the late PH2 falls (a kit inverter slewing 0.4 pF), which leaves the
PH2 to PH1 gap for D to settle.

Bias stuck off at ss_cold
-------------------------

At ss, 1.62 V, -40 C the bias settled at 0.14 uA per unit device instead of 5 uA. While the
start-up node was high, the kick device tied VBP1 to NBIAS. The core then ran as one PMOS diode in
series with one NMOS diode, which carries only about 0.3 uA at that supply and temperature. NBIAS
sat near 0.55 V, too low for the release device to pull the start-up node down against the
pull-up, so the kick never let go and the reference buffers (biased from VBP2) stayed off.

The kick device now pulls VBP1 to VSSA. The PMOS devices turn on hard, NBIAS rises well above the
release threshold, and the start-up node falls below 10 mV at every corner.

Bias bench passed a bias stuck off
----------------------------------

The bench took `start_us` as the time to settle within 2% of the final tail current. A bias stuck
near zero current settles too, so the stuck run at ss_cold still printed `start_us = 2.06`. The
deck now prints `start_us` only when both unit currents lie within 0.6 to 1.5 times 5 uA and
1.25 uA. That window holds the constant-gm spread over corners (0.64 to 1.42) and rejects a stuck
bias by a wide margin.

Start-up pull-up in a bad ss bin
--------------------------------

With the parameter check of ngspice enabled, the ss pfet_01v8 bin that holds W = 0.42 L = 20 has a
negative Pclm, and the run stops with a fatal error. signoff turns the check off, so the runs went
through with an unphysical output conductance in the pull-up at ss. The pull-up is now
W = 0.5 L = 20, which passes the check at tt, ss and ff and draws 0.35 uA at ss_cold.

Bias results over corners
-------------------------

From `benches/bias.sp` with the fixes above and the reference buffers described below:

========================  ======  =======  ======
Figure                    tt      ss_cold  ff_hot
========================  ======  =======  ======
start_us                  1.14    2.04     0.71
ibias1_ua (5)             4.99    3.57     6.74
ibias2_ua (1.25)          1.23    0.80     1.77
idd_ua                    39.1    25.8     55.4
idd_off_na                0.08    0.07     0.37
vbp_off_mv                0       0        0
vocm1_v (0.40)            0.401   0.401    0.397
vocm2_v (0.25)            0.248   0.243    0.248
vy_v (0.20)               0.198   0.193    0.198
levels_us                 2.02    3.33     1.33
========================  ======  =======  ======

The VBP2 current falls to 0.224 of the VBP1 current at ss_cold (0.247 at tt, 0.263 at ff_hot),
because the drain of its NMOS mirror sits at VBP2 and not at NBIAS. The seven source units of
each buffer load VBP2, so the bias takes 0.2 to 0.3 us longer to start than with the earlier
two-unit buffers.

Bias ladder on a failing ss model bin
-------------------------------------

Every bench that holds the bias (``bias`` and ``system``) stopped at ss, 1.62 V, -40 C with
"Timestep too small" at the initial time point. A scan of every device size of the block, each
alone at ss, showed that only the nfet_01v8 at W = 0.42 um, L = 20 um fails, at any supply and
temperature, while 0.43 um converges at tt, ss and ff. The four lower ladder devices are now
W = 0.43 um, which moves the taps by a few millivolts. Ramping the supplies of the ``system``
bench over 100 ns did not help, because the failure is in the model bin.

Reference buffers cannot carry the integrators' reset current
-------------------------------------------------------------

During the bias wait VOCM1 collapsed to between 1 and 7 mV and VOCM2 rose to 0.59 to 0.93 V at
ss_cold and tt, with the old two-stage buffer and with a redesigned one alike. The first OTA's
inputs float while the phases are stopped, and the reset switches tie both OTA outputs to VOCM1,
so the buffer must carry the OTA's whole common-mode current. No buffer of the bias block's size
can. The fix belongs in the integrators' reset state.

Mirror offset from model bins
-----------------------------

A class-AB buffer output built from single wide devices (w=10 and w=20 against w=2 and w=4
diodes) fell into other model bins than its mirror diodes and gave a 24 to 26 mV offset at
ss_cold. Repeated unit devices bring the offset to 0.7, 2.7 and 3.5 mV on VOCM1, VOCM2 and VY.

Bootstrapped switch overstress in the macro context
---------------------------------------------------

At ff_hot the switch devices reach 2.023 V against the 1.98 V highest supply. The phase lines
from the kit buffers overshoot the rails by about 15 mV (PH1B reaches 1.995 V), and the off
switch gate dips 43 mV below VSSA when the DAC steps the plate and the other switch kicks the
pin. A weaker, longer follower and a slower bottom-plate discharge cut the pin dip at turn-off
from 0.31 V to about 0.08 V in a reduced bench, but a stronger hold on the off gate is still
needed. The notes below on the switch's stress follow this one in time.

Reference buffers with too little phase margin
----------------------------------------------

The two-stage buffer with a 2 pF Miller capacitor and a two-unit PMOS source was run in the
buffer section of `benches/pm.sp`, with its decoupling capacitor and the plates that the
integrators switch onto VOCM1, VOCM2 and VY. The worst margin was 41.9 deg at tt, 39.1 deg at
ss_cold and 41.4 deg at ff_hot, always on VY, against the specification's 55 deg. The output
pole (about 70 uS into 10 pF plus 4 pF of plates) sat close to the crossover.

A single-stage buffer with the decoupling capacitor as its only pole has the margin, but a
follower of one stage carries a DC load only through the imbalance of its input pair. With 7.5 uA
of output current, a 5 uA load takes two thirds of the pair's tail, which in weak inversion is an
input difference of about 50 mV, while the integrators' reset needs each buffer to hold its level within a few millivolts at 5 uA of either
sign. The buffer is therefore still a two-stage Miller amplifier, changed as follows:

* The output source is seven unit devices on VBP2 (8.75 uA at tt, 5.6 uA at ss_cold), which
  raises the sink's transconductance and moves the output pole up.
* Each input device has its own half-unit tail, and a 400 kohm high-poly resistor between the two
  sources sets the stage's transconductance near 3.5 uS. The Miller capacitor is then only
  0.65 pF and the slew current stays at the full tail.

The bias block draws 39.1 uA at tt against 16.4 uA before, so the three buffers take about
32 uA together. The margins from `pm` are:

========================  ======  =======  ======
Figure                    tt      ss_cold  ff_hot
========================  ======  =======  ======
buffer_deg (55)           64.9    63.1     65.6
buffer_vocm1_deg          71.4    68.5     71.3
buffer_vocm2_deg          79.1    77.9     79.6
buffer_vy_deg             64.9    63.1     65.6
buffer_vocm1_ugf_mhz      0.83    0.72     1.05
buffer_vocm2_ugf_mhz      0.84    0.69     1.07
buffer_vy_ugf_mhz         0.78    0.63     0.98
========================  ======  =======  ======

The figure catches a broken compensation. With the degeneration resistor at a tenth of its length
the worst margin fell to 41.1 deg at tt, and with the Miller capacitor at half its area to
52.1 deg. Halving the decoupling capacitors raised it to 71.5 deg, because the output pole then
moves up, so that case is not caught by this figure. The crossover stays near 0.8 MHz, below the
clock, so the buffers still recover from the plate charge over more than one phase and the
decoupling capacitors carry the charge within a cycle.

A copy of the `cmfb` deck, cut to 40 cycles after RST release and saving the loaded and the
unloaded levels, was run at ss_cold. Over cycles 30 to 40 VOCM1 stayed within -5.6 and +4.3 mV of
the unloaded VOCM1 and within 1.3 mV of it when PH1 falls. VOCM2 and VY stayed within 2 mV. During
reset VOCM1 was still 216 to 395 mV low, because the first OTA draws more current out of VOCM1
through its reset switches than the 5.6 uA that the source units give at ss_cold. That is the
integrators' reset fault, not the buffer's.

Reference start-up overshoot
----------------------------

From a zero state the outputs of the earlier buffer were charged by the PMOS sources before the
Miller stage had turned the sinks on. VOCM1 and VOCM2 overshot to about 0.58 V and VY to about
0.43 V. In power-down the buffer now holds GATE at VDDA, so the sink holds OUT at VSSA and the
Miller capacitor starts charged. At EN the input stage first slews GATE down and OUT then rises
from below. `benches/blocks/buffers.sp` starts the bias block from a zero state, raises EN at
1 us and then steps a 5 uA load onto each output, first sourced and then sunk. Its figures are
the worst of the three outputs:

========================  ======  =======  ======
Figure                    tt      ss_cold  ff_hot
========================  ======  =======  ======
overshoot_mv              5.7     16.0     2.5
settle_us                 1.86    3.12     1.24
step_dip_mv               33.1    53.8     25.4
step_bump_mv              22.0    25.1     19.5
hold_mv                   1.05    2.03     1.08
recover_us                0.44    2.31     0.28
========================  ======  =======  ======

The overshoot is always on VY, and settle_us is the time from EN rising until every output stays
within 10 mV of its level, well inside the 16 cycles (6.25 us) of the bias wait. hold_mv is the
DC shift at 5 uA of either sign, and recover_us the time to return within 10 mV after the source
step. The deck is not yet a bench of `signoff/sunwake.toml`, so these figures come from a
configuration that includes it and adds the deck as one bench.

Power-down current through the input device
-------------------------------------------

With GATE held at VDDA in power-down, the bias bench printed `idd_off_na` of 6029 at tt and
11532 at ff_hot. GATE drove the first input device backwards (its gate is at VREFN or a ladder
tap), and the current ran through the degeneration resistor, the other input device and the
mirror diode to VSSA. A switch on EN now opens that device's drain in power-down, and the figure
is back at 0.08 nA at tt and 0.37 nA at ff_hot.

Open: slow recovery from a 5 uA source step at ss_cold
------------------------------------------------------

At ss_cold the source units give only 5.6 uA, so a 5 uA source step leaves the sink nearly off,
and the level takes 2.31 us to return within 10 mV (0.44 us at tt). An eighth source unit would
help at a cost of 3.75 uA at tt.

Bootstrapped switch gate-to-bulk and turn-on stress
---------------------------------------------------

The stress bench (``benches/stress.sp``, input at 0.4 V and 1.4 V from 1 kOhm, phases from
``sunwake_phases``, plates driven by the DAC) gave 3.26 V at ff_hot on the first switch. The
boosted gate faced the grounded bulk of the switch, the follower and the PG hold device. These
three devices now sit in an isolated p-well on BOT, which brings their gate-to-bulk voltage down
to the boost (1.84 V). The boost capacitor is 0.2 pF instead of 0.4 pF, so the gate rises about
1.57 V above the input at ff_hot.

With that fixed, the worst figure was 2.074 V on xpgup. At turn-on, PH1B falls before PH1 rises,
so the MID hold pulled the gate up through xgateoff before CK arrived. BOT then rose early and
lifted TOP and PG above VDDA. The MID hold is removed. MID now rises through xgateoff to VDDA less
a threshold and floats there while the switch is on, which also stops the rising gate from
kicking it above the rail (it reached 2.029 V with the hold).

Open: phase-line overshoot and off-gate dip
-------------------------------------------

The kit phase buffers overshoot the rails by 10 to 25 mV for about 0.1 ns at ff_hot. When a PH1
switch closes, the input pin at 1 kOhm falls by 0.77 V in under 1 ns, and this step couples into
the gate of the open PH2 switch on the same pin, which dips 20 to 49 mV below VSSA. Both appear
across devices that have their other terminal on the opposite rail. We tried these changes:

- CK and CKB through 120 kOhm poly resistors: the gate load of xpgstart is then lifted by the
  rising BOT and PG, and CKF reached 2.058 V.
- CKB through 120 kOhm and CK unfiltered, with a wider MID pull-down: 2.013 V (TOP against the
  gate at turn-on).
- CK through 26 kOhm and CKB through 120 kOhm, with the wider MID pull-down: 2.011 V.
- Both clocks through 26 kOhm, or CKB through 26 kOhm and CK unfiltered: 2.243 V and 2.244 V.

The cell kept the third variant, which missed the limit by 31 mV. The later rework of the
bottom-plate hold, the start device's well and the gate pull-down, described in the
bootstrapped-switch notes of the integrator failures, supersedes it. Note that the slow CKBF
also keeps the gate pull-down on for about 1 ns after the boost starts, which costs part of the
boost charge.

DAC plate order on one gate delay
---------------------------------

The DAC's plate switches closed 0.10 ns after the integrator switches at ff_hot in the ``dac``
bench (``order_ns``), because each enable was one NAND or AND of the phase and D. Every enable is
now a 3-input gate that also waits for a copy of its phase delayed by a kit inverter and a
0.4 pF MIM. The margin is 2.61, 4.55 and 1.76 ns at tt, ss_cold and ff_hot, and the phase still
opens the switch through one gate. The DAC's supply pins now go to VDDA and VSSA at the top level.

First DAC state set by the comparator offset
--------------------------------------------

RST falls on the clock edge that also starts a strobe, so the comparator decided once while V2
was still zero and its offset picked the first DAC level. In CI's whole-macro runs of commit
7637622 the first cycle after RST integrated y = +1 at tt, ss_cold and ff_hot and in mismatch
samples 1 and 3, and y = -1 in samples 2 and 4, where the loop equations and the model start
from y = -1. The comparator now keeps its SR latch cleared through that strobe. A flop clocked
by the falling CK (ARMED) is reset by RST and rises as the first strobe ends, and a kit delay
cell passes it on as RUN, which lifts the mask while CK is low. The sequencer and its ports are
unchanged. ``system`` prints ``first_dac_state`` and ``second_dac_state`` from the signs of V1's
first two steps, and three rows hold them at -1 and +1.

- The first attempt lifted the mask with a second flop on the rising CK, at the start of the
  next strobe. CLEAR then switched while the StrongARM regenerated, and in ``comp`` at tt a
  -1 mV input gave Q = 1. Lifting it while CK is low gives the old delays (0.99 and 0.71 ns at
  tt) and keeps Q at 7 mV through the held strobe (``q_held_v``).
- Run against the CI raw files of 7637622 (RST taken from the clock edge five before VALID),
  the new measurement reads +1 at the three corners and in samples 1 and 3, so the row fails on
  the former comparator.
- A copy of ``sunwake_top`` with the comparator's inputs swapped, run as a 3-cycle slice at tt,
  read -1 for the second DAC state, so that row fails on a loop of the wrong sign.

Whole-macro run too slow for CI
-------------------------------

CI's run of commit 7637622 took 68.5 minutes on 8 cores, with up to four other simulations
beside it. Its seven ``system`` runs took 50 to 56 minutes each, all at once, and held seven of
the eight job slots, so the three ``transfer`` runs, ``sleep`` and the rest queued in the last
slot. A 20-cycle slice at tt on an otherwise idle machine cost 63.8 s at commit ec2ecfe and
107.7 s at 7637622, which is the heavier first amplifier, reference buffers and switches of the
later commits. The deck now runs KLU with device bypass. Full runs of 7637622 with that change
(``signoff sim ... system``, three at once) against CI's runs of the same commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI / KLU
     - ss_cold, CI / KLU
     - ff_hot, CI / KLU
   * - run time, s
     - 3200 / 736
     - 3358 / 773
     - 2974 / 711
   * - bit mean
     - 0.5078 / 0.5
     - 0.5078 / 0.5
     - 0.5 / 0.5078
   * - power, uW
     - 387.18 / 387.18
     - 246.84 / 247.03
     - 577.13 / 577.18
   * - DAC open and close margins, ns
     - 3.60, 2.39 / 3.60, 2.37
     - 8.01, 5.82 / 8.01, 5.80
     - 2.59, 1.80 / 2.60, 1.80
   * - V1 mean, mV
     - 99.44 / 99.93
     - 100.39 / 100.45
     - 98.02 / 97.57
   * - wake and every level settling time, us
     - same
     - same
     - same

The bit means differ by one pair of bits in 256, which is the window's end effect, and every
settling time is the same to the sample. The CI runs shared the machine with ten other
simulations, so the speed-up alone is smaller than the ratio of run times.

Whole-macro CI still over 30 minutes
------------------------------------

CI's run of commit 609e513 took 44.2 minutes (2652 s). Its spec group took 2040 s and the planted
fault 585 s. The seven ``system`` runs started together with the drawn core's three extracted
``transfer`` runs, eleven simulations on eight cores, and took 1241 to 1391 s. The three ``cmfb``
runs (604, 725 and 665 s) could start only when the ``system`` runs had ended, and the dead-CMFB
fault ran ``cmfb`` again at the three corners (544 to 583 s). The critical path was therefore one
``system`` run, one ``cmfb`` run and the fault's ``cmfb`` run. A ``cmfb`` run costs about as much
per clock cycle as a ``system`` run, and it ran 130 cycles.

We tried the following, each judged against CI's runs of 609e513 at the three corners.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - ``system``: ``set xtrtol=7``. ngspice cuts trtol from 7 to 1 in a deck with XSPICE
       devices, here the sequencer.
     - Twice as fast on a 20-cycle slice. Full runs read a V1 mean of 129 mV against 99.5 mV at
       tt, the integrators' common modes never settled at ss_cold and ff_hot, and at ff_hot the
       DAC close margin was -1.48 ns and the second DAC state -1.
     - no
   * - ``system``: ``set xtrtol=3``
     - 1.4 times as fast. ff_hot gave every figure within 0.03 ns and 0.2 uW, and tt moved the
       DAC open margin by 0.09 ns and V2's settling from 7.58 to 3.68 us. At ss_cold the
       first DAC state was +1, because the solver drew CMP's first rise after RST in 0.79 ns
       instead of 0.33 ns. The kit flop that arms the comparator then passed its master to Q
       while its two clock phases overlapped. With trtol 1 that flop stays at 0.000 V through
       the same edge.
     - no
   * - ``transfer``: KLU with device bypass
     - 0.210% at tt against 0.0151%.
     - no
   * - ``transfer``: KLU alone
     - A tenth faster on the schematic and on the extracted core. The six runs read 0.01505%,
       0.06306% and 0.13356% on the schematic (CI of da1f125: 0.01508%, 0.06286%, 0.13359%) and
       0.3892%, 0.9978% and 0.2837% extracted (0.3892%, 0.9979%, 0.2837%).
     - yes
   * - ``cmfb``: KLU with device bypass
     - ss_cold settled in 0 cycles instead of 3, and the int1 common-mode error doubled.
     - no
   * - ``cmfb``: trapezoidal integration with KLU
     - The common modes ring. The count read 100 cycles at tt and ff_hot.
     - no
   * - ``cmfb``: KLU, gear kept
     - Equal counts (2, 3, 2) and common modes within 0.02 mV of CI's.
     - yes
   * - ``sleep``: KLU
     - idd 0.646424 uA against 0.646420 uA, and 275.37 uA awake against 275.42 uA (ff_hot).
     - yes
   * - ``transfer``: the first pass at a 1 ns step
     - The six first passes (three corners, schematic and extracted core) gave the same plate
       delays as CI's. The main pass is the same deck and step, and took 54 s instead of 124 s
       at tt on an idle machine.
     - yes
   * - ``cmfb``: 40 judged cycles instead of 100
     - The counts were the same (2, 3, 2) and CI of da1f125 took 29.5 minutes with it, but the
       bench must count at least 100 cycles from RST release (design review, R4), so the
       window went back to 100.
     - no
   * - ``cmfb``: a 20 ns print step, so the solver may take steps up to 20 ns between edges
     - About a tenth faster. Counts 2, 3 and 2, and common modes within 0.02 mV of CI's at the
       three corners (0.400784, 0.400802 and 0.396946 V for int1).
     - yes
   * - ``system``: stop four cycles after the 256th bit, not 20 us after VALID's limit
     - The same deck up to 114.7 us, so the same waveform. A later VALID would leave too few
       bits and the bench would fail, not pass.
     - yes
   * - ``.ci/run``: the drawn core's sign-off niced
     - The macro's seven ``system`` runs keep the eight cores, and the core's runs use the
       cores that the macro's last benches and its fault leave idle.
     - yes

With the kept changes and ``cmfb`` back at 100 cycles, CI of commit 1d83c41 took 2100 s, with two
or three other simulations on the machine for its first 13 minutes. The ``system`` runs ended
between 1213 and 1434 s, the three ``cmfb`` runs at 1670 s and the fault's ``cmfb`` runs at 2100 s.
The sum of the macro's runs before the fault is about 185 minutes of one core, which is 23 minutes
on eight cores even when perfectly packed, and the fault's 7 minutes come after it. CI therefore
stays over 30 minutes until a ``cmfb`` run or a ``system`` run costs less. This is open.
