* Written by benches/gen/wired_cells.py from cells/sunwake_int1.spice: a bench copy with the first drawing's wire loads.
.subckt sunwake_int1_wired TINP TINN TAP TAN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VOCM1 VY VBP1 VDDA VSSA

* PH1 predicts the next output through C_A and C_B while X is held at VOCM1, so C_H
* stores the amplifier input error and C_in samples VIN against X.
* PH2 integrates C_in into C_F through X, which C_H turns into the virtual ground at
* VOCM1 with the amplifier input near VY. C_A samples VIN and C_B the output against VY.
* Every PH1 switch here opens on PH1E. The prediction is then frozen before the input
* switches and the second integrator's sampling switches open on PH1 and kick V1.

* AMPLIFIER
xota YN YP OUTP OUTN VOCM1 VBP1 PH1 PH1B PH2 PH2B RST RSTB VDDA VSSA sunwake_ota_wired ; 120 uA tail from VBP1

* CAPACITORS P SIDE
xcinp00 TINP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in 1.5 pF
xcinp01 TINP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinp02 TINP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinp03 TINP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinp04 TINP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinp05 TINP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcfp00 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F 10.5 pF, k = 1/7
xcfp01 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp02 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp03 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp04 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp05 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp06 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp07 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp08 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp09 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp10 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp11 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp12 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp13 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp14 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp15 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp16 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp17 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp18 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp19 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp20 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp21 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp22 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp23 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp24 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp25 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp26 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp27 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp28 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp29 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp30 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp31 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp32 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp33 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp34 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp35 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp36 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp37 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp38 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp39 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp40 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfp41 FP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xchp00 YP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H 1 pF
xchp01 YP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H unit
xchp02 YP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H unit
xchp03 YP XP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H unit
xcap00 TAP AP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_A 0.25 pF
xcbp00 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B 1.75 pF, k = 1/7
xcbp01 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbp02 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbp03 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbp04 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbp05 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbp06 BP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit

* PREDICTION SWITCHES P SIDE
xsxp XP PH1E VOCM1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens first, sets the charge on X
xsayp AP PH1E YP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; C_A onto the amplifier input
xsbyp BP PH1E YP VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; C_B in the loop, low series R

* INTEGRATION SWITCHES P SIDE
xsfxp FP PH2 XP VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; C_F in the loop, low series R
xsavp AP PH2E VY VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C_A plate to VY
xsbvp BP PH2E VY VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; C_B plate to VY

* RESET P SIDE
* The phases are stopped for most of the reset, so X and the amplifier input are pinned to their
* operating levels. Left floating, they let the pair steer the tail away and the loads pull the
* outputs to ground against the reset switches and the VOCM1 buffer.
xrfp FP RST OUTP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clears C_F
xrxp XP RST VOCM1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; X to VOCM1
xryp YP RST VY VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, on the amplifier input

* CAPACITORS N SIDE
xcinn00 TINN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in 1.5 pF
xcinn01 TINN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinn02 TINN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinn03 TINN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinn04 TINN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcinn05 TINN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_in unit
xcfn00 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F 10.5 pF, k = 1/7
xcfn01 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn02 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn03 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn04 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn05 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn06 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn07 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn08 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn09 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn10 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn11 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn12 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn13 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn14 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn15 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn16 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn17 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn18 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn19 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn20 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn21 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn22 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn23 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn24 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn25 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn26 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn27 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn28 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn29 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn30 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn31 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn32 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn33 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn34 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn35 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn36 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn37 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn38 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn39 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn40 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xcfn41 FN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_F unit
xchn00 YN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H 1 pF
xchn01 YN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H unit
xchn02 YN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H unit
xchn03 YN XN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_H unit
xcan00 TAN AN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_A 0.25 pF
xcbn00 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B 1.75 pF, k = 1/7
xcbn01 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbn02 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbn03 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbn04 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbn05 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit
xcbn06 BN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_B unit

* PREDICTION SWITCHES N SIDE
xsxn XN PH1E VOCM1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens first, sets the charge on X
xsayn AN PH1E YN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; C_A onto the amplifier input
xsbyn BN PH1E YN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; C_B in the loop, low series R

* INTEGRATION SWITCHES N SIDE
xsfxn FN PH2 XN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; C_F in the loop, low series R
xsavn AN PH2E VY VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C_A plate to VY
xsbvn BN PH2E VY VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; C_B plate to VY

* RESET N SIDE
xrfn FN RST OUTN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clears C_F
xrxn XN RST VOCM1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; X to VOCM1
xryn YN RST VY VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, on the amplifier input

* WIRE LOADS
cwirexp XP VSSA 0.362p ; XP
cwirexn XN VSSA 0.3684p ; XN
cwirefp FP VSSA 0.2439p ; FP
cwirefn FN VSSA 0.2377p ; FN
.ends
