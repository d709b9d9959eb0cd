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
facing plate tabs it reads 0.866% at tt. Removing the couplings from the outputs to X and Y from
the extracted netlist changed the figure by only 0.007%, and 200 fF from each F node to ground on
the schematic added 0.015%. The cause is not found, and the row stays open for the extracted core.
