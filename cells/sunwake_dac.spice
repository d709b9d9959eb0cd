.subckt sunwake_dac D PH1 PH2 VREFP VREFN TINP TINN TAP TAN FBP FBN VDDD VSSD

* DELAYED PHASES
* Each enable also waits for a copy of its phase delayed by an inverter slewing a MIM, so a
* plate switch closes well after the integrator switches on the other plates of its capacitors.
* A NAND delay alone gave 0.19 ns at ff_hot. The phase itself still opens the switch at once.
xd1inv PH1 VSSD VSSD VDDD VDDD PH1S sky130_fd_sc_hd__inv_1
xd1cap PH1S VSSD sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 0.4 pF, 1.5 ns at ff_hot
xd1out PH1S VSSD VSSD VDDD VDDD PH1D sky130_fd_sc_hd__inv_1
xd2inv PH2 VSSD VSSD VDDD VDDD PH2S sky130_fd_sc_hd__inv_1
xd2cap PH2S VSSD sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 0.4 pF, 1.5 ns at ff_hot
xd2out PH2S VSSD VSSD VDDD VDDD PH2D sky130_fd_sc_hd__inv_1

* SWITCH ENABLES
* A switch is enabled only while its own phase is high, and D moves only while both phases are
* low, so VREFP never meets VREFN. Names give the phase and the data level that closes the switch.
xdinv D VSSD VSSD VDDD VDDD DB sky130_fd_sc_hd__inv_1
xp2d PH2D PH2 D VSSD VSSD VDDD VDDD P2D_B sky130_fd_sc_hd__nand3_1
xp2db PH2D PH2 DB VSSD VSSD VDDD VDDD P2DB_B sky130_fd_sc_hd__nand3_1
xp1d PH1D PH1 D VSSD VSSD VDDD VDDD P1D_B sky130_fd_sc_hd__nand3_1
xp1db PH1D PH1 DB VSSD VSSD VDDD VDDD P1DB_B sky130_fd_sc_hd__nand3_1
xn2d PH2D PH2 D VSSD VSSD VDDD VDDD N2D sky130_fd_sc_hd__and3_1
xn2db PH2D PH2 DB VSSD VSSD VDDD VDDD N2DB sky130_fd_sc_hd__and3_1
xn1d PH1D PH1 D VSSD VSSD VDDD VDDD N1D sky130_fd_sc_hd__and3_1
xn1db PH1D PH1 DB VSSD VSSD VDDD VDDD N1DB sky130_fd_sc_hd__and3_1

* C_IN PLATES, PH2
xtinp_p TINP P2D_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 pF in a few ns
xtinp_n TINP N2DB VREFN VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF in a few ns
xtinn_p TINN P2DB_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 pF in a few ns
xtinn_n TINN N2D VREFN VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF in a few ns

* C_A PLATES, PH1
xtap_p TAP P1D_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 pF
xtap_n TAP N1DB VREFN VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.25 pF
xtan_p TAN P1DB_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 pF
xtan_n TAN N1D VREFN VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.25 pF

* C_FB2 PLATES, BOTH PHASES
* With D = 1, FBP goes to VREFN in PH1 and to VREFP in PH2. FBN is the mirror.
xfbp_p2 FBP P2D_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.05 pF
xfbp_p1 FBP P1DB_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.05 pF
xfbp_n1 FBP N1D VREFN VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.05 pF
xfbp_n2 FBP N2DB VREFN VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.05 pF
xfbn_p1 FBN P1D_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.05 pF
xfbn_p2 FBN P2DB_B VREFP VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.05 pF
xfbn_n2 FBN N2D VREFN VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.05 pF
xfbn_n1 FBN N1DB VREFN VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.05 pF

* WIRE LOADS
cw_d D VSSD 5f
cw_db DB VSSD 5f
cw_ph1 PH1 VSSD 10f
cw_ph2 PH2 VSSD 10f
cw_ph1s PH1S VSSD 2f
cw_ph1d PH1D VSSD 5f
cw_ph2s PH2S VSSD 2f
cw_ph2d PH2D VSSD 5f
cw_p2d_b P2D_B VSSD 5f
cw_p2db_b P2DB_B VSSD 5f
cw_p1d_b P1D_B VSSD 5f
cw_p1db_b P1DB_B VSSD 5f
cw_n2d N2D VSSD 5f
cw_n2db N2DB VSSD 5f
cw_n1d N1D VSSD 5f
cw_n1db N1DB VSSD 5f
cw_vrefp VREFP VSSD 10f
cw_vrefn VREFN VSSD 10f
cw_tinp TINP VSSD 10f
cw_tinn TINN VSSD 10f
cw_tap TAP VSSD 5f
cw_tan TAN VSSD 5f
cw_fbp FBP VSSD 2f
cw_fbn FBN VSSD 2f
.ends
