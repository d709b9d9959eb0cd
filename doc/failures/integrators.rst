Amplifier and integrator failures
=================================

Each case below was found at tt on the schematic with the benches ``transfer``, ``pm`` and
``cmfb`` or with a scratch deck, and the figures are those of that run.

Transfer error at the ends of the swing
---------------------------------------

The first amplifier had NMOS loads of W = 80 um, L = 3 um. At an output of 0.2 V the loads left
saturation and the gain fell to about 34 dB, so the steps that ended at the ends of the swing
gave 0.142% against the 0.15% limit. The loads are now W = 120 um, L = 4 um, which keeps them in
weak inversion down to 0.2 V (35.4 dB there and 42 dB at mid-swing in a scan with an ideal CM
loop). The error fell to 0.065% with a fixed 0.5 pF load.

Second integrator kicked the stored prediction
----------------------------------------------

With the second integrator as the load, the error rose to 0.19%. Its bottom-plate switch opened
on PH1E, at the same time as the first integrator's X switch, while the C_A and C_B switches at
the amplifier input were still closed until PH1. The charge it injected through C_S2 moved V1,
the prediction loop answered, and the amplifier input carried that disturbance into C_H. Every
PH1 switch of the first integrator now opens on PH1E, and the sampling and bottom-plate switches
of the second integrator open on PH1, so the prediction is frozen first. The error fell to 0.13%.
Opening the second integrator 4 ns later still did not change it, which shows that the remaining
part was not a timing race.

Output common mode differed between the phases
----------------------------------------------

The remaining 0.13% came from the common-mode loop. The load gates add about 8 pF to the CMFB
node, against 0.25 pF sense capacitors, so the output common mode was still moving by several
millivolts at the end of each phase and differed between prediction and integration. With the
outputs at 0.2 V and 0.6 V the two halves have unequal gain, which turns that difference into a
differential error that the prediction does not cancel. The sense capacitors are now 1 pF. The
error fell to 0.080% and the phase margin stayed at 92 degrees (first integrator) and 89 degrees
(second integrator). Larger refresh capacitors (0.25 pF) made it slightly worse (0.089%), so they
stay at 0.1 pF.

Gate discharge stressed the protection device
---------------------------------------------

In the bootstrapped switch, the node between the protection device (gate at VDDA) and the
discharge device fell faster than the switch gate when the clock fell, so the protection device
saw 2.03 V between drain and source for a fraction of a nanosecond. The protection device is now
twice as wide and the discharge device is long (L = 0.5 um), so the middle node trails the gate.
The worst drain-source, gate-source or gate-drain voltage of any device is now 1.86 V.

DAC plate moved while C_FB2 floated
-----------------------------------

In a scratch deck the C_FB2 outer plate returned to its PH1 level 1.6 ns before PH1 rose, while
the inner plate still floated. The inner plate went to -0.67 V, the off switch to the summing
node conducted, and c2 came out 6% low. With the plate moving 2 ns after its phase rises, c2 is
within 2% of 1/27, the rest being the finite gain of the second amplifier. The DAC must therefore
move a plate only while the switch on the other plate of the same capacitor is closed, which is
what enabling each reference switch only while its phase is high gives. The benches move every
plate 2 ns after its phase rises.

Bootstrapped switch stuck half on at ff_hot
-------------------------------------------

The ``sleep`` bench at ff, 1.98 V, 85 C drew 456 uA after PD from conversion, 114 uA in each
bootstrapped switch, while a run that never woke drew under 1 uA. When the clock fell, the boost
device onto the switch gate stayed on: its gate node was held at the bottom plate by a device
whose own gate is the switch gate, and the slow discharge path could not pull the switch gate
down against it. The switch then sat at a gate voltage of 0.94 V with the capacitor being
refilled through it. A small NMOS from VDDA, gated by CKB, now lifts that node when the switch
opens, so the boost device turns off first. In a scratch deck of one switch clocked twice and
then held off, the off-state current is 0.15 uA at ff_hot (equal to a switch that was never
clocked) and under 1 nA at tt and at ss, 1.62 V, -40 C. The device stress figures above were not
run again after this change.

Bootstrapped switch stress on the macro's phases
------------------------------------------------

The ``stress`` bench at ff_hot read 2.011 V on xcharge, xtop and xpgoff of the PH2 switch on the
positive pin, at its own turn-on. TOP reached 2.002 V while the gate sat 9 mV below VSSA. When CKF
rose, xpgstart emptied PG into BOT, which only the weak xbotdis held, and TOP followed BOT through
the boot capacitor while xcharge was still on. The gate dip came from CKBF falling across the gate
capacitance of the long xmidoff. We recorded three attempts, each on ``stress`` at ff_hot:

- xpgstart moved into the BOT well. Its gate at VDDA then faces IN instead of VSSA while the
  switch is on (it read 2.002 V there), but the figure stayed at 2.011 V.
- xbotdis at W = 2 um, L = 0.15 um as well. TOP now rises only 3 mV at turn-on and the figure
  fell to 1.995 V, but the gate dip grew to 12 mV.
- A shorter xmidoff (L = 0.25 um), since the kick from its falling gate grows with the square of
  its length at a given W/L, with xgateoff twice as wide so that MID still trails the gate, and CK
  through about 52 kOhm. With xmidoff at 1/0.25 and xbotdis at 2/0.15 this gave 1.990 V. With
  2/0.25 and 4/0.15 it gives 1.986 V, and the cell keeps that. xmidoff then reads 1.76 V from
  drain to source, and xgateoff less.

On the kept cell ``stress`` reads 1.824 V at tt and 1.744 V at ss_cold (1.890 V and 1.937 V on
the former cell). One nanosecond before each phase falls, the plates track the pin to within
0.015, 0.29 and 0.060 mV at ff_hot, tt and ss_cold, against 0.28 mV at tt and 0.057 mV at ss_cold
on the former cell, so C_in still settles within the phase with the input at both ends. The
``transfer`` deck drives its plates through fixed resistances and holds no bootstrapped switch,
so its 0.161% at ss_cold and 0.181% at tt did not move and say nothing about this cell.

Some branches made things worse. Without xpghold the boost starts faster, the pin steps faster
and the other switch's off gate fell 17 mV below VSSA (2.039 V). An xtop of 0.5/0.5 or 0.42/1
could not start the boost against the gate pull-down, and the gate stopped at 0.23 V. An 8 or
18 fF MIM on the gate halved the gate dips but dragged BOT 40 to 48 mV below VSSA at turn-on, so
xpgstart read 2.005 V. CK through 120 kOhm deepened that BOT dip to 100 mV (2.034 V on xpgup).

Three causes remain, and the row stays open:

- When CKF rises, xpgstart lifts PG to 1.984 V before PG starts to fall, while the gate sits
  2 mV below VSSA. This gives the 1.986 V on xtop, xpgoff and xpghold.
- The off gate still dips about 5 mV below VSSA, at its own turn-on as CKBF falls and when the
  other switch on the same pin closes and drops the pin by about 0.6 V in 0.2 ns. xcharge and
  xgateoff face that gate with VDDA.
- Just before they fall, PH1B and PH2B rise up to 29 mV above VDDA for about 0.1 ns, the step
  that an inverter's input couples into its own output. Through 120 kOhm, CKBF still reaches
  1.9806 to 1.9814 V, and xbotdis, xmidoff and xpgup have their gate on CKBF and their source or
  bulk on VSSA. A filter would need a time constant of some hundred nanoseconds to bring this
  under the 10 uV that the figure resolves, so no resistor in the switch can meet the row.

The limit equals the highest supply, so every device with one terminal on each rail has no margin
at all. Meeting 1.98 V needs phase lines that stay within the rails, or a switch in which no
phase-driven gate faces the opposite rail.

Transfer bench too slow on the macro's own phases and switches
--------------------------------------------------------------

With the bias cell, the phase generator, the four bootstrapped switches and the DAC in place of
ideal sources, the transfer deck ran at about a minute per microsecond of simulated time, 32 to
34 minutes a corner at reltol 1e-5. Two full runs at ss_cold and ff_hot then printed nothing,
because the measurement used ``v(a,b)`` inside ``meas``, which ngspice does not accept there.
The measurement must read saved node voltages and form the difference itself, and the run time
must come down before the bench can stand in CI.

Input change window shorter than an edge
----------------------------------------

On the real phases the gap in which both sampling switches of an input pin are open, measured
from PH1 falling, is under 0.4 ns wide across the three corners at any one fixed time. A
stimulus that changes the input at a fixed moment therefore lands inside a sampling phase at
some corner. The input was instead switched between two banks by a kit flop clocked by CMP.

Phase generator starts with PH2
-------------------------------

When CLK_EN rises, the phase generator gives one PH2 before the first PH1. Step tables counted
from the first clock edge read the integrator output one cycle late, which showed as an
off-by-one in the transfer and int2 decks.

Operating points after two op runs
----------------------------------

ngspice numbers plots across analysis types, so after two ``op`` runs the first ``ac`` plot is
not ``ac1``. The loop-gain bench lost its vectors this way. Its results are now kept in the
constants plot.

Resized OTA lowers the unity-gain frequency
-------------------------------------------

Sizing the OTA for the bias cell's ss_cold current (20 tail units on a local diode, a 120/1 pair,
300/4 loads, 2 pF sense capacitors) lifted the gain at the ends of the swing to 38.8, 40.8 and
36.1 dB at tt, ss_cold and ff_hot, but the first loop's unity-gain frequency fell from 11.4 to
9.7 MHz at tt and from 9.0 to 8.1 MHz at ss_cold. The larger pair and load capacitances and the
sense capacitors outweigh the 25% more current. Since the ss_cold transfer error is set by
settling, the next sizing step takes the sense capacitors back toward 1 pF and the pair toward
100 um.

Amplifier gain at ff_hot on the bias cell
-----------------------------------------

On the bias cell the first amplifier gave 32.9 dB at ff_hot with the output at 0.4 V
differential, in the ``gain`` bench. The bias unit carries 6.7 uA there, so the 120/4 loads ran
at about 52 uA each with a VDSAT of 0.14 V, and the load at 0.2 V had an output conductance of
19 uS against 2.6 uS on the other side. In a scan of the cell at ff_hot, wider loads raised the
gain (200/4 gave 35.1 dB, 300/4 gave 36.0 dB, 400/4 gave 36.8 dB at 16 units) and more tail
current lowered it (300/4 with a 100 um pair gave 35.6 dB at 20 units and 34.7 dB at 24 units).
The amplifier now has 24 tail units, a 120/1 pair and 500/4 loads with a 41.67/4 replica, and
keeps the 1 pF sense capacitors. It gives 38.5, 40.3 and 36.2 dB at tt, ss_cold and ff_hot.

Unity-gain frequency at ss_cold
-------------------------------

The same scan in the ``pm`` bench on the bias cell showed that wider loads alone slow the loop
(300/4 at 16 units took the first loop from 9.2 to 8.9 MHz at ss_cold), while the extra tail
units bring it back (24 units with 500/4 loads give 11.1 MHz). Halving the sense capacitors to
0.5 pF would add another 1.1 MHz, but it weakens the common-mode loop against gates that are now
four times larger, so they stay at 1 pF. The second integrator uses the same cell and gets
30 uA at tt in place of 20 uA, and the macro draws about 90 uW more at tt.

VOCM1 pulled down in reset on the bias cell
-------------------------------------------

With the transfer deck on the macro's bias, phases and reset drivers, VOCM1 sat at 0.047 V at tt
and 0.003 V at ss_cold from the bias start until the clocks started. While RST is high and no
phase has run, the amplifier inputs float (0.82 V and 0.61 V at tt), the input pair is nearly
off, the loads pull both outputs down, and the reset switches hand that pull to VOCM1, whose
buffer sources at most 2.5 uA. After CLK_EN, VOCM1 recovered to 0.25 V at tt and 0.11 V at
ss_cold by the release of RST and was still at 0.40 and 0.62 V at the end of the run, moved by
the steps themselves. The transfer error then read 1.77% at tt and 11.5% at ss_cold with the
former amplifier, the early steps being the worst. The amplifier cannot mend this. The reset
state of the amplifier inputs and the source strength of the VOCM1 buffer are open.

To separate the amplifier from VOCM1, scratch copies of the transfer run fed the first
integrator's VOCM1 pin from a 0.4 V source through 10 ohm, all else on the macro's own blocks.
They read 0.176% at tt and 0.150% at ss_cold with the resized amplifier, and 0.133% at tt with
the former one. A stiff VY as well left the tt figure at 0.176%. The largest errors are on the
full-scale steps (s = 2), so the larger pair and load capacitances cost more settling at tt than
the extra gain and current return. The sizing is therefore not closed for the transfer row.

Reset state of the first integrator
-----------------------------------

The note above is the R2 fault of the design review. The first integrator now ties each amplifier
input (Y) to VY and each X node to VOCM1 while RST is high, through minimum switches, so the pair
keeps its share of the tail and the reset switches of the outputs carry only the mismatch of tail
and loads. In the whole macro at tt (``system``, landed amplifier, former buffers) that current
was 0.8 to 1.0 uA a side during the bias wait, V1's common mode sat at VOCM1 from 6.8 us, and the
``cmfb`` count at tt fell from 29 cycles to 0. During the eight clocked reset cycles VOCM1 still
rose 26 mV above its unloaded level under the former buffers, and the refresh path took 15
cycles to carry V1's common mode back, so the settling time of V1's common mode read 0.4 us after
VALID. With the new reference buffers and refresh capacitors of 0.25 pF in place of 0.1 pF,
every level at tt is within 10 mV from 7.6 us after PD release, and ``cmfb`` reads 4 cycles
after a 20 mV VREFN step at RST release. At ss_cold the resized amplifier's load-gate precharge
misses its balance point. The first amplifier then holds VOCM1 near 0.12 to 0.39 V through the
bias wait, and the second integrator's common mode jumps 0.3 V when RST falls and takes 21 cycles
to return, because its 1 pF sense capacitors face about 32 pF of load gates. This stays open.

Transfer error on the macro's phases
------------------------------------

With the reset fixed and the reference buffers replaced, ``transfer`` on the macro's bias,
phases and reset drivers reads 0.177%, 0.147% and 0.216% at tt, ss_cold and ff_hot with the
resized amplifier, and 0.133%, 0.206% and 0.231% with the former one (the CI run, after the refresh capacitors went to 0.25 pF, read 0.181%, 0.161% and
0.228% with the resized amplifier). The error grows with the
step size (about 0.08% of a unit step for each unit of s at tt), so it acts as a gain error. The
former deck with ideal bias and ideal phases reads 0.102% at tt with the resized amplifier against
0.074% with the former one. About 0.075% of the tt figure therefore comes with the phase
generator's edges, whose early phases lead by 1.5 to 2 ns instead of the 3 ns the former deck
assumed, and about 0.03% with the larger amplifier. Neither part is resolved, and the row stays
in ``signoff/pending``. These are the first two recorded attempts at the row on the real bias
(16 tail units with 80/1 and 120/4, then 24 units with 120/1 and 500/4).

Gate-to-drain charge of the input pair
--------------------------------------

The transfer error that stayed after the reset and buffer fixes (0.181% at tt) was a gain error
of about 0.07% on every step, with the output landing short of its target. Reading V1 at the end
of PH1 showed where it came from. The prediction fell short by about 1.4% of each step, and by a
further 1% of the output level, the latter being the amplifier's finite gain. The step part is
charge that each output couples back to its own amplifier input through the pair's gate-to-drain
capacitance. In PH1 that charge takes a share of C_B's feedback, and in PH2 the output moves the
rest of the way and the same charge pulls X away from the virtual ground through C_H.

Three scratch runs of ``transfer`` at tt separated the causes:

- Output common mode raised to 0.5 V, which adds 2 dB of gain at the ends of the swing: 0.177%.
- C_A and C_B doubled, which halves the prediction's step error: 0.123%, with slower settling.
- Off PMOS devices cross-coupled from each input to the opposite output, drain and source tied:
  0.076% with the pair's width, and 0.014% with twice that width.

The pair's effective gate-to-drain charge is therefore about twice its drawn overlap. The
amplifier now carries the twice-width devices, and ``transfer`` reads 0.014%, 0.074% and 0.124%
at tt, ss_cold and ff_hot (scratch runs e5 and e7). This is the third recorded attempt at the row,
and the first that meets it.

Replica unit at a different drain voltage
-----------------------------------------

At ss_cold the first amplifier held VOCM1 near 0.13 V for most of the bias wait. The loads sank
44 uA a side against 41.4 uA from the pair, and the VOCM1 buffer, which sources at most seven
units (5.7 uA), supplied the difference through the reset switches. The tail units have only
0.22 V across them at 1.62 V, while the replica's unit had about 1 V, so the replica carried 8%
more than a tail unit and set the load gates too high. The replica unit now feeds the diode
through a copy of the input pair at the same current density, so its drain sits at the tail
voltage.

That was not enough alone. While VOCM1 rises, the outputs push about 0.2 uA into VBN through the
sense capacitors and the loads' gate-to-drain capacitance, and the loads take 12 times that on
top of the pair's current. A diode 5% wider than a twelfth of a load brought VOCM1 to its level
before the clocks start at ss_cold, and ``cmfb`` read 0 cycles there. In the whole macro at tt,
though, the same diode left the load gates 1 mV low when RST fell. With 1 pF of sense
capacitance against 32 pF of load gates, that became a 22 mV jump of V1's common mode, which the
0.25 pF refresh capacitors took 5 cycles to remove, so ``system`` printed no wake time at tt
(``v1_cm_settle_us`` 12.66 against VALID at 11.50) nor at ss_cold (11.88). Scratch runs of a
24-cycle ``cmfb`` copy with the input at +0.5 FS gave the largest excursion of V1's common mode
from RST release on:

- diode 5% wide, 0.25 pF refresh: 22 mV at tt;
- exact twelfth, 0.25 pF refresh: 5 mV at tt, 3 mV at ss_cold;
- exact twelfth, 0.5 pF refresh: 4 mV at tt, 1 mV at ss_cold;
- exact twelfth, 0.5 pF refresh and 2 pF sense capacitors: 3 mV at tt, 14 mV at ss_cold;
- diode 3% wide, 0.5 pF refresh: 10 mV at tt.

The 0.5 pF refresh capacitors, though, raised ``transfer`` at ss_cold from 0.074% to 0.266%: V1
still moved 125 uV in the last 10 ns before the read, against 37 uV with 0.25 pF. The diode is
therefore an exact twelfth again with the 0.25 pF refresh capacitors, whose 5 mV at tt and 3 mV
at ss_cold leave the common mode inside the 10 mV that ``system`` allows at VALID.

Second integrator's load gates charged by one unit
--------------------------------------------------

The second integrator's 21-cycle ``cm_settle`` at ss_cold had a plain cause. Its amplifier was the
first one, with 32 pF of load gates, which one VBP2 unit (0.8 uA at ss_cold) charges at 25 mV/us.
When RST fell, VBN had reached 0.50 of its 0.57 V, so the loads were weak and the common mode
jumped 0.3 V. The second integrator now has its own amplifier, ``sunwake_ota2``, with the same tail,
a 60/1 pair, 125/4 loads (8 pF of gates) and two replica units. ``cmfb`` then read 3 cycles at
ss_cold with the second integrator settled at release (scratch run e6).

First mismatch sweep
--------------------

The first run of ``make mismatch`` (cells of commit 03f837c) failed. The sweep configuration then
included the specification's limits, so every row without a bench in the sweep failed as well, and
the ``pm`` rows were judged at the three sign-off corners beside the sample rows. The sixteen
samples, run at low priority beside other benches, ran into the 30-minute time-out: 13 of 16
``transfer`` samples gave no value, and the three that finished read 0.024%, 0.036% and 0.036%. The
``pm`` post refused 10 of 16 samples, because the first loop's gain started at -176 degrees at 10
kHz. The six samples that gave values read 91.2 to 92.9 degrees for the first loop and 63.4 to 68.0
degrees for the buffers. The configuration now has its own tt corner, no specification limits and
patience = 4, so each run may take 120 minutes.

Loop-gain samples refused by a one-sided probe read-out
-------------------------------------------------------

We reran the ``pm`` bench of the sweep on commit c025d33 (``signoff sim benches/sweeps/mismatch.toml
pm --samples 16``, three cores). The post refused the same ten samples (3, 4, 5, 6, 7, 9, 11, 12, 13
and 14), each with one loop or both starting between -161 and -180 degrees at 10 kHz. The seeds are
fixed, so a sample's deck from that run reproduces its figures when ngspice is started with the
``.spiceinit`` that signoff writes (``set ngbehavior=hsa``). Without it the same deck gives other
figures.

The operating points of the refused samples are ordinary. Nothing has railed, the common mode is at
VOCM1 and the CMFB node sits on VBN:

=================  ========  ========  ========
Node, V            sample 1  sample 3  sample 5
=================  ========  ========  ========
pm verdict         accepted  refused   refused
V1P                0.366     0.451     0.433
V1N                0.398     0.344     0.350
VOCM1              0.386     0.402     0.396
CMFB               0.579     0.585     0.575
VBN                0.578     0.585     0.575
TAIL               1.326     1.317     1.319
YP and YN          0.209     0.189     0.206
VY                 0.210     0.190     0.207
V2P                0.186     0.250     0.300
V2N                0.278     0.211     0.187
=================  ========  ========  ========

The differential output is the amplifier's offset times its open-loop gain, because C_F gives no DC
feedback in the bench. The loads keep 4.8 to 6.3 uS and the pair 1.8 to 2.3 uS of output
conductance, so the amplifier has not turned into a latch either.

The fault is in the read-out of the probe. ``benches/pm.sp`` injects on both sides in opposite
phase, but its LOOP PROBES lines keep the P side alone (``v(xint1.ypa)`` and ``i(v.xint1.vloopp)``,
and likewise for the second loop). With matched halves the P side carries exactly the differential
half, and the nominal deck reads 91.2 degrees either way. Under mismatch, part of the injection
reaches the amplifier inputs as common mode. The differential loop shrinks the differential half at
the probe by its own gain, but nothing of that strength holds the common mode of the Y nodes, which
see only C_H, the gates and 1 Gohm to VY. With 1 V injected, the differential half at YPA is 10.3 to
10.7 mV in every sample, while the common mode ranges from +5 to -36 mV (-17 mV in sample 3, so YPA
reads -6.5 mV). Whenever the common mode outweighs the differential half, the P side changes sign
and the Tian formula returns a gain near -180 degrees. The accepted samples are skewed too (sample
13's second loop reads 103.4 degrees on the P side).

We added the N-side vectors to scratch copies of the sixteen decks and formed (P - N) / 2 of each of
the four probe quantities. Every sample then starts at -2 to -6 degrees:

======================  =================  =================
Loop                    margin, degrees    crossover, MHz
======================  =================  =================
first integrator        91.1 to 91.4       10.3 to 12.4
second integrator       90.2 to 90.9       11.0 to 14.8
======================  =================  =================

Each of the eight vectors of the deck is now the differential half, for example ``let int1_va =
(ac1.v(xint1.ypa) - ac1.v(xint1.yna)) / 2``, typed back to a voltage or a current so that the post
finds them. The post and ``sunwake/measure.py`` are unchanged, and the refusal in ``phase_margin``
did its job. The buffer probes are single-ended and not affected. With the mended deck, ``signoff
sim benches/sweeps/mismatch.toml pm --samples 16`` met both rows in every sample, 91.08 to 91.38
degrees for the first loop and 90.19 to 90.86 degrees for the second, and ``signoff sim
signoff/sunwake.toml pm --corner tt`` read 91.16 and 90.34 degrees as before.

Transfer time-outs
------------------

The ``transfer`` deck of sample 1, as signoff wrote it, ran alone under ngspice with the same
start-up file in 7.4 minutes on cores shared with the sweep and CI. It took 115,365 points at a
median step of 0.2 ns, the smallest step between 7.4 and 7.6 us was 0.18 ps, and the post read
0.0195% with the plates 2.09 and 1.94 ns after PH1 and PH2. The nominal deck, run beside it, kept
the same pace up to 10 us, where it was stopped. The time-outs of the first run were therefore
sixteen runs sharing the cores with other benches against a 30-minute limit, and not a crawl of the
circuit.

The "Timestep too small" stop at the step-table breakpoint (7.521875 us) seen at the 1.62 V
crossings is a different failure. It ends a run with an error within minutes, and sample 1 at tt
passed that breakpoint without trouble.

Mismatch sweep on commit c025d33
--------------------------------

``make mismatch`` was then run on commit c025d33 in its own worktree, on three cores beside CI. The
spec check took 2345 s, and its record is ``doc/sweeps/mismatch.rst``. All sixteen ``transfer``
samples finished and read 0.014% to 0.077% (sample 9) against 0.15%, so the row passed. The two
``pm`` rows gave no value, because the post refused samples 3, 4, 5, 6, 7, 9, 11, 12, 13 and 14 as
described above. The deck has since been mended (see above), and the record is not yet renewed
with a whole sweep.

First crossings sweep
---------------------

``make crossings`` was run on the schematic at commit 0d35183, in a fresh worktree limited to
three cores, and took 1338 s. Its record is ``doc/sweeps/crossings.rst``, and the crossings are
those of ``benches/sweeps/crossings.toml``. The loop margins, the common-mode settling and the
bias start met their rows at every crossing. ``transfer`` gave a figure at one crossing only,
``switch_stress`` missed at the two fast crossings at 1.98 V, and ``sleep`` did not run in the
sweep. The ``sleep`` figures below come from a separate run of that bench alone, described
further down.

========================  ======  ==========  =======  ==============  ==============
Figure (limit)            ss_hot  ff_hot_low  ff_cold  ss_cold_rc_low  ff_hot_rc_high
========================  ======  ==========  =======  ==============  ==============
transfer, % (0.15)        none    none        0.067    none            refused
pm_int1, deg (55)         91.56   90.93       90.96    91.74           91.01
pm_int2, deg (55)         91.60   90.76       89.48    92.08           90.41
pm_buffers, deg (55)      65.62   64.65       63.51    60.77           67.65
cm_settle, cycles (8)     3       2           0        2               2
bias_start, us (5)        1.32    0.84        1.85     1.31            1.07
sleep, uA (2)             0.092   0.324       0.148    0.080           0.646
switch_stress, V (1.98)   1.657   1.635       1.991    1.747           1.986
========================  ======  ==========  =======  ==============  ==============

Transfer runs stopped on a breakpoint at 1.62 V
-----------------------------------------------

At ss_hot, ff_hot_low and ss_cold_rc_low ngspice stopped at 7.521875 us with "Timestep too
small" (a step of 2.5e-22 s, reported on ``vtinn_src#branch``). That time is the first breakpoint
of the deck's step table, and the integrators are still in reset there. After the plate
breakpoint at 7446.175 ns (7424.875 ns plus ph1_at, which is 21.3 ns below 1.7 V), each of the
three runs took the usual 20, 40, 80 and 160 ps steps and then 377 steps of exactly 0.2 ns, which
end on 7521.875 ns. The summed time fell 1.5e-19 s short of the breakpoint, and the step left to
reach it is below the smallest that ngspice takes.

The sign-off corner ss_cold uses the same ph1_at and does not stop. ``signoff sim
signoff/sunwake.toml transfer --corner ss_cold`` was run on the same commit to check this. It
read 0.063%, and its steps after the plate breakpoint were shortened by PH1, which rises at
7443 ns there, so the grid missed the step table's breakpoint by 0.8 ps. At the three crossings
PH1 rises 3.6 to 11.5 ns earlier, the circuit is quiet at the plate breakpoint, and the steps
fall on the grid. The stop is a hazard of the deck and not of the circuit. Moving the step
table's breakpoints off the 0.2 ns grid (the table is only read at the read points) should
avoid it, but this was not tried and the deck is unchanged.

Transfer plate times fixed for the sign-off corners
---------------------------------------------------

The deck moves its plates at times that it picks from the supply alone (ph1_at and ph2_at), and
the post refuses a run whose plates move outside 1 to 4 ns after the phase edge. These times
hold at tt, ss_cold and ff_hot but not at the crossings, because the phase generator's delays
are kit inverters slewing MIM capacitors and move with process, temperature and the capacitor
corner. PH1 rose this long after the clock edge in the runs of the sweep:

==============  ===========  ========  ===============
Crossing        PH1, ns      deck, ns  plates after PH1
==============  ===========  ========  ===============
ss_hot          15.99        21.3      7.31 ns
ff_hot_low      9.73         21.3      13.57 ns
ff_cold         7.28         7.4       2.12 ns
ss_cold_rc_low  17.60        21.3      5.70 ns
ff_hot_rc_high  8.84         7.4       0.56 ns
==============  ===========  ========  ===============

At ff_hot_rc_high the post refused the run ("plates move 0.555 ns after PH1, outside 1 to 4
ns"). The three runs at 1.62 V would have been refused too, had ngspice finished them. Only
ff_cold fits the table, and it read 0.067%. Among the crossings, the ``transfer`` row can
therefore judge ff_cold alone. The plate times would have to follow the edges of each corner,
for example from a short run of the phase generator ahead of the deck, or from a table keyed on
process, temperature and capacitor corner as well as supply. The deck is unchanged.

Switch stress at the fast crossings
-----------------------------------

At ff_hot_rc_high ``stress`` read 1.986 V, gate to drain of xtop in the PH2 switch of the
negative pin, which is the open figure of the row at ff_hot. At ff_cold it read 1.991 V, gate to
source of xpgstart in the PH1 switch of the negative pin. About 1 ns after PH1 rises, while the
switch gate rises from 0.3 to 1.1 V and the pin dips by about 15 mV, BOT swings from 11 mV above
to 16 mV below VSSA, and CKF is already at 1.975 V. This is the turn-on dip of BOT described in
the stress notes above, on the kept cell and without any change to it. The phase lines also
overshoot more when cold (PH1B and PH2B reach up to 2.016 V at ff_cold and 2.007 V at
ff_hot_rc_high), although the worst moment is not on an overshoot. The crossings at 1.62 V read
1.635 to 1.747 V. The cause recorded for the row stands. With a limit equal to the highest
supply, a device with one terminal on each rail has no margin. Nothing was changed.

Where the switch stress comes from
----------------------------------

The switch cell had no junction for its isolated p-well. BOT now has the p-well to deep n-well
junction, and the deep n-well has its junction to the substrate. The deep n-well is tied to VDDA
through its n-well ring, because BOT never rises above 1.4 V and the substrate capacitance of the
well then sits on the supply and not on TOP. The sizes are those of a 4 um by 8 um p-well holding
xsw, xfollow, xpgstart, xpghold and the BOT tap. The junctions moved the readings by less than
0.4 mV, so they are not a cause:

===========  =========  ==========  ========================================================
Corner       before, V  after, V    worst pair after the change
===========  =========  ==========  ========================================================
ff_hot       1.98629    1.98628     xtop gate to drain (PG at 1.98436 V, gate at -1.92 mV)
ff_cold      1.99097    1.99089     xpgstart gate to source (CKF at 1.97461 V, BOT at -16.3 mV)
tt           1.82441    1.82410     xpgstart gate to source (CKF at 1.79376 V, BOT at -30.3 mV)
===========  =========  ==========  ========================================================

The ``stress`` post now prints the moment of the worst pair and its two terminal voltages, which
is where these figures come from. The tracking error one nanosecond before each phase falls did
not move (0.015 mV at ff_hot and 0.29 mV at tt). The whole macro at tt (``system``) read a mean
error of 0.78%, 387.2 uW and a wake time of 11.50 us with the junctions, the same figures as the
CI run without them.

Two mechanisms set the figure, and which one wins depends on the corner:

- At ff_hot the worst moment is the turn-on of the two PH2 switches, 13 ps before PH2 crosses
  mid-supply. CKF has reached 0.43 V and xpgstart has no channel yet, so its gate capacitance
  lifts PG 4.4 mV above VDDA while only the 0.5 um xpgoff holds PG to TOP. At the same moment
  CKBF falls through the gate of xmidoff and pulls MID, and through xgateoff the switch gate, to
  1.9 mV below VSSA. The 6.3 mV over VDDA then sits across xtop, xpgoff and xpghold, which all
  have PG against the gate. PG falls once xpgstart conducts.
- At ff_cold and at tt the worst moment comes about 0.93 ns after PH1 rises, in the PH1 switch of
  the negative pin (0.4 V input). The switch gate is rising fastest (1.0 to 1.15 V), and its
  charge leaves TOP through the boot capacitor, so the same current must enter BOT. It is drawn
  from VSSA through xbotdis, whose gate CKBF is already down to 0.86 V (ff_cold) or 0.87 V (tt),
  before xfollow takes BOT over from the pin. BOT dips 16.3 mV (ff_cold) or 30.3 mV (tt) below
  VSSA while CKF is within 5 to 6 mV of VDDA, and xpgstart has CKF on its gate and BOT on its
  source and bulk. The dip is larger at tt, but the supply is lower.

The phase lines add under 1 mV, since CKBF reaches 1.981 V at both fast corners, and the 5 to
10 mV above that comes from the switch itself. The CKF kick to 2.012 V (2.021 V before the
junctions) comes while the switch is on and BOT follows the 1.4 V input, so xpgstart sees only
about 0.6 V then and it is never the worst pair.

Nothing in the switch was changed for the row, which stays open. Meeting it would take a hold on
PG that outlasts the CKF edge, BOT held until xfollow has taken over, and phase lines that stay
within the rails, since the limit equals the highest supply.

The combined kit models give the p-well to deep n-well diode a series resistance of 900e-12 ohm,
which ngspice divides by the area in um2. With the resulting 28 pOhm, the diode current is
resolved only in steps of about 4 uA (it reads zero at 0.5 V forward, where the junction carries
25 nA), and the first run at ff_hot stopped with "Timestep too small" at 591 ns, as the PH2
switch on the positive pin settled. A bare diode driven through 5 kOhm by a 50 ps edge stops the
same way in a scratch deck, and runs through with rs = 0. The cell therefore carries a local
copy of the kit's card with rs = 0, as the kit's own noresistor variant of this diode has. Its
capacitance equals that of the kit's card to four digits at -40, 27 and 85 C (15.75 fF at 1 V
reverse at tt). The deep n-well to substrate diode keeps the kit's own subcircuit, since both its
ends are on supplies.

Sleep bench missing the sequencer netlist
-----------------------------------------

``benches/sleep.sp`` includes ``build/seq/sunwake_seq_gates.spice``, which ``make seq-gates``
builds, but the ``crossings`` target does not depend on it as ``system`` depends on ``seq``.
The worktree had no ``build/`` when the sweep started, so signoff found no such file when it
read the decks, and the row is an error in the record with no run behind it. The netlist was
built with ``make seq-gates`` while the sweep ran, too late for it. The bench was then run alone
at the five crossings (``signoff sim benches/sweeps/crossings.toml sleep``, 537 s on three
cores), outside the generated record. Every crossing held the row, with VALID high before PD,
low after it, and VDDA at 194 to 255 uA in conversion. The ``crossings`` and ``mismatch``
targets now depend on ``seq``, as ``system`` does.

Plate times from a first pass
-----------------------------

The two notes above share one cause. The deck picked ph1_at and ph2_at from the supply, while
the phase generator's delays follow process, temperature and the MIM corner as well, so at four
of the five crossings the plates moved 0.56 to 13.57 ns after the phase edge instead of 2 ns.
Where the circuit was quiet after a late plate breakpoint, the 0.2 ns steps from it ran exactly
onto the next breakpoint of the step table and ngspice stopped.

The deck now runs twice in one ngspice session:

- A first transient of the same deck to 7.7 us, past the first PH1 and the PH2 after it, with
  the tt delays as defaults.
- ``meas`` reads both 50% rises of the macro's own ``sunwake_phases`` at the run's corner.
  Each delay is rounded to 0.05 ns plus whole 0.2 ns steps and set with ``alterparam``.
- After ``reset`` the main transient runs with every plate 2 ns after the measured edge, to
  within the 0.1 ns of the rounding. If either edge is missing, no main pass runs and the post
  finds no raw file.

The step table now changes with the PH1 plates of its cycle, on the same breakpoints, so it
adds none of its own. After a breakpoint ngspice restarts with steps of 20, 40, 80 and 160 ps,
so in a quiet stretch its points lie 0.3 ns plus whole 0.2 ns steps after it. The rounding
keeps every gap between a plate breakpoint and its neighbours (clock edges, the other plates,
the RST edge) at least 37.5 ps off that grid. ``benches/gen/transfer_plates.py`` checks this for
every rounded delay from 4 to 40 ns (PH1) and 198 to 240 ns (PH2), and writes no deck if a gap
is closer than 20 ps. The check flags the gap of 75.7 ns from 7446.175 to 7521.875 ns that
stopped the three 1.62 V crossings. The control edges of ``benches/support/macro.inc`` sit
0.5 ns into a clock edge, where the clock and the phase generator are switching, and were left
as they are.

With the plates now set from the measurement, the post's window for the plate lag is 1.5 to
2.5 ns instead of 1 to 4 ns. ``signoff sim signoff/sunwake.toml transfer`` gave:

=========  ===================  ===============  ============  ============
Corner     edges, ns after CLK  plate lags, ns   former error  error
=========  ===================  ===============  ============  ============
tt         9.85 and 201.05      1.92 and 2.04    0.015%        0.0151%
ss_cold    21.25 and 206.85     2.02 and 2.08    0.063%        0.0629%
ff_hot     7.45 and 199.45      2.09 and 1.93    0.134%        0.1336%
=========  ===================  ===============  ============  ============

The edges are the rounded delays of the first pass. At the sign-off corners the former table
was within 0.1 ns of them, so the figures did not move. Each run took 7.4 to 8.5 minutes on
cores shared with other runs, the first pass included.

A scratch copy of the deck that moves every plate 5 ns later than the measured edge stands for
a DAC or drive whose edges trail the phases. At tt the post refused it ("plates move 6.916 ns
after PH1, outside 1.5 to 2.5 ns"). Read without the lag check, the same run gives 0.0148%,
so the error figure alone would not catch late plates at tt. The lag check is what guards the
bench's timing.

Crossings sweep on the mended transfer deck
-------------------------------------------

The sweep of ``benches/sweeps/crossings.toml`` was run again on commit f3bc099, with the
sequencer netlist built first and three cores (``signoff run benches/sweeps/crossings.toml -j 3``,
then ``python3 -m sunwake.sweeps``, as ``make crossings`` does). It took 2798 s, and its record is
``doc/sweeps/crossings.rst``. ``transfer`` now gives a figure at every crossing, and no run
stopped on a breakpoint:

==============  ===================  ===============  ==========
Crossing        edges, ns after CLK  plate lags, ns   transfer
==============  ===================  ===============  ==========
ss_hot          16.05 and 204.25     2.06 and 2.01    0.068%
ff_hot_low      9.65 and 200.85      1.92 and 2.03    0.099%
ff_cold         7.25 and 199.45      1.97 and 1.91    0.067%
ss_cold_rc_low  17.65 and 205.05     2.05 and 1.96    0.0094%
ff_hot_rc_high  8.85 and 200.25      2.01 and 2.06    0.062%
==============  ===================  ===============  ==========

The other rows read as in the first sweep, and ``sleep`` ran this time (0.080 to 0.646 uA).
``switch_stress`` still misses at ff_cold (1.991 V) and ff_hot_rc_high (1.986 V), for the cause
given in the stress notes above. No circuit was changed.
