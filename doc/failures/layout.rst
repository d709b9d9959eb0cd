First-integrator core: failures met while drawing
=================================================

Wire loads in the schematic
---------------------------

LVS refused the estimated wire-load capacitors of ``sunwake_int1`` and ``sunwake_ota`` as ideal
elements. They are removed from both cells, and the extracted netlist carries the real wiring
capacitance (6.5 pF in all).

DRC against the MIM plates
--------------------------

The first script ran metal 3 within 1.34 um of a MIM top plate and 1.2 um of a bottom plate
(capm.11, capm.2b_a) and left notches in wide metal 3 (met3.3d). The plate taps moved to the far
edge of each plate and the top-plate tab sits 1.6 um below the capacitor.

Latch-up spacing of the load fingers
------------------------------------

Load fingers 50 um wide put n-diffusion more than 15 um from a tap (LU.2). The loads are drawn
in 25 um fingers.

Replica source split in two fingers
-----------------------------------

Drawing the replica's bias unit as two 2 um fingers gave an 8.3% error on the first transfer step
in a run of the schematic with the layout's finger widths, against 0.108% with one 4 um finger.
The unit is drawn as one finger, like the tail units.

Couplings in the first drawing
------------------------------

The first extracted core gave 119% transfer error. Shielded stripes and buses, P and N bottom
plates facing each other, VSSA lines between the drops and moved C_B units brought it to 0.77%,
and with the present amplifier (neutralization and replica pair drawn) and VSSA shields between
facing plate tabs it read 0.866%, 0.304% and 1.211% at tt, ss_cold and ff_hot.

Charge onto the floating amplifier input
----------------------------------------

Y floats through PH2 on C_H, and F floats through PH1 and follows the output by the whole step.
A capacitance C onto Y from any net that moves between the fall of PH1E and the end of PH2 leaves
C times its move divided by C_H on X, and the integrator keeps it. F moves in that window, and so
do the TIN and TA plates. A capacitance from a moving net onto X or F acts as a piece of C_in or
C_F instead.

We found it by editing copies of the extracted netlist and running `transfer` at tt. With every
extracted capacitor removed the core reads 0.017%. Removing only the 25 fF between the F and Y
nets takes 0.866% to 0.312%. Their difference, seen from the differential signal, was 2.3 fF:

- the FN drop ran beside the YN drop with only an empty slot between (12.7 fF),
- the C_F columns next to the centre faced C_H units of the other side (1.7 to 2.9 fF a pair),
- the C_F switches stood next to the C_B and C_A switches on Y in the row above channel A.

Both F drops now sit at the array end, where no Y bus or drop runs beside them, two dummy columns
part each C_F block from the centre, and the C_F switches start the row with the X and VY switches
between them and the switches on Y. The differential coupling from F onto Y is 0.014 fF. The CI
run of commit 421fe66 gives 0.385%, 0.984% and 0.284% at tt, ss_cold and ff_hot. The error at
ss_cold went up because the F coupling had made every step too large, which hid the settling
shortfall below.

The row is still open, for two causes that the same method shows:

- The loop settles too slowly. V1 settles with a 23.9 ns time constant in PH2 at tt (26 ns at
  ss_cold), against 14.7 ns with no wiring capacitance, and still moves 0.25 mV (0.8 mV at
  ss_cold) in the last 20 ns before the read. The ground capacitance of the outputs (0.68 and
  0.82 pF), of Y (0.20 pF a side) and of X and F (0.31 and 0.21 pF) each add about 2 ns.
- 1.9 fF reaches X and F from the TA plates, because the C_F lanes of the centre column run over
  the C_A unit. It gives 0.1% to 0.25% on the steps where TA moves other than TIN.

Runs on edited copies of the new extraction at tt show what the next drawing needs. An ideal
extra 1 pF on C_H a side gives a 18.2 ns time constant and 0.213%, and 50% more tail current
18.0 ns and 0.283%, which the active-power limit does not allow (12 uW are left at tt). C_H of
eight units drawn in the dummy columns reads 0.378% when its extra Y lanes cross the TA buses
of one side only, which brings 0.5 fF from TA onto Y, and 0.214% when each Y net crosses them
equally. Moving the C_A unit out of the C_F column took the TA coupling onto X and F from 1.9 to
-0.7 fF, which read 0.597% with C_H of four units and 0.234% with eight. The errors then moved
from the small steps to the full-scale ones, at 0.1 to 0.15 mV of V1 per fF, so no single value
of that coupling clears every step, and another error of about 0.1% on the full-scale steps is
left whose source is not found yet. These scratch runs were made from copies of the script and
are not in the repository.

Wire loads on the schematic
---------------------------

The schematic was centred with no room for wiring. The bench copies in ``benches/wired/`` add
the first drawing's ground capacitance to the schematic, the sum of its extracted wire
capacitors from each net to VSSA (1.58 pF on the P side and 1.75 pF on the N side, over the
outputs, X, F and the amplifier inputs). ``make wired`` ran ``transfer`` on them at commit
72e018f, and ``transfer`` ran on the plain schematic at tt at the same commit. The PH2 time
constant and the feedback factor are those that the transfer post prints. The other schematic
figures and the extracted ones are the same post on the raw files of the CI run of commit
7637622.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error, schematic / wired / extracted (%)
     - PH2 time constant (ns)
     - Feedback factor
   * - tt
     - 0.015 / 0.178 / 0.385
     - 14.8 / 21.3 / 23.8
     - 0.466 / 0.394 / 0.378
   * - ss_cold
     - 0.063 / 0.510 / 0.984
     - 17.4 / 24.0 / 26.6
     - 0.493 / 0.423 / 0.406
   * - ff_hot
     - 0.134 / 0.137 / 0.284
     - 12.9 / 19.2 / 21.6
     - 0.433 / 0.361 / 0.346

The ground capacitance alone gives 72% of the extracted core's rise in time constant at every
corner, and about half of its error at tt and ss_cold. At ff_hot the error hardly moves, so most
of the extracted core's error there has another cause, such as the TA coupling above. A redesign
of the amplifier and C_H must read 0.10% or less on the wired copies at every corner before it is
drawn.
