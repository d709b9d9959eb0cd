sunwake differential loop phase margin of both integrators
.include cells/sunwake_ota.spice
.include cells/sunwake_ota2.spice
.include cells/sunwake_int1.spice
.include cells/sunwake_int2.spice
.include probed/sunwake_int1_probed.spice
.include probed/sunwake_int2_probed.spice
.include probed/sunwake_bias_probed.spice


* SUPPLY AND BIAS
* EN is tied high, since an operating point has no enable edge. VREFN comes through its pin
* impedance from the plate drive below.
vdda vdda 0 {vdd}
xbias vdda vrefn vbp1 vbp2 vocm1 vocm2 vy vdda 0 sunwake_bias

* BIAS UNIT REPLICAS
* A unit device on each bias line, its drain held at the tail node of its amplifier, carries the
* current of one tail unit. The operating point can also land on the bias cell's zero-current
* state, and these currents tell the two apart.
xunit1 unit1 vbp1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
eunit1 unit1 0 xint1.xota.tail 0 1
xunit2 unit2 vbp2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
eunit2 unit2 0 xint2.xota.tail 0 1

* PHASES HELD IN PH2
* Both integrators integrate in PH2, so every PH2 switch is closed and every PH1 switch open.
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1e ph1e 0 0
vph1eb ph1eb 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vph2e ph2e 0 {vdd}
vph2eb ph2eb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* PLATE DRIVE
* C_in and C_FB2 sit on the references and C_A on the input, each through a switch-sized
* resistance and the pin's own source impedance.
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
vin_src vin_s 0 {vcmi}
rtinp vrefp tinp 500
rtinn vrefn tinn 500
rtap vin_s tap 1.5k
rtan vin_s tan 1.5k
rfbp vrefp fbp 500
rfbn vrefn fbn 500

xint1 tinp tinn tap tan v1p v1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm1 vy vbp1 vdda 0 sunwake_int1_probed
xint2 v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2_probed

* COMPARATOR LOAD
cv2p v2p 0 20f
cv2n v2n 0 20f

* OPERATING POINT
* The summing nodes and the CMFB nodes are capacitive in PH2 and have no DC level of their
* own. The summing nodes are tied to VY and VOCM1 through 1 Gohm, and each CMFB node is held
* at its settled value, the output common mode plus the charge that its capacitors keep
* (VBN - VOCM), again through 1 Gohm. Every pole this adds lies below 200 Hz, and the CMFB node
* only carries common mode, so the differential loop is measured as it is.
rhold1yp xint1.yp vy 1G
rhold1yn xint1.yn vy 1G
rhold1xp xint1.xp vocm1 1G
rhold1xn xint1.xn vocm1 1G
ecm1 cm1 0 vol='(v(v1p)+v(v1n))/2 + v(xint1.xota.vbn) - v(vocm1)'
rcm1 cm1 xint1.xota.cmfb 1G
rhold2gp xint2.gp vy 1G
rhold2gn xint2.gn vy 1G
rhold2s xint2.sp vocm1 1G
ecm2 cm2 0 vol='(v(v2p)+v(v2n))/2 + v(xint2.xota.vbn) - v(vocm2)'
rcm2 cm2 xint2.xota.cmfb 1G

* LOOP PROBES
* Differential Tian probes: the zero-volt sources inside each integrator carry the voltage
* injection and these sources the current injection, with opposite phase on the two sides.
iinj1p 0 xint1.ypa dc 0 ac 0
iinj1n 0 xint1.yna dc 0 ac 0
iinj2p 0 xint2.gpa dc 0 ac 0
iinj2n 0 xint2.gna dc 0 ac 0

.control
set num_threads=1
op
write pm_int_op.raw i(eunit1) i(eunit2)

* VOLTAGE INJECTION
alter @v.xint1.vloopp[acmag] = 1
alter @v.xint1.vloopn[acmag] = 1
alter @v.xint1.vloopn[acphase] = 180
alter @v.xint2.vloopp[acmag] = 1
alter @v.xint2.vloopn[acmag] = 1
alter @v.xint2.vloopn[acphase] = 180
ac dec 40 10k 2g

* CURRENT INJECTION
alter @v.xint1.vloopp[acmag] = 0
alter @v.xint1.vloopn[acmag] = 0
alter @v.xint2.vloopp[acmag] = 0
alter @v.xint2.vloopn[acmag] = 0
alter @iinj1p[acmag] = 1
alter @iinj1n[acmag] = 1
alter @iinj1n[acphase] = 180
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = 1
alter @iinj2n[acphase] = 180
ac dec 40 10k 2g

* LOOP PROBES
* Each loop is probed by itself: the two integrators share no differential path in PH2.
* Every probe is read as the differential half, (P - N) / 2. Under mismatch the injection also
* moves the common mode, and a one-sided read then turns the Tian loop gain by up to 180 degrees.
let int1_va = (ac1.v(xint1.ypa) - ac1.v(xint1.yna)) / 2
let int1_ia = (ac1.i(v.xint1.vloopp) - ac1.i(v.xint1.vloopn)) / 2
let int1_vb = (ac2.v(xint1.ypa) - ac2.v(xint1.yna)) / 2
let int1_ib = (ac2.i(v.xint1.vloopp) - ac2.i(v.xint1.vloopn)) / 2
let int2_va = (ac1.v(xint2.gpa) - ac1.v(xint2.gna)) / 2
let int2_ia = (ac1.i(v.xint2.vloopp) - ac1.i(v.xint2.vloopn)) / 2
let int2_vb = (ac2.v(xint2.gpa) - ac2.v(xint2.gna)) / 2
let int2_ib = (ac2.i(v.xint2.vloopp) - ac2.i(v.xint2.vloopn)) / 2
settype voltage int1_va int1_vb int2_va int2_vb
settype current int1_ia int1_ib int2_ia int2_ib
write pm_int_ac.raw int1_va int1_ia int1_vb int1_ib int2_va int2_ia int2_vb int2_ib
.endc

* REFERENCE BUFFERS
* Two enabled copies of the bias block, one with the plate loads that the integrators switch onto
* VOCM1, VOCM2 and VY in PH1 and one with those of PH2. Each plate is its capacitance to ground
* behind a kit switch of the integrator's own size with its gate at the supply:
* PH1  VOCM1  C_in + C_H (2.5 pF) behind W = 2, and the CMFB refresh capacitor (0.1 pF) behind
*             W = 0.5, both sides
*      VOCM2  CMFB refresh capacitor (0.1 pF) behind W = 0.5, both sides
*      VY     C_S2 (0.5 pF) behind W = 1 and C_FB2 (0.05 pF) behind W = 0.5, both sides
* PH2  VY     C_A (0.25 pF) behind W = 1 and C_B (1.75 pF) behind W = 2, both sides
vbuf_vdda buf_vdda 0 {vdd}
vbuf_refn_src buf_refn_s 0 {vrefn}
rbuf_refn buf_refn_s buf_vrefn 10
cbuf_refn buf_vrefn 0 100p
vbuf_en_src buf_en_s 0 {vdd}
rbuf_en buf_en_s buf_en 50

xbuf_ph1 buf_en buf_vrefn buf_ph1_vbp1 buf_ph1_vbp2 buf_ph1_vocm1 buf_ph1_vocm2 buf_ph1_vy buf_vdda 0 sunwake_bias_probed
xbuf_ph2 buf_en buf_vrefn buf_ph2_vbp1 buf_ph2_vbp2 buf_ph2_vocm1 buf_ph2_vocm2 buf_ph2_vy buf_vdda 0 sunwake_bias_probed

* PH1 PLATES
xbuf_sxp buf_ph1_vocm1 buf_vdda buf_xp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_sxn buf_ph1_vocm1 buf_vdda buf_xn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbuf_xp buf_xp 0 2.5p
cbuf_xn buf_xn 0 2.5p
xbuf_rpo1 buf_ph1_vocm1 buf_vdda buf_rpo1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_rno1 buf_ph1_vocm1 buf_vdda buf_rno1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbuf_rpo1 buf_rpo1 0 0.1p
cbuf_rno1 buf_rno1 0 0.1p
xbuf_rpo2 buf_ph1_vocm2 buf_vdda buf_rpo2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_rno2 buf_ph1_vocm2 buf_vdda buf_rno2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbuf_rpo2 buf_rpo2 0 0.1p
cbuf_rno2 buf_rno2 0 0.1p
xbuf_sqp buf_ph1_vy buf_vdda buf_qp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_sqn buf_ph1_vy buf_vdda buf_qn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbuf_qp buf_qp 0 0.5p
cbuf_qn buf_qn 0 0.5p
xbuf_srp buf_ph1_vy buf_vdda buf_rp 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_srn buf_ph1_vy buf_vdda buf_rn 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbuf_rp buf_rp 0 0.05p
cbuf_rn buf_rn 0 0.05p

* PH2 PLATES
xbuf_savp buf_ph2_vy buf_vdda buf_ap 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_savn buf_ph2_vy buf_vdda buf_an 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbuf_ap buf_ap 0 0.25p
cbuf_an buf_an 0 0.25p
xbuf_sbvp buf_ph2_vy buf_vdda buf_bp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_sbvn buf_ph2_vy buf_vdda buf_bn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbuf_bp buf_bp 0 1.75p
cbuf_bn buf_bn 0 1.75p

* BIAS CHECK
* One unit device on each copy's VBP1 into 1 V shows that the core really started.
xbuf_unit1 buf_unit1 buf_ph1_vbp1 buf_vdda buf_vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_unit2 buf_unit2 buf_ph2_vbp1 buf_vdda buf_vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbuf_unit1 buf_unit1 0 1.0
vbuf_unit2 buf_unit2 0 1.0

* CURRENT INJECTION
ibuf_ph1_1 0 xbuf_ph1.xbuf1.fba dc 0 ac 0
ibuf_ph1_2 0 xbuf_ph1.xbuf2.fba dc 0 ac 0
ibuf_ph1_3 0 xbuf_ph1.xbuf3.fba dc 0 ac 0
ibuf_ph2_1 0 xbuf_ph2.xbuf1.fba dc 0 ac 0
ibuf_ph2_2 0 xbuf_ph2.xbuf2.fba dc 0 ac 0
ibuf_ph2_3 0 xbuf_ph2.xbuf3.fba dc 0 ac 0

.control
set num_threads=1
op
write pm_buffer_op.raw i(vbuf_unit1) i(vbuf_unit2)

* VOLTAGE INJECTION
alter @v.xbuf_ph1.xbuf1.vloop[acmag] = 1
alter @v.xbuf_ph1.xbuf2.vloop[acmag] = 1
alter @v.xbuf_ph1.xbuf3.vloop[acmag] = 1
alter @v.xbuf_ph2.xbuf1.vloop[acmag] = 1
alter @v.xbuf_ph2.xbuf2.vloop[acmag] = 1
alter @v.xbuf_ph2.xbuf3.vloop[acmag] = 1
ac dec 40 10 1g
set buf_plot_a = $curplot

* CURRENT INJECTION
alter @v.xbuf_ph1.xbuf1.vloop[acmag] = 0
alter @v.xbuf_ph1.xbuf2.vloop[acmag] = 0
alter @v.xbuf_ph1.xbuf3.vloop[acmag] = 0
alter @v.xbuf_ph2.xbuf1.vloop[acmag] = 0
alter @v.xbuf_ph2.xbuf2.vloop[acmag] = 0
alter @v.xbuf_ph2.xbuf3.vloop[acmag] = 0
alter @ibuf_ph1_1[acmag] = 1
alter @ibuf_ph1_2[acmag] = 1
alter @ibuf_ph1_3[acmag] = 1
alter @ibuf_ph2_1[acmag] = 1
alter @ibuf_ph2_2[acmag] = 1
alter @ibuf_ph2_3[acmag] = 1
ac dec 40 10 1g

* LOOP PROBES
let ph1_vocm1_va = {$buf_plot_a}.v(xbuf_ph1.xbuf1.fba)
let ph1_vocm1_ia = {$buf_plot_a}.i(v.xbuf_ph1.xbuf1.vloop)
let ph1_vocm1_vb = v(xbuf_ph1.xbuf1.fba)
let ph1_vocm1_ib = i(v.xbuf_ph1.xbuf1.vloop)
let ph1_vocm2_va = {$buf_plot_a}.v(xbuf_ph1.xbuf2.fba)
let ph1_vocm2_ia = {$buf_plot_a}.i(v.xbuf_ph1.xbuf2.vloop)
let ph1_vocm2_vb = v(xbuf_ph1.xbuf2.fba)
let ph1_vocm2_ib = i(v.xbuf_ph1.xbuf2.vloop)
let ph1_vy_va = {$buf_plot_a}.v(xbuf_ph1.xbuf3.fba)
let ph1_vy_ia = {$buf_plot_a}.i(v.xbuf_ph1.xbuf3.vloop)
let ph1_vy_vb = v(xbuf_ph1.xbuf3.fba)
let ph1_vy_ib = i(v.xbuf_ph1.xbuf3.vloop)
let ph2_vocm1_va = {$buf_plot_a}.v(xbuf_ph2.xbuf1.fba)
let ph2_vocm1_ia = {$buf_plot_a}.i(v.xbuf_ph2.xbuf1.vloop)
let ph2_vocm1_vb = v(xbuf_ph2.xbuf1.fba)
let ph2_vocm1_ib = i(v.xbuf_ph2.xbuf1.vloop)
let ph2_vocm2_va = {$buf_plot_a}.v(xbuf_ph2.xbuf2.fba)
let ph2_vocm2_ia = {$buf_plot_a}.i(v.xbuf_ph2.xbuf2.vloop)
let ph2_vocm2_vb = v(xbuf_ph2.xbuf2.fba)
let ph2_vocm2_ib = i(v.xbuf_ph2.xbuf2.vloop)
let ph2_vy_va = {$buf_plot_a}.v(xbuf_ph2.xbuf3.fba)
let ph2_vy_ia = {$buf_plot_a}.i(v.xbuf_ph2.xbuf3.vloop)
let ph2_vy_vb = v(xbuf_ph2.xbuf3.fba)
let ph2_vy_ib = i(v.xbuf_ph2.xbuf3.vloop)
write pm_buffer_ac.raw ph1_vocm1_va ph1_vocm1_ia ph1_vocm1_vb ph1_vocm1_ib ph1_vocm2_va ph1_vocm2_ia
+ ph1_vocm2_vb ph1_vocm2_ib ph1_vy_va ph1_vy_ia ph1_vy_vb ph1_vy_ib
+ ph2_vocm1_va ph2_vocm1_ia ph2_vocm1_vb ph2_vocm1_ib ph2_vocm2_va ph2_vocm2_ia
+ ph2_vocm2_vb ph2_vocm2_ib ph2_vy_va ph2_vy_ia ph2_vy_vb ph2_vy_ib
.endc
.end
