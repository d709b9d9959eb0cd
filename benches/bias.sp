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

* MEASUREMENTS
* A failed meas keeps its old value, so each result starts at a marker and is checked before it is printed.
let missing = 1e30
let idd_off = missing
let vbp1_low = missing
let vbp2_low = missing
let vdda_v = missing
let itail1 = missing
let itail2 = missing
let idd_on = missing
let vocm1_end = missing
let vocm2_end = missing
let vy_end = missing
let ten = missing
let tsettle1 = missing
let tsettle2 = missing
let tlevel1 = missing
let tlevel2 = missing
let tlevel3 = missing

* OFF STATE
meas tran idd_off avg i(vdda_off) from=10u to=15u
meas tran vbp1_low min v(vbp1_off) from=10u to=15u
meas tran vbp2_low min v(vbp2_off) from=10u to=15u
meas tran vdda_v avg v(vdda) from=10u to=15u

* FINAL VALUES
meas tran itail1 avg i(vtail1) from=13u to=15u
meas tran itail2 avg i(vtail2) from=13u to=15u
meas tran idd_on avg i(vdda) from=13u to=15u
meas tran vocm1_end avg v(vocm1) from=13u to=15u
meas tran vocm2_end avg v(vocm2) from=13u to=15u
meas tran vy_end avg v(vy) from=13u to=15u
meas tran ten when v(en)=0.9 rise=1

* START-UP
* Both outputs must stay within 2% of their final current, so the later one counts.
if itail1 < missing and itail2 < missing
  let error1 = abs(i(vtail1) / itail1 - 1)
  let error2 = abs(i(vtail2) / itail2 - 1)
  meas tran tsettle1 when error1=0.02 fall=last
  meas tran tsettle2 when error2=0.02 fall=last
end

* REFERENCE LEVELS
* Each level within 5 mV of its final value.
if vocm1_end < missing and vocm2_end < missing and vy_end < missing
  let offset1 = abs(v(vocm1) - vocm1_end)
  let offset2 = abs(v(vocm2) - vocm2_end)
  let offset3 = abs(v(vy) - vy_end)
  meas tran tlevel1 when offset1=0.005 fall=last
  meas tran tlevel2 when offset2=0.005 fall=last
  meas tran tlevel3 when offset3=0.005 fall=last
end

* RUNNING CHECK
* A bias stuck near zero current also settles. start_us is printed only when both unit currents
* lie within 0.6 to 1.5 times 5 uA and 1.25 uA, which covers the constant-gm spread over corners.
let running = 0
if itail1 < missing and itail2 < missing
  let unit1 = itail1 / 16 / 5e-6
  let unit2 = itail2 / 16 / 1.25e-6
  if unit1 > 0.6 and unit1 < 1.5 and unit2 > 0.6 and unit2 < 1.5
    let running = 1
  end
end

* REPORT
if running > 0 and tsettle1 < missing and tsettle2 < missing and ten < missing
  let start_us = (max(tsettle1, tsettle2) - ten) * 1e6
  echo start_us = $&start_us
end
if tlevel1 < missing and tlevel2 < missing and tlevel3 < missing and ten < missing
  let levels_us = (max(tlevel1, max(tlevel2, tlevel3)) - ten) * 1e6
  echo levels_us = $&levels_us
end
if itail1 < missing and itail2 < missing and idd_on < missing
  let ibias1_ua = itail1 / 16 * 1e6
  let ibias2_ua = itail2 / 16 * 1e6
  let idd_ua = -idd_on * 1e6
  echo ibias1_ua = $&ibias1_ua
  echo ibias2_ua = $&ibias2_ua
  echo idd_ua = $&idd_ua
end
if idd_off < missing and vbp1_low < missing and vbp2_low < missing and vdda_v < missing
  let idd_off_na = -idd_off * 1e9
  let vbp_off_mv = (vdda_v - min(vbp1_low, vbp2_low)) * 1e3
  echo idd_off_na = $&idd_off_na
  echo vbp_off_mv = $&vbp_off_mv
end
if vocm1_end < missing and vocm2_end < missing and vy_end < missing
  echo vocm1_v = $&vocm1_end
  echo vocm2_v = $&vocm2_end
  echo vy_v = $&vy_end
end
.endc
.end
