sunwake differential loop phase margin of both integrators
.include cells/sunwake_ota.spice
.include cells/sunwake_int1.spice
.include cells/sunwake_int2.spice
.include probed/sunwake_int1_probed.spice
.include probed/sunwake_int2_probed.spice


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
let v1cm = (v(v1p) + v(v1n)) / 2
let v2cm = (v(v2p) + v(v2n)) / 2
echo operating point v1 cm $&v1cm v2 cm $&v2cm

* BIAS CHECK
* A unit carries 3.6 to 6.7 uA on VBP1 and 0.8 to 1.8 uA on VBP2 over the corners.
let int1_unit_ua = i(eunit1) * 1e6
let int2_unit_ua = i(eunit2) * 1e6
if int1_unit_ua < 2.5 | int1_unit_ua > 10 | int2_unit_ua < 0.5 | int2_unit_ua > 2.5
  echo bias units $&int1_unit_ua and $&int2_unit_ua uA, the bias did not start, no figures printed
  quit
end
echo int1_unit_ua = $&int1_unit_ua
echo int2_unit_ua = $&int2_unit_ua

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

* LOOP GAINS
* Each loop is probed by itself: the two integrators share no differential path in PH2.
let va = ac1.v(xint1.ypa)
let ia = ac1.i(v.xint1.vloopp)
let vb = ac2.v(xint1.ypa)
let ib = ac2.i(v.xint1.vloopp)
let loop1 = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
let va = ac1.v(xint2.gpa)
let ia = ac1.i(v.xint2.vloopp)
let vb = ac2.v(xint2.gpa)
let ib = ac2.i(v.xint2.vloopp)
let loop2 = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
setplot ac2
let gain1 = db(loop1)
let phase1 = 180 / pi * cph(loop1)
let gain2 = db(loop2)
let phase2 = 180 / pi * cph(loop2)

let ugf1 = -1
let ugf2 = -1
let ph1 = 1e9
let ph2 = 1e9
meas ac ugf1 when gain1=0 fall=1
meas ac ph1 find phase1 when gain1=0 fall=1
meas ac ugf2 when gain2=0 fall=1
meas ac ph2 find phase2 when gain2=0 fall=1
meas ac dc1 find gain1 at=10k
meas ac dc2 find gain2 at=10k
if ugf1 < 0 | ugf2 < 0 | ph1 = 1e9 | ph2 = 1e9
  echo a crossover was not found, no figures printed
else
  let int1_deg = 180 + ph1
  let int2_deg = 180 + ph2
  let ugf1_mhz = ugf1 / 1e6
  let ugf2_mhz = ugf2 / 1e6
  echo int1_deg = $&int1_deg
  echo int2_deg = $&int2_deg
  echo int1_ugf_mhz = $&ugf1_mhz
  echo int2_ugf_mhz = $&ugf2_mhz
end
.endc
.end
