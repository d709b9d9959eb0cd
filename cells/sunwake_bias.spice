.subckt sunwake_bias EN VREFN VBP1 VBP2 VOCM1 VOCM2 VY VDDA VSSA

* ENABLE
xeninv EN VSSA VSSA VDDA VDDA ENB sky130_fd_sc_hd__inv_1
xenbuf ENB VSSA VSSA VDDA VDDA ENA sky130_fd_sc_hd__inv_1

* CONSTANT-GM CORE
* VBP1 is the core's own PMOS gate. The core devices are half a unit at half the current, so a unit
* device on VBP1 carries 5 uA.
xmp1 NBIAS VBP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 2.5 uA
xmp2 VBP1 VBP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 2.5 uA
xmn1 NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xmn2 VBP1 NBIAS NR VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4
xres NR VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=45.9 $ sets 5 uA a unit at tt
xcvbp1 VBP1 VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds VBP1 against tail kickback

* START-UP
* The pull-up draws 0.35 to 1 uA for as long as the bias runs.
xms1 START ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up, ss model has Pclm < 0 at 0.42
xms2 START NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases start-up
* The kick pulls VBP1 to VSSA instead of tying VBP1 to NBIAS. A tie lets the core sit as one PMOS
* and one NMOS diode in series, which at 1.62 V and -40 C carries too little current to release it.
xms3 VBP1 START VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current
xms4 START ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in power-down

* POWER-DOWN
xpd1 VBP1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBP1 to VDDA
xpd2 VBP2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBP2 to VDDA
xpd3 NBIAS ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core off

* VBP2 BRANCH
xmp3 VBP2 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 1.25 uA
xmn3 VBP2 NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 1.25 uA, trimmed for the VDS mismatch
xcvbp2 VBP2 VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds VBP2 against tail kickback

* LADDER FROM VREFN
* Triode NMOS with gates at the enable, so the ladder draws nothing from VREFN in power-down.
* The upper devices see less overdrive and are widened to keep the taps at 1/2 and 5/8 of VREFN.
xld8 VREFN ENA L7 VSSA sky130_fd_pr__nfet_01v8 w=0.57 l=20 ad=0.17 as=0.17 pd=1.72 ps=1.72 $ top, least overdrive
xld7 L7 ENA L6 VSSA sky130_fd_pr__nfet_01v8 w=0.54 l=20 ad=0.16 as=0.16 pd=1.66 ps=1.66 $ widened for overdrive
xld6 L6 ENA VOCM2_REF VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ widened for overdrive
xld5 VOCM2_REF ENA VY_REF VSSA sky130_fd_pr__nfet_01v8 w=0.48 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54 $ widened for overdrive
xld4 VY_REF ENA L3 VSSA sky130_fd_pr__nfet_01v8 w=0.43 l=20 ad=0.12 as=0.12 pd=1.44 ps=1.44 $ the ss model fails at exactly 0.42 by 20
xld3 L3 ENA L2 VSSA sky130_fd_pr__nfet_01v8 w=0.43 l=20 ad=0.12 as=0.12 pd=1.44 ps=1.44 $ the ss model fails at exactly 0.42 by 20
xld2 L2 ENA L1 VSSA sky130_fd_pr__nfet_01v8 w=0.43 l=20 ad=0.12 as=0.12 pd=1.44 ps=1.44 $ the ss model fails at exactly 0.42 by 20
xld1 L1 ENA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.43 l=20 ad=0.12 as=0.12 pd=1.44 ps=1.44 $ the ss model fails at exactly 0.42 by 20

* BUFFERS
xbuf1 VREFN VOCM1 VBP2 ENA VDDA VSSA sunwake_bias_buffer
xbuf2 VOCM2_REF VOCM2 VBP2 ENA VDDA VSSA sunwake_bias_buffer
xbuf3 VY_REF VY VBP2 ENA VDDA VSSA sunwake_bias_buffer

* DECOUPLING
xcvocm1 VOCM1 VSSA sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF
xcvocm2 VOCM2 VSSA sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF
xcvy VY VSSA sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, takes the C_A and C_B plate charge

* WIRE LOADS
cw_en EN VSSA 5f
cw_enb ENB VSSA 5f
cw_ena ENA VSSA 10f
cw_vrefn VREFN VSSA 10f
cw_vbp1 VBP1 VSSA 10f
cw_vbp2 VBP2 VSSA 10f
cw_nbias NBIAS VSSA 10f
cw_nr NR VSSA 5f
cw_start START VSSA 2f
cw_l7 L7 VSSA 2f
cw_l6 L6 VSSA 2f
cw_vocm2_ref VOCM2_REF VSSA 5f
cw_vy_ref VY_REF VSSA 5f
cw_l3 L3 VSSA 2f
cw_l2 L2 VSSA 2f
cw_l1 L1 VSSA 2f
cw_vocm1 VOCM1 VSSA 20f
cw_vocm2 VOCM2 VSSA 20f
cw_vy VY VSSA 20f
.ends

.subckt sunwake_bias_buffer IN OUT VBP EN VDDA VSSA

* INPUT STAGE
* Each input device has its own tail, and the resistor between the sources sets the stage's
* transconductance. The slew current then stays at the full tail, so a small Miller capacitor
* gives a low crossover and a fast start-up.
xtailin SIN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 0.6 uA
xtailfb SFB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 0.6 uA
xdeg SIN SFB VSSA sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kohm, gm near 3.5 uS
xin PAIR IN SIN SIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, well at source
xfb MIRROR OUT SFB SFB sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, well at source
xmd MIRROR MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low offset
xmo GATE MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low offset

* OUTPUT STAGE
xsink OUT GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current density as the mirror
xsource1 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc GATE OUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF Miller

* POWER-DOWN
* GATE is held at VDDA, so the sink holds OUT at VSSA. At EN the input stage first slews GATE
* down and OUT then rises from below, with no overshoot from a sink that starts off. The switch
* opens the input device's drain in power-down, because GATE at VDDA would otherwise drive it
* backwards into the resistor and the mirror (6 uA at tt).
xpd GATE EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdsw PAIR EN GATE VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_sin SIN VSSA 5f
cw_sfb SFB VSSA 5f
cw_mirror MIRROR VSSA 5f
cw_pair PAIR VSSA 2f
cw_gate GATE VSSA 5f
cw_out OUT VSSA 5f
.ends
