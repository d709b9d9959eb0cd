sunwake common-mode settling of both integrators after reset
.include support/macro.inc

.param period=390.625n en_edge=2 clk_edge=18 rst_edge=26 cycles=104

* COMMON-MODE STEP
* The reset precharges every CMFB capacitor to its operating charge, so RST release alone
* leaves almost no common-mode error. The chip's VREFN is held 20 mV low through the reset and
* steps to its value at RST release, which moves VOCM1 by 20 mV and VOCM2 by 12.5 mV. Only the
* refresh capacitors can carry the load gates to the new level.
.param vrefn_dip=20m
.options method=gear klu

* INPUT
* Mid-scale, so the loop idles and every plate swings by a full reference step.
vinp_src vinp_s 0 {vcmi}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {vcmi}
rinn vinn_s vinn 1k

* LOOP
xsample_inp vinp tinp ph1 ph1b vdda 0 sunwake_bootsw
xsample_inn vinn tinn ph1 ph1b vdda 0 sunwake_bootsw
xsample_ap vinp tap ph2 ph2b vdda 0 sunwake_bootsw
xsample_an vinn tan ph2 ph2b vdda 0 sunwake_bootsw
xdac d ph1 ph2 vrefp vrefn tinp tinn tap tan fbp fbn vdda 0 sunwake_dac
xint1 tinp tinn tap tan v1p v1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm1 vy vbp1 vdda 0 sunwake_int1
xint2 v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2
xcomp v2p v2n cmp rst d db vddd 0 sunwake_comp

* UNLOADED REFERENCES
* A second bias cell, enabled with the first and loaded by nothing, gives the levels that the
* common modes must reach.
xbias_ref en_bias vrefn ref_vbp1 ref_vbp2 ref_vocm1 ref_vocm2 ref_vy vdda 0 sunwake_bias

.save v(clk) v(rst) v(v1p) v(v1n) v(v2p) v(v2n) v(ref_vocm1) v(ref_vocm2)

.tran 20n {(rst_edge+cycles)*period} uic

.control
set num_threads=1
run
write cmfb.raw v(clk) v(rst) v(v1p) v(v1n) v(v2p) v(v2n) v(ref_vocm1) v(ref_vocm2)
.endc
.end
