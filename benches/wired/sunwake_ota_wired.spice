* Written by benches/gen/wired_cells.py from cells/sunwake_ota.spice: a bench copy with the first drawing's wire loads.
.subckt sunwake_ota_wired INP INN OUTP OUTN VOCM VBP CK1 CK1B CK2 CK2B RST RSTB VDDA VSSA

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
xinp OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; moderate inversion, wide for gm
xinn OUTP INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; moderate inversion, wide for gm

* NEUTRALIZATION
* Each device is off, with drain and source on the opposite output, so its two overlaps carry the
* pair's gate-to-drain charge back with the opposite sign. Without it the transfer error at tt was
* 0.18%, a gain error from that charge in both phases. One overlap of the pair's width left 0.076%.
xneup OUTP INP OUTP TAIL sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; twice the pair's overlap
xneun OUTN INN OUTN TAIL sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; twice the pair's overlap

* LOADS
xloadp OUTP CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=500 l=4 ad=145 as=145 pd=1000.58 ps=1000.58 ; low vdsat, saturated at 0.2 V at ff_hot
xloadn OUTN CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=500 l=4 ad=145 as=145 pd=1000.58 ps=1000.58 ; low vdsat, saturated at 0.2 V at ff_hot

* LOAD GATE REPLICA
* One bias unit into a twelfth of a load gives the nominal CMFB node level. The unit feeds the
* loads through a copy of the input pair at the same current density, so that its drain sits at
* the tail voltage. At ss_cold the tail units have only 0.22 V across them, and a replica unit with
* 1 V across it carried 8% more, so the loads pulled VOCM1 down through the reset switches.
xrepsrc RTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit
xrepinp VBN INP RTAIL RTAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a 24th of a pair device on each input
xrepinn VBN INN RTAIL RTAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a 24th of a pair device on each input
xrepdio VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=41.67 l=4 ad=12.084 as=12.084 pd=83.92 ps=83.92 ; a twelfth of a load
xcvbn VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; steadies VBN against refresh kicks

* CMFB SENSE CAPACITORS
xcsp OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, fast CM against the load gates
xcsn OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, fast CM against the load gates

* CMFB REFRESH CAPACITORS
* The 1 pF sense capacitors face 32 pF of load gates, so a 1 mV error of the load-gate precharge
* moves the output common mode by about 17 mV when RST falls. The refresh must remove that within
* the three cycles before VALID. Refresh capacitors of 0.5 pF did that faster but slowed the
* differential settling at ss_cold, where transfer rose from 0.074% to 0.266%.
xcrp RPO RPI sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, removes a fifth of the CM error a cycle
xcrn RNO RNI sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, removes a fifth of the CM error a cycle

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
cwireoutp OUTP VSSA 0.7617p ; OUTP
cwireoutn OUTN VSSA 0.931p ; OUTN
cwireyp INN VSSA 0.2143p ; YP
cwireyn INP VSSA 0.2107p ; YN
.ends
