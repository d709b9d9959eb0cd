sunwake second integrator coefficients a2 and c2 on transistors
.param period=390.625n start=400n
.options reltol=1e-5 method=gear

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias vbp2 0 1.25u
xbiasdio vbp2 vbp2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vocm vocm2 0 0.25
vy vy 0 0.2

* PHASES
vph1 ph1_s 0 pulse(0 {vdd} {start} 1n 1n 177n {period})
rph1 ph1_s ph1 50
vph1b ph1b_s 0 pulse({vdd} 0 {start} 1n 1n 177n {period})
rph1b ph1b_s ph1b 50
vph2 ph2_s 0 pulse(0 {vdd} {start+184n} 1n 1n 183n {period})
rph2 ph2_s ph2 50
vph2b ph2b_s 0 pulse({vdd} 0 {start+184n} 1n 1n 183n {period})
rph2b ph2b_s ph2b 50
vrst rst_s 0 pwl(0 {vdd} {start+6*period-15n} {vdd} {start+6*period-14n} 0)
rrst rst_s rst 50
vrstb rstb_s 0 pwl(0 0 {start+6*period-15n} 0 {start+6*period-14n} {vdd})
rrstb rstb_s rstb 50

* DAC PLATES
* D = 1 in every cycle: FBP at VREFN in PH1 and VREFP in PH2, moving 2 ns after its phase rises.
vfbp fbp_s 0 pulse({vrefn} {vrefp} {start+186n} 1n 1n 204.6n {period})
rfbp fbp_s fbp 500
vfbn fbn_s 0 pulse({vrefp} {vrefn} {start+186n} 1n 1n 204.6n {period})
rfbn fbn_s fbn 500

* INPUTS
* The zero-input copy sees the DAC alone (c2), the other adds 0.1 V of V1 (a2).
vzero zero_s 0 0.4
rzerop zero_s zp 500
rzeron zero_s zn 500
v1p v1p_s 0 0.45
r1p v1p_s v1p 500
v1n v1n_s 0 0.35
r1n v1n_s v1n 500

xzero zp zn fbp fbn z2p z2n ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2
xdut v1p v1n fbp fbn v2p v2n ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2

* LOADS
* The comparator input pair, about 20 fF a side.
cz2p z2p 0 20f
cz2n z2n 0 20f
cv2p v2p 0 20f
cv2n v2n 0 20f

.control
tran 0.5n 5u uic

* MEASUREMENTS
* The differential outputs at the end of PH2 in the first five cycles after reset, so four steps.
let missing = 1e30
let zero_out = v(z2p) - v(z2n)
let input_out = v(v2p) - v(v2n)
let first = 400e-9 + 6*390.625e-9 + 364e-9
let last = first + 4*390.625e-9
let z0 = missing
let z4 = missing
let d0 = missing
let d4 = missing
meas tran z0 find zero_out at=$&first
meas tran z4 find zero_out at=$&last
meas tran d0 find input_out at=$&first
meas tran d4 find input_out at=$&last

* REPORT
* Coefficients in units of the full scale (1 V differential): c2 = 1/27 and a2 = 5/27 nominal.
if z0 < missing and z4 < missing and d0 < missing and d4 < missing
  let dac_step = (z4 - z0) / 4
  let input_step = (d4 - d0) / 4
  let c2 = -dac_step
  let a2 = (input_step - dac_step) / 0.1
  let c2_error_pct = (c2 * 27 - 1) * 100
  let a2_error_pct = (a2 * 27 / 5 - 1) * 100
  echo c2_error_pct = $&c2_error_pct
  echo a2_error_pct = $&a2_error_pct
end
.endc
.end
