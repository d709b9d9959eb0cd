.subckt sunwake_phases CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP VDDD VSSD

* CLOCK GATES
* Each phase has its own gate, latched in the opposite clock half, so EN can move at any time
* without a runt phase.
xclkinv CLK VSSD VSSD VDDD VDDD CLKB sky130_fd_sc_hd__inv_1
xgate1 CLK EN VSSD VSSD VDDD VDDD G1 sky130_fd_sc_hd__dlclkp_1
xgate2 CLKB EN VSSD VSSD VDDD VDDD G2 sky130_fd_sc_hd__dlclkp_1
xg1inv G1 VSSD VSSD VDDD VDDD G1B sky130_fd_sc_hd__inv_1
xg2inv G2 VSSD VSSD VDDD VDDD G2B sky130_fd_sc_hd__inv_1

* NON-OVERLAP
* An early phase starts only after the other late phase has been low for its feedback delay.
xnor1 G1B F2 VSSD VSSD VDDD VDDD A1 sky130_fd_sc_hd__nor2_1
xnor2 G2B F1 VSSD VSSD VDDD VDDD A2 sky130_fd_sc_hd__nor2_1
xfb1 P1 F1 VDDD VSSD sunwake_phases_delay_short
xfb2 P2 F2 VDDD VSSD sunwake_phases_delay_long

* LATE PHASES
* The late phase rises with the early one and falls one short delay later.
xlate1 A1 A1D VDDD VSSD sunwake_phases_delay_short
xlate2 A2 A2D VDDD VSSD sunwake_phases_delay_short
xor1 A1 A1D VSSD VSSD VDDD VDDD P1 sky130_fd_sc_hd__or2_2
xor2 A2 A2D VSSD VSSD VDDD VDDD P2 sky130_fd_sc_hd__or2_2

* LINE DRIVERS
xph1 P1 VSSD VSSD VDDD VDDD PH1 sky130_fd_sc_hd__buf_4
xph1b P1 VSSD VSSD VDDD VDDD PH1B sky130_fd_sc_hd__inv_4
xph1e A1 VSSD VSSD VDDD VDDD PH1E sky130_fd_sc_hd__buf_4
xph1eb A1 VSSD VSSD VDDD VDDD PH1EB sky130_fd_sc_hd__inv_4
xph2 P2 VSSD VSSD VDDD VDDD PH2 sky130_fd_sc_hd__buf_4
xph2b P2 VSSD VSSD VDDD VDDD PH2B sky130_fd_sc_hd__inv_4
xph2e A2 VSSD VSSD VDDD VDDD PH2E sky130_fd_sc_hd__buf_4
xph2eb A2 VSSD VSSD VDDD VDDD PH2EB sky130_fd_sc_hd__inv_4

* COMPARATOR CLOCK
* CMP is high from a short delay after the late PH2 falls to the end of the gated clock high, so
* the DAC's PH2 switches are open before D moves, CMP falls a few ns before PH2 rises, and it
* stays low while EN is low.
xcmpdelay P2 P2D VDDD VSSD sunwake_phases_delay_strobe
xcmpinv P2D VSSD VSSD VDDD VDDD P2DB sky130_fd_sc_hd__inv_1
xcmp P2DB G1 VSSD VSSD VDDD VDDD CMP sky130_fd_sc_hd__and2_2

* WIRE LOADS
cw_clk CLK VSSD 10f
cw_en EN VSSD 10f
cw_clkb CLKB VSSD 5f
cw_g1 G1 VSSD 5f
cw_g2 G2 VSSD 5f
cw_g1b G1B VSSD 5f
cw_g2b G2B VSSD 5f
cw_a1 A1 VSSD 5f
cw_a2 A2 VSSD 5f
cw_f1 F1 VSSD 5f
cw_f2 F2 VSSD 5f
cw_a1d A1D VSSD 5f
cw_a2d A2D VSSD 5f
cw_p1 P1 VSSD 5f
cw_p2 P2 VSSD 5f
cw_ph1 PH1 VSSD 20f
cw_ph1b PH1B VSSD 20f
cw_ph1e PH1E VSSD 20f
cw_ph1eb PH1EB VSSD 20f
cw_ph2 PH2 VSSD 20f
cw_ph2b PH2B VSSD 20f
cw_ph2e PH2E VSSD 20f
cw_ph2eb PH2EB VSSD 20f
cw_p2d P2D VSSD 2f
cw_p2db P2DB VSSD 2f
cw_cmp CMP VSSD 10f
.ends

* DELAY ELEMENTS
* A kit inverter slewing a MIM capacitor gives a delay of a few ns in four devices, where a chain
* of kit delay cells needs about forty and puts an edge on the time axis for every stage. The
* second inverter restores the edge.
.subckt sunwake_phases_delay_short A X VDDD VSSD
xi1 A VSSD VSSD VDDD VDDD N1 sky130_fd_sc_hd__inv_1
xc1 N1 VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; about 0.2 pF, 1 ns at tt
xi2 N1 VSSD VSSD VDDD VDDD X sky130_fd_sc_hd__inv_1
cw_n1 N1 VSSD 2f
cw_x X VSSD 2f
.ends

.subckt sunwake_phases_delay_long A X VDDD VSSD
xi1 A VSSD VSSD VDDD VDDD N1 sky130_fd_sc_hd__inv_1
xc1 N1 VSSD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; about 0.8 pF, 6 ns at tt
xi2 N1 VSSD VSSD VDDD VDDD X sky130_fd_sc_hd__inv_1
cw_n1 N1 VSSD 2f
cw_x X VSSD 2f
.ends

.subckt sunwake_phases_delay_strobe A X VDDD VSSD
xi1 A VSSD VSSD VDDD VDDD N1 sky130_fd_sc_hd__inv_1
xc1 N1 VSSD sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; about 0.4 pF, 2 ns at tt
xi2 N1 VSSD VSSD VDDD VDDD X sky130_fd_sc_hd__inv_1
cw_n1 N1 VSSD 2f
cw_x X VSSD 2f
.ends
