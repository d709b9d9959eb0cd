.subckt sunwake_ota2 INP INN OUTP OUTN VOCM VBP CK1 CK1B CK2 CK2B RST RSTB VDDA VSSA

* TAIL
xtail00 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail01 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail02 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail03 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail04 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail05 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail06 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail07 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail08 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail09 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail10 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail11 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail12 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail13 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail14 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail15 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail16 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail17 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail18 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail19 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail20 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail21 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail22 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xtail23 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit

* INPUT PAIR
* The n-well rides on TAIL to keep the threshold low with the inputs at 0.2 V.
xinp OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; moderate inversion at a quarter of the first tail
xinn OUTP INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; moderate inversion at a quarter of the first tail

* LOADS
xloadp OUTP CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58 ; a quarter of the first loads, 8 pF of gates in all
xloadn OUTN CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58 ; a quarter of the first loads, 8 pF of gates in all

* LOAD GATE REPLICA
* Two bias units into a sixth of a load give the nominal CMFB node level, through a copy of the
* input pair at the same current density. Two units charge the load gates within the reset at
* ss_cold, where one unit is 0.8 uA.
xrepsrc0 RTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xrepsrc1 RTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xrepinp VBN INP RTAIL RTAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a twelfth of a pair device on each input
xrepinn VBN INN RTAIL RTAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a twelfth of a pair device on each input
xrepdio VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20.83 l=4 ad=6.04 as=6.04 pd=42.24 ps=42.24 ; a sixth of a load
xcvbn VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; steadies VBN against refresh kicks

* CMFB SENSE CAPACITORS
xcsp OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF against 8 pF of load gates
xcsn OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF against 8 pF of load gates

* CMFB REFRESH CAPACITORS
xcrp RPO RPI sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, corrects a quarter of the CM error a cycle
xcrn RNO RNI sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, corrects a quarter of the CM error a cycle

* REFRESH IN CK1
xrpo1 RPO CK1 VOCM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrno1 RNO CK1 VOCM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
* The load gate sits near 0.6 V, so these are transmission gates.
xrpi1n RPI CK1 VBN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrpi1p RPI CK1B VBN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the n side for balance
xrni1n RNI CK1 VBN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrni1p RNI CK1B VBN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the n side for balance

* TRANSFER IN CK2
xrpo2 RPO CK2 OUTP VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrno2 RNO CK2 OUTN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrpi2n RPI CK2 CMFB VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrpi2p RPI CK2B CMFB VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the n side for balance
xrni2n RNI CK2 CMFB VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, only 0.25 pF to move
xrni2p RNI CK2B CMFB VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the n side for balance

* PRECHARGE IN RESET
* RST pins both outputs to VOCM and the load gate to the replica, so the sense
* capacitors hold their nominal charge when the clocks start.
xrstop OUTP RST VOCM VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; few mV drop at load mismatch
xrston OUTN RST VOCM VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; few mV drop at load mismatch
xrstgn CMFB RST VBN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges the load gates
xrstgp CMFB RSTB VBN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; charges the load gates

* WIRE LOADS
cw_inp INP VSSA 10f
cw_inn INN VSSA 10f
cw_outp OUTP VSSA 15f
cw_outn OUTN VSSA 15f
cw_vocm VOCM VSSA 10f
cw_vbp VBP VSSA 15f
cw_ck1 CK1 VSSA 5f
cw_ck1b CK1B VSSA 5f
cw_ck2 CK2 VSSA 5f
cw_ck2b CK2B VSSA 5f
cw_rst RST VSSA 5f
cw_rstb RSTB VSSA 5f
cw_tail TAIL VSSA 15f
cw_cmfb CMFB VSSA 10f
cw_vbn VBN VSSA 5f
cw_rtail RTAIL VSSA 3f
cw_rpo RPO VSSA 3f
cw_rpi RPI VSSA 3f
cw_rno RNO VSSA 3f
cw_rni RNI VSSA 3f
.ends
