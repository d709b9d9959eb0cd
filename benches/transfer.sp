sunwake first integrator charge transfer
.include cells/sunwake_ota.spice
.include cells/sunwake_int1.spice
.include cells/sunwake_int2.spice

.param period=390.625n start=400n
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias1 vbp1 0 5u
xbias1 vbp1 vbp1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias2 vbp2 0 1.25u
xbias2 vbp2 vbp2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vocm1_src vocm1_s 0 0.4
rocm1 vocm1_s vocm1 10
cocm1 vocm1 0 100p
vocm2_src vocm2_s 0 0.25
rocm2 vocm2_s vocm2 10
cocm2 vocm2 0 100p
vy_src vy_s 0 0.2
rvy vy_s vy 10
cvy vy 0 100p
vfs fs 0 {vrefp-vrefn}

* PHASES
* PH1 rises with the clock and falls at 178 ns, PH2 runs from 184 ns to 368 ns, and the early
* phases fall 3 ns ahead of their own phase.
vph1 ph1_s 0 pulse(0 {vdd} {start} 1n 1n 177n {period})
rph1 ph1_s ph1 50
vph1b ph1b_s 0 pulse({vdd} 0 {start} 1n 1n 177n {period})
rph1b ph1b_s ph1b 50
vph1e ph1e_s 0 pulse(0 {vdd} {start} 1n 1n 174n {period})
rph1e ph1e_s ph1e 50
vph1eb ph1eb_s 0 pulse({vdd} 0 {start} 1n 1n 174n {period})
rph1eb ph1eb_s ph1eb 50
vph2 ph2_s 0 pulse(0 {vdd} {start+184n} 1n 1n 183n {period})
rph2 ph2_s ph2 50
vph2b ph2b_s 0 pulse({vdd} 0 {start+184n} 1n 1n 183n {period})
rph2b ph2b_s ph2b 50
vph2e ph2e_s 0 pulse(0 {vdd} {start+184n} 1n 1n 180n {period})
rph2e ph2e_s ph2e 50
vph2eb ph2eb_s 0 pulse({vdd} 0 {start+184n} 1n 1n 180n {period})
rph2eb ph2eb_s ph2eb 50

* RESET
* Released in the gap after the sixth PH2.
vrst rst_s 0 pwl(0 {vdd} {start+6*period-15n} {vdd} {start+6*period-14n} 0)
rrst rst_s rst 50
vrstb rstb_s 0 pwl(0 0 {start+6*period-15n} 0 {start+6*period-14n} {vdd})
rrstb rstb_s rstb 50

* PLATE DRIVE
* The PWL sources of this section are written by benches/gen/transfer_plates.py.
* Every plate sees the input or the DAC level of its phase through a switch-sized resistance,
* 2 ns after its phase rises, which is where the kit-cell gating puts the DAC edges. A step
* s = u - d (input u, DAC level d, in units of the reference) moves V1 by s (vrefp - vrefn) / 7.
* Plate steps of 0.25, 0.75 and 1.0 V a side are s = 0.5, 1.5 and 2. After reset V1 is walked
* to the bottom of its swing (-0.4 V), stepped up and back by each size, walked to the top and
* stepped down and back the same way.
vtinp_src tinp_s 0 pwl(0 {vcmi+(1)*(vrefp-vrefn)/2} 402.000n {vcmi+(1)*(vrefp-vrefn)/2} 403.000n
+ {vcmi+(1)*(vrefp-vrefn)/2} 586.000n {vcmi+(1)*(vrefp-vrefn)/2} 587.000n {vrefp} 792.625n {vrefp}
+ 793.625n {vcmi+(1)*(vrefp-vrefn)/2} 976.625n {vcmi+(1)*(vrefp-vrefn)/2} 977.625n {vrefp} 1183.250n
+ {vrefp} 1184.250n {vcmi+(1)*(vrefp-vrefn)/2} 1367.250n {vcmi+(1)*(vrefp-vrefn)/2} 1368.250n {vrefp}
+ 1573.875n {vrefp} 1574.875n {vcmi+(1)*(vrefp-vrefn)/2} 1757.875n {vcmi+(1)*(vrefp-vrefn)/2}
+ 1758.875n {vrefp} 1964.500n {vrefp} 1965.500n {vcmi+(1)*(vrefp-vrefn)/2} 2148.500n
+ {vcmi+(1)*(vrefp-vrefn)/2} 2149.500n {vrefp} 2355.125n {vrefp} 2356.125n {vcmi+(1)*(vrefp-vrefn)/2}
+ 2539.125n {vcmi+(1)*(vrefp-vrefn)/2} 2540.125n {vrefp} 2745.750n {vrefp} 2746.750n
+ {vcmi+(1)*(vrefp-vrefn)/2} 2929.750n {vcmi+(1)*(vrefp-vrefn)/2} 2930.750n {vrefp} 3136.375n {vrefp}
+ 3137.375n {vcmi+(-1)*(vrefp-vrefn)/2} 3320.375n {vcmi+(-1)*(vrefp-vrefn)/2} 3321.375n {vrefp}
+ 3527.000n {vrefp} 3528.000n {vcmi+(0.2)*(vrefp-vrefn)/2} 3711.000n {vcmi+(0.2)*(vrefp-vrefn)/2}
+ 3712.000n {vrefp} 3917.625n {vrefp} 3918.625n {vcmi+(-0.5)*(vrefp-vrefn)/2} 4101.625n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 4102.625n {vrefn} 4308.250n {vrefn} 4309.250n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 4492.250n {vcmi+(0.5)*(vrefp-vrefn)/2} 4493.250n {vrefp} 4698.875n
+ {vrefp} 4699.875n {vcmi+(0.5)*(vrefp-vrefn)/2} 4882.875n {vcmi+(0.5)*(vrefp-vrefn)/2} 4883.875n
+ {vrefn} 5089.500n {vrefn} 5090.500n {vcmi+(-0.5)*(vrefp-vrefn)/2} 5273.500n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 5274.500n {vrefp} 5480.125n {vrefp} 5481.125n
+ {vcmi+(1)*(vrefp-vrefn)/2} 5664.125n {vcmi+(1)*(vrefp-vrefn)/2} 5665.125n {vrefn} 5870.750n {vrefn}
+ 5871.750n {vcmi+(-1)*(vrefp-vrefn)/2} 6054.750n {vcmi+(-1)*(vrefp-vrefn)/2} 6055.750n {vrefp}
+ 6261.375n {vrefp} 6262.375n {vcmi+(1)*(vrefp-vrefn)/2} 6445.375n {vcmi+(1)*(vrefp-vrefn)/2}
+ 6446.375n {vrefn} 6652.000n {vrefn} 6653.000n {vcmi+(1)*(vrefp-vrefn)/2} 6836.000n
+ {vcmi+(1)*(vrefp-vrefn)/2} 6837.000n {vrefn} 7042.625n {vrefn} 7043.625n
+ {vcmi+(0.6)*(vrefp-vrefn)/2} 7226.625n {vcmi+(0.6)*(vrefp-vrefn)/2} 7227.625n {vrefn} 7433.250n
+ {vrefn} 7434.250n {vcmi+(0.5)*(vrefp-vrefn)/2} 7617.250n {vcmi+(0.5)*(vrefp-vrefn)/2} 7618.250n
+ {vrefp} 7823.875n {vrefp} 7824.875n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8007.875n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 8008.875n {vrefn} 8214.500n {vrefn} 8215.500n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 8398.500n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8399.500n {vrefp} 8605.125n
+ {vrefp} 8606.125n {vcmi+(0.5)*(vrefp-vrefn)/2} 8789.125n {vcmi+(0.5)*(vrefp-vrefn)/2} 8790.125n
+ {vrefn} 8995.750n {vrefn} 8996.750n {vcmi+(-1)*(vrefp-vrefn)/2} 9179.750n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 9180.750n {vrefp} 9386.375n {vrefp} 9387.375n
+ {vcmi+(1)*(vrefp-vrefn)/2} 9570.375n {vcmi+(1)*(vrefp-vrefn)/2} 9571.375n {vrefn})
vtap_src tap_s 0 pwl(0 {vcmi+(1)*(vrefp-vrefn)/2} 402.000n {vcmi+(1)*(vrefp-vrefn)/2} 403.000n
+ {vrefp} 586.000n {vrefp} 587.000n {vcmi+(1)*(vrefp-vrefn)/2} 792.625n {vcmi+(1)*(vrefp-vrefn)/2}
+ 793.625n {vrefp} 976.625n {vrefp} 977.625n {vcmi+(1)*(vrefp-vrefn)/2} 1183.250n
+ {vcmi+(1)*(vrefp-vrefn)/2} 1184.250n {vrefp} 1367.250n {vrefp} 1368.250n {vcmi+(1)*(vrefp-vrefn)/2}
+ 1573.875n {vcmi+(1)*(vrefp-vrefn)/2} 1574.875n {vrefp} 1757.875n {vrefp} 1758.875n
+ {vcmi+(1)*(vrefp-vrefn)/2} 1964.500n {vcmi+(1)*(vrefp-vrefn)/2} 1965.500n {vrefp} 2148.500n {vrefp}
+ 2149.500n {vcmi+(1)*(vrefp-vrefn)/2} 2355.125n {vcmi+(1)*(vrefp-vrefn)/2} 2356.125n {vrefp}
+ 2539.125n {vrefp} 2540.125n {vcmi+(1)*(vrefp-vrefn)/2} 2745.750n {vcmi+(1)*(vrefp-vrefn)/2}
+ 2746.750n {vrefp} 2929.750n {vrefp} 2930.750n {vcmi+(-1)*(vrefp-vrefn)/2} 3136.375n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 3137.375n {vrefp} 3320.375n {vrefp} 3321.375n
+ {vcmi+(0.2)*(vrefp-vrefn)/2} 3527.000n {vcmi+(0.2)*(vrefp-vrefn)/2} 3528.000n {vrefp} 3711.000n
+ {vrefp} 3712.000n {vcmi+(-0.5)*(vrefp-vrefn)/2} 3917.625n {vcmi+(-0.5)*(vrefp-vrefn)/2} 3918.625n
+ {vrefn} 4101.625n {vrefn} 4102.625n {vcmi+(0.5)*(vrefp-vrefn)/2} 4308.250n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 4309.250n {vrefp} 4492.250n {vrefp} 4493.250n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 4698.875n {vcmi+(0.5)*(vrefp-vrefn)/2} 4699.875n {vrefn} 4882.875n
+ {vrefn} 4883.875n {vcmi+(-0.5)*(vrefp-vrefn)/2} 5089.500n {vcmi+(-0.5)*(vrefp-vrefn)/2} 5090.500n
+ {vrefp} 5273.500n {vrefp} 5274.500n {vcmi+(1)*(vrefp-vrefn)/2} 5480.125n {vcmi+(1)*(vrefp-vrefn)/2}
+ 5481.125n {vrefn} 5664.125n {vrefn} 5665.125n {vcmi+(-1)*(vrefp-vrefn)/2} 5870.750n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 5871.750n {vrefp} 6054.750n {vrefp} 6055.750n
+ {vcmi+(1)*(vrefp-vrefn)/2} 6261.375n {vcmi+(1)*(vrefp-vrefn)/2} 6262.375n {vrefn} 6445.375n {vrefn}
+ 6446.375n {vcmi+(1)*(vrefp-vrefn)/2} 6652.000n {vcmi+(1)*(vrefp-vrefn)/2} 6653.000n {vrefn}
+ 6836.000n {vrefn} 6837.000n {vcmi+(0.6)*(vrefp-vrefn)/2} 7042.625n {vcmi+(0.6)*(vrefp-vrefn)/2}
+ 7043.625n {vrefn} 7226.625n {vrefn} 7227.625n {vcmi+(0.5)*(vrefp-vrefn)/2} 7433.250n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 7434.250n {vrefp} 7617.250n {vrefp} 7618.250n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 7823.875n {vcmi+(-0.5)*(vrefp-vrefn)/2} 7824.875n {vrefn} 8007.875n
+ {vrefn} 8008.875n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8214.500n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8215.500n
+ {vrefp} 8398.500n {vrefp} 8399.500n {vcmi+(0.5)*(vrefp-vrefn)/2} 8605.125n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 8606.125n {vrefn} 8789.125n {vrefn} 8790.125n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 8995.750n {vcmi+(-1)*(vrefp-vrefn)/2} 8996.750n {vrefp} 9179.750n
+ {vrefp} 9180.750n {vcmi+(1)*(vrefp-vrefn)/2} 9386.375n {vcmi+(1)*(vrefp-vrefn)/2} 9387.375n {vrefn}
+ 9570.375n {vrefn} 9571.375n {vcmi+(1)*(vrefp-vrefn)/2})
vfbp_src fbp_s 0 pwl(0 {vrefn} 402.000n {vrefn} 403.000n {vrefn} 586.000n {vrefn} 587.000n {vrefp}
+ 792.625n {vrefp} 793.625n {vrefn} 976.625n {vrefn} 977.625n {vrefp} 1183.250n {vrefp} 1184.250n
+ {vrefn} 1367.250n {vrefn} 1368.250n {vrefp} 1573.875n {vrefp} 1574.875n {vrefn} 1757.875n {vrefn}
+ 1758.875n {vrefp} 1964.500n {vrefp} 1965.500n {vrefn} 2148.500n {vrefn} 2149.500n {vrefp} 2355.125n
+ {vrefp} 2356.125n {vrefn} 2539.125n {vrefn} 2540.125n {vrefp} 2745.750n {vrefp} 2746.750n {vrefn}
+ 2929.750n {vrefn} 2930.750n {vrefp} 3136.375n {vrefp} 3137.375n {vrefn} 3320.375n {vrefn} 3321.375n
+ {vrefp} 3527.000n {vrefp} 3528.000n {vrefn} 3711.000n {vrefn} 3712.000n {vrefp} 3917.625n {vrefp}
+ 3918.625n {vrefp} 4101.625n {vrefp} 4102.625n {vrefn} 4308.250n {vrefn} 4309.250n {vrefn} 4492.250n
+ {vrefn} 4493.250n {vrefp} 4698.875n {vrefp} 4699.875n {vrefp} 4882.875n {vrefp} 4883.875n {vrefn}
+ 5089.500n {vrefn} 5090.500n {vrefn} 5273.500n {vrefn} 5274.500n {vrefp} 5480.125n {vrefp} 5481.125n
+ {vrefp} 5664.125n {vrefp} 5665.125n {vrefn} 5870.750n {vrefn} 5871.750n {vrefn} 6054.750n {vrefn}
+ 6055.750n {vrefp} 6261.375n {vrefp} 6262.375n {vrefp} 6445.375n {vrefp} 6446.375n {vrefn} 6652.000n
+ {vrefn} 6653.000n {vrefp} 6836.000n {vrefp} 6837.000n {vrefn} 7042.625n {vrefn} 7043.625n {vrefp}
+ 7226.625n {vrefp} 7227.625n {vrefn} 7433.250n {vrefn} 7434.250n {vrefn} 7617.250n {vrefn} 7618.250n
+ {vrefp} 7823.875n {vrefp} 7824.875n {vrefp} 8007.875n {vrefp} 8008.875n {vrefn} 8214.500n {vrefn}
+ 8215.500n {vrefn} 8398.500n {vrefn} 8399.500n {vrefp} 8605.125n {vrefp} 8606.125n {vrefp} 8789.125n
+ {vrefp} 8790.125n {vrefn} 8995.750n {vrefn} 8996.750n {vrefn} 9179.750n {vrefn} 9180.750n {vrefp}
+ 9386.375n {vrefp} 9387.375n {vrefp} 9570.375n {vrefp} 9571.375n {vrefn})
vtinn_src tinn_s 0 pwl(0 {vcmi+(-1)*(vrefp-vrefn)/2} 402.000n {vcmi+(-1)*(vrefp-vrefn)/2} 403.000n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 586.000n {vcmi+(-1)*(vrefp-vrefn)/2} 587.000n {vrefn} 792.625n {vrefn}
+ 793.625n {vcmi+(-1)*(vrefp-vrefn)/2} 976.625n {vcmi+(-1)*(vrefp-vrefn)/2} 977.625n {vrefn}
+ 1183.250n {vrefn} 1184.250n {vcmi+(-1)*(vrefp-vrefn)/2} 1367.250n {vcmi+(-1)*(vrefp-vrefn)/2}
+ 1368.250n {vrefn} 1573.875n {vrefn} 1574.875n {vcmi+(-1)*(vrefp-vrefn)/2} 1757.875n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 1758.875n {vrefn} 1964.500n {vrefn} 1965.500n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 2148.500n {vcmi+(-1)*(vrefp-vrefn)/2} 2149.500n {vrefn} 2355.125n
+ {vrefn} 2356.125n {vcmi+(-1)*(vrefp-vrefn)/2} 2539.125n {vcmi+(-1)*(vrefp-vrefn)/2} 2540.125n
+ {vrefn} 2745.750n {vrefn} 2746.750n {vcmi+(-1)*(vrefp-vrefn)/2} 2929.750n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 2930.750n {vrefn} 3136.375n {vrefn} 3137.375n
+ {vcmi+(1)*(vrefp-vrefn)/2} 3320.375n {vcmi+(1)*(vrefp-vrefn)/2} 3321.375n {vrefn} 3527.000n {vrefn}
+ 3528.000n {vcmi+(-0.2)*(vrefp-vrefn)/2} 3711.000n {vcmi+(-0.2)*(vrefp-vrefn)/2} 3712.000n {vrefn}
+ 3917.625n {vrefn} 3918.625n {vcmi+(0.5)*(vrefp-vrefn)/2} 4101.625n {vcmi+(0.5)*(vrefp-vrefn)/2}
+ 4102.625n {vrefp} 4308.250n {vrefp} 4309.250n {vcmi+(-0.5)*(vrefp-vrefn)/2} 4492.250n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 4493.250n {vrefn} 4698.875n {vrefn} 4699.875n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 4882.875n {vcmi+(-0.5)*(vrefp-vrefn)/2} 4883.875n {vrefp} 5089.500n
+ {vrefp} 5090.500n {vcmi+(0.5)*(vrefp-vrefn)/2} 5273.500n {vcmi+(0.5)*(vrefp-vrefn)/2} 5274.500n
+ {vrefn} 5480.125n {vrefn} 5481.125n {vcmi+(-1)*(vrefp-vrefn)/2} 5664.125n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 5665.125n {vrefp} 5870.750n {vrefp} 5871.750n
+ {vcmi+(1)*(vrefp-vrefn)/2} 6054.750n {vcmi+(1)*(vrefp-vrefn)/2} 6055.750n {vrefn} 6261.375n {vrefn}
+ 6262.375n {vcmi+(-1)*(vrefp-vrefn)/2} 6445.375n {vcmi+(-1)*(vrefp-vrefn)/2} 6446.375n {vrefp}
+ 6652.000n {vrefp} 6653.000n {vcmi+(-1)*(vrefp-vrefn)/2} 6836.000n {vcmi+(-1)*(vrefp-vrefn)/2}
+ 6837.000n {vrefp} 7042.625n {vrefp} 7043.625n {vcmi+(-0.6)*(vrefp-vrefn)/2} 7226.625n
+ {vcmi+(-0.6)*(vrefp-vrefn)/2} 7227.625n {vrefp} 7433.250n {vrefp} 7434.250n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 7617.250n {vcmi+(-0.5)*(vrefp-vrefn)/2} 7618.250n {vrefn} 7823.875n
+ {vrefn} 7824.875n {vcmi+(0.5)*(vrefp-vrefn)/2} 8007.875n {vcmi+(0.5)*(vrefp-vrefn)/2} 8008.875n
+ {vrefp} 8214.500n {vrefp} 8215.500n {vcmi+(0.5)*(vrefp-vrefn)/2} 8398.500n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 8399.500n {vrefn} 8605.125n {vrefn} 8606.125n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 8789.125n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8790.125n {vrefp} 8995.750n
+ {vrefp} 8996.750n {vcmi+(1)*(vrefp-vrefn)/2} 9179.750n {vcmi+(1)*(vrefp-vrefn)/2} 9180.750n {vrefn}
+ 9386.375n {vrefn} 9387.375n {vcmi+(-1)*(vrefp-vrefn)/2} 9570.375n {vcmi+(-1)*(vrefp-vrefn)/2}
+ 9571.375n {vrefp})
vtan_src tan_s 0 pwl(0 {vcmi+(-1)*(vrefp-vrefn)/2} 402.000n {vcmi+(-1)*(vrefp-vrefn)/2} 403.000n
+ {vrefn} 586.000n {vrefn} 587.000n {vcmi+(-1)*(vrefp-vrefn)/2} 792.625n {vcmi+(-1)*(vrefp-vrefn)/2}
+ 793.625n {vrefn} 976.625n {vrefn} 977.625n {vcmi+(-1)*(vrefp-vrefn)/2} 1183.250n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 1184.250n {vrefn} 1367.250n {vrefn} 1368.250n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 1573.875n {vcmi+(-1)*(vrefp-vrefn)/2} 1574.875n {vrefn} 1757.875n
+ {vrefn} 1758.875n {vcmi+(-1)*(vrefp-vrefn)/2} 1964.500n {vcmi+(-1)*(vrefp-vrefn)/2} 1965.500n
+ {vrefn} 2148.500n {vrefn} 2149.500n {vcmi+(-1)*(vrefp-vrefn)/2} 2355.125n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 2356.125n {vrefn} 2539.125n {vrefn} 2540.125n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 2745.750n {vcmi+(-1)*(vrefp-vrefn)/2} 2746.750n {vrefn} 2929.750n
+ {vrefn} 2930.750n {vcmi+(1)*(vrefp-vrefn)/2} 3136.375n {vcmi+(1)*(vrefp-vrefn)/2} 3137.375n {vrefn}
+ 3320.375n {vrefn} 3321.375n {vcmi+(-0.2)*(vrefp-vrefn)/2} 3527.000n {vcmi+(-0.2)*(vrefp-vrefn)/2}
+ 3528.000n {vrefn} 3711.000n {vrefn} 3712.000n {vcmi+(0.5)*(vrefp-vrefn)/2} 3917.625n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 3918.625n {vrefp} 4101.625n {vrefp} 4102.625n
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} 4308.250n {vcmi+(-0.5)*(vrefp-vrefn)/2} 4309.250n {vrefn} 4492.250n
+ {vrefn} 4493.250n {vcmi+(-0.5)*(vrefp-vrefn)/2} 4698.875n {vcmi+(-0.5)*(vrefp-vrefn)/2} 4699.875n
+ {vrefp} 4882.875n {vrefp} 4883.875n {vcmi+(0.5)*(vrefp-vrefn)/2} 5089.500n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 5090.500n {vrefn} 5273.500n {vrefn} 5274.500n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 5480.125n {vcmi+(-1)*(vrefp-vrefn)/2} 5481.125n {vrefp} 5664.125n
+ {vrefp} 5665.125n {vcmi+(1)*(vrefp-vrefn)/2} 5870.750n {vcmi+(1)*(vrefp-vrefn)/2} 5871.750n {vrefn}
+ 6054.750n {vrefn} 6055.750n {vcmi+(-1)*(vrefp-vrefn)/2} 6261.375n {vcmi+(-1)*(vrefp-vrefn)/2}
+ 6262.375n {vrefp} 6445.375n {vrefp} 6446.375n {vcmi+(-1)*(vrefp-vrefn)/2} 6652.000n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 6653.000n {vrefp} 6836.000n {vrefp} 6837.000n
+ {vcmi+(-0.6)*(vrefp-vrefn)/2} 7042.625n {vcmi+(-0.6)*(vrefp-vrefn)/2} 7043.625n {vrefp} 7226.625n
+ {vrefp} 7227.625n {vcmi+(-0.5)*(vrefp-vrefn)/2} 7433.250n {vcmi+(-0.5)*(vrefp-vrefn)/2} 7434.250n
+ {vrefn} 7617.250n {vrefn} 7618.250n {vcmi+(0.5)*(vrefp-vrefn)/2} 7823.875n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 7824.875n {vrefp} 8007.875n {vrefp} 8008.875n
+ {vcmi+(0.5)*(vrefp-vrefn)/2} 8214.500n {vcmi+(0.5)*(vrefp-vrefn)/2} 8215.500n {vrefn} 8398.500n
+ {vrefn} 8399.500n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8605.125n {vcmi+(-0.5)*(vrefp-vrefn)/2} 8606.125n
+ {vrefp} 8789.125n {vrefp} 8790.125n {vcmi+(1)*(vrefp-vrefn)/2} 8995.750n {vcmi+(1)*(vrefp-vrefn)/2}
+ 8996.750n {vrefn} 9179.750n {vrefn} 9180.750n {vcmi+(-1)*(vrefp-vrefn)/2} 9386.375n
+ {vcmi+(-1)*(vrefp-vrefn)/2} 9387.375n {vrefp} 9570.375n {vrefp} 9571.375n
+ {vcmi+(-1)*(vrefp-vrefn)/2})
vfbn_src fbn_s 0 pwl(0 {vrefp} 402.000n {vrefp} 403.000n {vrefp} 586.000n {vrefp} 587.000n {vrefn}
+ 792.625n {vrefn} 793.625n {vrefp} 976.625n {vrefp} 977.625n {vrefn} 1183.250n {vrefn} 1184.250n
+ {vrefp} 1367.250n {vrefp} 1368.250n {vrefn} 1573.875n {vrefn} 1574.875n {vrefp} 1757.875n {vrefp}
+ 1758.875n {vrefn} 1964.500n {vrefn} 1965.500n {vrefp} 2148.500n {vrefp} 2149.500n {vrefn} 2355.125n
+ {vrefn} 2356.125n {vrefp} 2539.125n {vrefp} 2540.125n {vrefn} 2745.750n {vrefn} 2746.750n {vrefp}
+ 2929.750n {vrefp} 2930.750n {vrefn} 3136.375n {vrefn} 3137.375n {vrefp} 3320.375n {vrefp} 3321.375n
+ {vrefn} 3527.000n {vrefn} 3528.000n {vrefp} 3711.000n {vrefp} 3712.000n {vrefn} 3917.625n {vrefn}
+ 3918.625n {vrefn} 4101.625n {vrefn} 4102.625n {vrefp} 4308.250n {vrefp} 4309.250n {vrefp} 4492.250n
+ {vrefp} 4493.250n {vrefn} 4698.875n {vrefn} 4699.875n {vrefn} 4882.875n {vrefn} 4883.875n {vrefp}
+ 5089.500n {vrefp} 5090.500n {vrefp} 5273.500n {vrefp} 5274.500n {vrefn} 5480.125n {vrefn} 5481.125n
+ {vrefn} 5664.125n {vrefn} 5665.125n {vrefp} 5870.750n {vrefp} 5871.750n {vrefp} 6054.750n {vrefp}
+ 6055.750n {vrefn} 6261.375n {vrefn} 6262.375n {vrefn} 6445.375n {vrefn} 6446.375n {vrefp} 6652.000n
+ {vrefp} 6653.000n {vrefn} 6836.000n {vrefn} 6837.000n {vrefp} 7042.625n {vrefp} 7043.625n {vrefn}
+ 7226.625n {vrefn} 7227.625n {vrefp} 7433.250n {vrefp} 7434.250n {vrefp} 7617.250n {vrefp} 7618.250n
+ {vrefn} 7823.875n {vrefn} 7824.875n {vrefn} 8007.875n {vrefn} 8008.875n {vrefp} 8214.500n {vrefp}
+ 8215.500n {vrefp} 8398.500n {vrefp} 8399.500n {vrefn} 8605.125n {vrefn} 8606.125n {vrefn} 8789.125n
+ {vrefn} 8790.125n {vrefp} 8995.750n {vrefp} 8996.750n {vrefp} 9179.750n {vrefp} 9180.750n {vrefn}
+ 9386.375n {vrefn} 9387.375n {vrefn} 9570.375n {vrefn} 9571.375n {vrefp})

rtinp tinp_s tinp 500
rtinn tinn_s tinn 500
rtap tap_s tap 500
rtan tan_s tan 500
rfbp fbp_s fbp 500
rfbn fbn_s fbn 500

* STEP TABLE
* Written by benches/gen/transfer_plates.py.
* The step of each cycle, read back by the measurement.
vstep step 0 pwl(0 0 401.000n 0 402.000n 0 791.625n 0 792.625n 0 1182.250n 0 1183.250n 0 1572.875n 0
+ 1573.875n 0 1963.500n 0 1964.500n 0 2354.125n 0 2355.125n 0 2744.750n 0 2745.750n 0 3135.375n 0
+ 3136.375n -2 3526.000n -2 3527.000n -0.8 3916.625n -0.8 3917.625n 0.5 4307.250n 0.5 4308.250n -0.5
+ 4697.875n -0.5 4698.875n 1.5 5088.500n 1.5 5089.500n -1.5 5479.125n -1.5 5480.125n 2 5869.750n 2
+ 5870.750n -2 6260.375n -2 6261.375n 2 6651.000n 2 6652.000n 2 7041.625n 2 7042.625n 1.6 7432.250n
+ 1.6 7433.250n -0.5 7822.875n -0.5 7823.875n 0.5 8213.500n 0.5 8214.500n -1.5 8604.125n -1.5
+ 8605.125n 1.5 8994.750n 1.5 8995.750n -2 9385.375n -2 9386.375n 2)

* DEVICE AND LOAD
* The second integrator loads V1, and its C_FB2 plates follow the same D.
xdut tinp tinn tap tan v1p v1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm1 vy vbp1 vdda 0 sunwake_int1
xload v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2

.save v(v1p) v(v1n) v(fs) v(step) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)

.control
set num_threads=1
tran 0.2n 10u uic
let vd = v(v1p) - v(v1n)
let xlow = min(v(xdut.xp), v(xdut.xn))
let ylow = min(v(xdut.yp), v(xdut.yn))
linearize vd xlow ylow v(step) v(fs)

* STEP ERRORS
* V1 is read at the end of every PH2 on a uniform 0.2 ns grid, from the idle cycle after
* reset onwards. The error is scaled to the output step of one full-scale reference step
* (k times vrefp - vrefn).
let fsv = v(fs)[0]
let k = 1/7
let failed = 0
let t = 400e-9 + 6 * 390.625e-9 + 364e-9
let last = length(vd) - 1
let index = floor(t / 0.2e-9 + 0.5)
if index + 17 * 1954 > last
  let failed = 1
end
let vprev = vd[index]
let worst = 0
let n = 0
while n < 17 & failed = 0
  let t = t + 390.625e-9
  let index = floor(t / 0.2e-9 + 0.5)
  let vnow = vd[index]
  let snow = v(step)[index]
  let err = 100 * abs(vnow - vprev - k * snow * fsv) / (k * fsv)
  echo step $&n s $&snow error $&err %
  if err > worst
    let worst = err
  end
  let vprev = vnow
  let n = n + 1
end

* SUMMING NODE LOWS
* Taken from the end of reset to the end of the run.
let first = floor((400e-9 + 6 * 390.625e-9) / 0.2e-9)
let x_min = vecmin(xlow[first, last])
let y_min = vecmin(ylow[first, last])

if failed = 0
  echo error_pct = $&worst
  echo x_min_v = $&x_min
  echo y_min_v = $&y_min
else
  echo the run is shorter than the step table, no figures printed
end
.endc
.end
