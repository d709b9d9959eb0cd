* Written by benches/gen/probed_cells.py from cells/sunwake_int2.spice: a bench copy with loop probes.
.subckt sunwake_int2_probed V1P V1N FBP FBN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VOCM2 VY VBP2 VDDA VSSA

* AMPLIFIER
xota GNA GPA OUTP OUTN VOCM2 VBP2 PH1 PH1B PH2 PH2B RST RSTB VDDA VSSA sunwake_ota2 ; 30 uA tail from VBP2
vloopn GNA GN 0
vloopp GPA GP 0

* SAMPLING PLATES SHORTED IN PH2
* Shorting the two C_S2 top plates passes only the differential V1 and keeps its common mode.
xsshort SP PH2 SN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; near 0.4 V, plenty of overdrive

* CAPACITORS P SIDE
xcsp0 SP QP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_S2 0.5 pF
xcsp1 SP QP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_S2 unit
xcip00 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 2.7 pF, a2 = 5/27
xcip01 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip02 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip03 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip04 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip05 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip06 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip07 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip08 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip09 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcip10 GP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; trims C_I2 to 2.7 pF
xcfbp FBP RP sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84 ; C_FB2 0.05 pF, c2 = 1/27

* PH1 SWITCHES P SIDE
* These open on the late PH1, after the first integrator has frozen its prediction on
* PH1E, because their charge kick on V1 would otherwise land in its C_H.
xssp SP PH1 V1P VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; V1 up to 0.6 V
xsqp QP PH1 VY VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C_S2 plate to VY
xsrp RP PH1 VY VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small capacitor

* PH2 SWITCHES P SIDE
xsqgp QP PH2 GP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; in the loop, low series R
xsrgp RP PH2 GP VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small capacitor

* RESET P SIDE
* The summing node goes to VY while the amplifier pins the output to VOCM2, so C_I2
* starts with equal charge on both sides and the input common mode at VY.
xrgp GP RST VY VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears C_I2

* CAPACITORS N SIDE
xcsn0 SN QN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_S2 0.5 pF
xcsn1 SN QN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_S2 unit
xcin00 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 2.7 pF, a2 = 5/27
xcin01 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin02 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin03 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin04 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin05 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin06 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin07 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin08 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin09 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C_I2 unit
xcin10 GN OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; trims C_I2 to 2.7 pF
xcfbn FBN RN sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84 ; C_FB2 0.05 pF, c2 = 1/27

* PH1 SWITCHES N SIDE
xssn SN PH1 V1N VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; V1 up to 0.6 V
xsqn QN PH1 VY VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C_S2 plate to VY
xsrn RN PH1 VY VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small capacitor

* PH2 SWITCHES N SIDE
xsqgn QN PH2 GN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; in the loop, low series R
xsrgn RN PH2 GN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small capacitor

* RESET N SIDE
xrgn GN RST VY VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears C_I2

* WIRE LOADS
cw_v1p V1P VSSA 10f
cw_v1n V1N VSSA 10f
cw_fbp FBP VSSA 5f
cw_fbn FBN VSSA 5f
cw_outp OUTP VSSA 10f
cw_outn OUTN VSSA 10f
cw_ph1 PH1 VSSA 10f
cw_ph1b PH1B VSSA 5f
cw_ph1e PH1E VSSA 5f
cw_ph1eb PH1EB VSSA 2f
cw_ph2 PH2 VSSA 10f
cw_ph2b PH2B VSSA 5f
cw_ph2e PH2E VSSA 2f
cw_ph2eb PH2EB VSSA 2f
cw_rst RST VSSA 5f
cw_rstb RSTB VSSA 5f
cw_vocm2 VOCM2 VSSA 10f
cw_vy VY VSSA 10f
cw_vbp2 VBP2 VSSA 5f
cw_sp SP VSSA 5f
cw_sn SN VSSA 5f
cw_qp QP VSSA 5f
cw_qn QN VSSA 5f
cw_gp GP VSSA 10f
cw_gn GN VSSA 10f
cw_rp RP VSSA 3f
cw_rn RN VSSA 3f
.ends
