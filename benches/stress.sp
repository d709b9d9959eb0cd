sunwake sampling switch terminal voltages at both ends of the input range
.include support/macro.inc

.param period=390.625n en_edge=0 clk_edge=1 rst_edge=3

* INPUT
* Both ends of the input range, from the source impedance of the datasheet. D toggles every
* cycle, so each plate is set to VREFP and VREFN in turn before its switch closes.
vinp_src vinp_s 0 {vcmi + 0.5}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {vcmi - 0.5}
rinn vinn_s vinn 1k

* SAMPLING SWITCHES
xsample_inp vinp tinp ph1 ph1b vdda 0 sunwake_bootsw
xsample_inn vinn tinn ph1 ph1b vdda 0 sunwake_bootsw
xsample_ap vinp tap ph2 ph2b vdda 0 sunwake_bootsw
xsample_an vinn tan ph2 ph2b vdda 0 sunwake_bootsw

* DAC AND ITS DECISIONS
vcmp_p cmp_p_s 0 pulse(0.2495 0.2505 {2 * period} 1n 1n {period - 1n} {2 * period})
vcmp_n cmp_n_s 0 pulse(0.2505 0.2495 {2 * period} 1n 1n {period - 1n} {2 * period})
rcmp_p cmp_p_s cmp_p 1k
rcmp_n cmp_n_s cmp_n 1k
xcomp cmp_p cmp_n cmp rst d db vddd 0 sunwake_comp
xdac d ph1 ph2 vrefp vrefn tinp tinn tap tan fbp fbn vdda 0 sunwake_dac

* PLATE LOADS
* C_in, C_A and C_FB2, their other plates on the bias cell's levels.
xcinp tinp vocm1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcinn tinn vocm1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcap tap vy sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcan tan vy sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfbp fbp vy sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbn fbn vy sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.tran 0.05n {7 * period} uic

.control
set num_threads=1
save vdda vinp vinn tinp tinn tap tan ph1 ph1b ph2 ph2b
save xsample_inp.gate xsample_inp.top xsample_inp.bot xsample_inp.mid xsample_inp.pg xsample_inp.ckf xsample_inp.ckbf
save xsample_inn.gate xsample_inn.top xsample_inn.bot xsample_inn.mid xsample_inn.pg xsample_inn.ckf xsample_inn.ckbf
save xsample_ap.gate xsample_ap.top xsample_ap.bot xsample_ap.mid xsample_ap.pg xsample_ap.ckf xsample_ap.ckbf
save xsample_an.gate xsample_an.top xsample_an.bot xsample_an.mid xsample_an.pg xsample_an.ckf xsample_an.ckbf
run
write stress.raw all
.endc
.end
