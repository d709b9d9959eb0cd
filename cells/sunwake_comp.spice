.subckt sunwake_comp INP INN CK RST Q QB VDDD VSSD

* CLOCK
xckinv CK VSSD VSSD VDDD VDDD CKB sky130_fd_sc_hd__inv_1

* STRONGARM
* The input wells sit on the tail node, so the pair keeps its headroom with the input near 0.25 V.
* OUTN wins when INP is above INN.
xtail TAIL CKB VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while CK high
xin1 XP INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset about 5 mV sigma
xin2 XN INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset about 5 mV sigma
xlp1 OUTP OUTN XP VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xlp2 OUTN OUTP XN VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xln1 OUTP OUTN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ regeneration
xln2 OUTN OUTP VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ regeneration

* RESET
xrp1 XP CKB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrp2 XN CKB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xro1 OUTP CKB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xro2 OUTN CKB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* FIRST STROBE MASK
* The strobe in the cycle that RST falls reads the second integrator still at zero, so its
* offset would pick the first DAC level. The latch stays cleared through that strobe: ARMED
* rises as it ends, and RUN follows through a delay cell once the StrongARM outputs have been
* reset, so the mask lifts while CK is low. Lifting it at the next rising CK moved a 1 mV
* decision, because CLEAR then switched while the StrongARM regenerated.
xrstinv RST VSSD VSSD VDDD VDDD RSTB sky130_fd_sc_hd__inv_1
xarmed CK VDDD RSTB VSSD VSSD VDDD VDDD ARMED sky130_fd_sc_hd__dfrtn_1
xrun ARMED VSSD VSSD VDDD VDDD RUN sky130_fd_sc_hd__dlygate4sd3_1
xruninv RUN VSSD VSSD VDDD VDDD HOLD sky130_fd_sc_hd__inv_1

* SR LATCH
* HOLD forces the reset input and masks the set input, so Q = 0 and QB = 1 whatever the StrongARM does.
xoutpinv OUTP VSSD VSSD VDDD VDDD OUTPB sky130_fd_sc_hd__inv_1
xoutninv OUTN VSSD VSSD VDDD VDDD OUTNB sky130_fd_sc_hd__inv_1
xset OUTNB HOLD VSSD VSSD VDDD VDDD SET sky130_fd_sc_hd__nor2_1
xclear OUTPB RUN VSSD VSSD VDDD VDDD CLEAR sky130_fd_sc_hd__nand2_1
xlatchq CLEAR QB VSSD VSSD VDDD VDDD Q sky130_fd_sc_hd__nor2_2
xlatchqb SET Q VSSD VSSD VDDD VDDD QB sky130_fd_sc_hd__nor2_2

* WIRE LOADS
cw_inp INP VSSD 5f
cw_inn INN VSSD 5f
cw_ck CK VSSD 5f
cw_ckb CKB VSSD 5f
cw_tail TAIL VSSD 2f
cw_xp XP VSSD 2f
cw_xn XN VSSD 2f
cw_outp OUTP VSSD 2f
cw_outn OUTN VSSD 2f
cw_outpb OUTPB VSSD 2f
cw_outnb OUTNB VSSD 2f
cw_rst RST VSSD 5f
cw_rstb RSTB VSSD 2f
cw_armed ARMED VSSD 2f
cw_run RUN VSSD 2f
cw_hold HOLD VSSD 2f
cw_set SET VSSD 2f
cw_clear CLEAR VSSD 2f
cw_q Q VSSD 5f
cw_qb QB VSSD 5f
.ends
