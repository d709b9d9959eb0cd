sunwake second integrator coefficients a2 and c2 on transistors
.include ../support/macro.inc

.param period=390.625n en_edge=2 clk_edge=18 rst_edge=26
.options reltol=1e-5 method=gear

* FULL SCALE
vfs fs 0 {vrefp-vrefn}

* DAC
* D = 1 in every cycle, so FBP goes to VREFN in PH1 and to VREFP in PH2, and FBN the other way.
* The first integrator's plates hang on the DAC as C_in and C_A, so the reference pins carry
* their charge as well.
xdac vddd ph1 ph2 vrefp vrefn tinp tinn tap tan fbp fbn vdda 0 sunwake_dac
ctinp tinp 0 1.5p
ctinn tinn 0 1.5p
ctap tap 0 0.25p
ctan tan 0 0.25p

* INPUTS
* V1 sits on the bias cell's VOCM1, as the first integrator's output does. The zero-input copy
* sees the DAC alone (c2), the other adds 0.1 V of V1 (a2).
ev1cm v1cm 0 vocm1 0 1
rzerop v1cm zp 500
rzeron v1cm zn 500
v1p_src v1p_s v1cm 0.05
v1n_src v1n_s v1cm -0.05
r1p v1p_s v1p 500
r1n v1n_s v1n 500

* Both copies share VOCM2, VY and the DAC plates, so each reference line carries twice the
* plate charge of the macro.
xzero zp zn fbp fbn z2p z2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2
xdut v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2

* LOADS
* The comparator input pair, about 20 fF a side.
cz2p z2p 0 20f
cz2n z2n 0 20f
cv2p v2p 0 20f
cv2n v2n 0 20f

.save v(ph2) v(z2p) v(z2n) v(v2p) v(v2n) v(v1p_s) v(v1n_s) v(fs)
.tran 0.5n {32*period} uic

.control
set num_threads=1
run
write int2.raw v(ph2) v(z2p) v(z2n) v(v2p) v(v2n) v(v1p_s) v(v1n_s) v(fs)
.endc
.end
