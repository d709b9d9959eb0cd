sunwake bias start-up from a zero state, loaded by the OTA tails


* SUPPLIES
* The tails have their own supply, so i(vdda) is the bias alone.
vdda vdda 0 {vdd}
vload vload 0 {vdd}

* REFERENCE
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
vcm vcm 0 {vcmi}

* ENABLE
ven_src en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 50

xdut en vrefn vbp1 vbp2 vocm1 vocm2 vy vdda 0 sunwake_bias

* POWER-DOWN COPY
* A second bias held off from time zero, on its own supply, gives the power-down current.
vdda_off vdda_off 0 {vdd}
xoff 0 vrefn vbp1_off vbp2_off vocm1_off vocm2_off vy_off vdda_off 0 sunwake_bias

* OTA TAILS
* Sixteen unit devices on each output, drains held at the pair's source level of about 1 V.
xtail1_1 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_2 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_3 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_4 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_5 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_6 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_7 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_8 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_9 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_10 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_11 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_12 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_13 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_14 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_15 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1_16 tail1 vbp1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_1 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_2 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_3 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_4 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_5 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_6 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_7 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_8 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_9 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_10 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_11 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_12 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_13 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_14 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_15 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2_16 tail2 vbp2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail1 tail1 0 1.0
vtail2 tail2 0 1.0

* REFERENCE LOADS
* Average common-mode charge of the integrators as resistors: VY sinks 0.5 uA, VOCM1 0.25 uA,
* VOCM2 sources 0.1 uA.
rload_vy vy vcm 1.4meg
rload_vocm1 vocm1 vcm 2meg
rload_vocm2 vocm2 0 2.5meg

.save v(vdda) v(en) v(vbp1) v(vbp2) v(vocm1) v(vocm2) v(vy) i(vdda) i(vtail1) i(vtail2) v(vbp1_off) v(vbp2_off) i(vdda_off)
.tran 2n 15u uic

.control
set num_threads=1
run
write bias.raw v(vdda) v(en) v(vocm1) v(vocm2) v(vy) i(vdda) i(vtail1) i(vtail2) v(vbp1_off) v(vbp2_off)
+ i(vdda_off)
.endc
.end
