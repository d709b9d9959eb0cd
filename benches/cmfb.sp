sunwake common-mode settling of both amplifiers from a zero state
.include cells/sunwake_ota.spice
.include cells/sunwake_int1.spice
.include cells/sunwake_int2.spice

.param period=390.625n start={16*period}
.options method=gear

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

* PHASES
* The wake-up sequence holds RST from time zero, starts the phases after 16 idle cycles and
* releases RST after 8 clocked cycles. PH1 rises with the clock and falls at 178 ns, PH2 runs
* from 184 ns to 368 ns, and the early phases fall 3 ns ahead of their own phase.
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
vrst rst_s 0 pwl(0 {vdd} {start+8*period-15n} {vdd} {start+8*period-14n} 0)
rrst rst_s rst 50
vrstb rstb_s 0 pwl(0 0 {start+8*period-15n} 0 {start+8*period-14n} {vdd})
rrstb rstb_s rstb 50

* PLATE DRIVE
* The PWL sources of this section are written by benches/gen/cmfb_plates.py.
* The input sits at mid-scale and D follows the ideal loop from its reset state (D = 0).
* Every plate sees its level through a switch-sized resistance, 2 ns after its phase rises.
vtinp_src tinp_s 0 pwl(0 {vcmi} 6252.000n {vcmi} 6253.000n {vcmi} 6436.000n {vcmi} 6437.000n {vrefn}
+ 6642.625n {vrefn} 6643.625n {vcmi} 6826.625n {vcmi} 6827.625n {vrefn} 7033.250n {vrefn} 7034.250n
+ {vcmi} 7217.250n {vcmi} 7218.250n {vrefn} 7423.875n {vrefn} 7424.875n {vcmi} 7607.875n {vcmi}
+ 7608.875n {vrefn} 7814.500n {vrefn} 7815.500n {vcmi} 7998.500n {vcmi} 7999.500n {vrefn} 8205.125n
+ {vrefn} 8206.125n {vcmi} 8389.125n {vcmi} 8390.125n {vrefn} 8595.750n {vrefn} 8596.750n {vcmi}
+ 8779.750n {vcmi} 8780.750n {vrefn} 8986.375n {vrefn} 8987.375n {vcmi} 9170.375n {vcmi} 9171.375n
+ {vrefn} 9377.000n {vrefn} 9378.000n {vcmi} 9561.000n {vcmi} 9562.000n {vrefn} 9767.625n {vrefn}
+ 9768.625n {vcmi} 9951.625n {vcmi} 9952.625n {vrefp} 10158.250n {vrefp} 10159.250n {vcmi} 10342.250n
+ {vcmi} 10343.250n {vrefp} 10548.875n {vrefp} 10549.875n {vcmi} 10732.875n {vcmi} 10733.875n {vrefn}
+ 10939.500n {vrefn} 10940.500n {vcmi} 11123.500n {vcmi} 11124.500n {vrefn} 11330.125n {vrefn}
+ 11331.125n {vcmi} 11514.125n {vcmi} 11515.125n {vrefp} 11720.750n {vrefp} 11721.750n {vcmi}
+ 11904.750n {vcmi} 11905.750n {vrefp} 12111.375n {vrefp} 12112.375n {vcmi} 12295.375n {vcmi}
+ 12296.375n {vrefn} 12502.000n {vrefn} 12503.000n {vcmi} 12686.000n {vcmi} 12687.000n {vrefn}
+ 12892.625n {vrefn} 12893.625n {vcmi} 13076.625n {vcmi} 13077.625n {vrefp} 13283.250n {vrefp}
+ 13284.250n {vcmi} 13467.250n {vcmi} 13468.250n {vrefp} 13673.875n {vrefp} 13674.875n {vcmi}
+ 13857.875n {vcmi} 13858.875n {vrefn} 14064.500n {vrefn} 14065.500n {vcmi} 14248.500n {vcmi}
+ 14249.500n {vrefn} 14455.125n {vrefn} 14456.125n {vcmi} 14639.125n {vcmi} 14640.125n {vrefp}
+ 14845.750n {vrefp} 14846.750n {vcmi} 15029.750n {vcmi} 15030.750n {vrefp} 15236.375n {vrefp}
+ 15237.375n {vcmi} 15420.375n {vcmi} 15421.375n {vrefn} 15627.000n {vrefn} 15628.000n {vcmi}
+ 15811.000n {vcmi} 15812.000n {vrefn} 16017.625n {vrefn} 16018.625n {vcmi} 16201.625n {vcmi}
+ 16202.625n {vrefp} 16408.250n {vrefp} 16409.250n {vcmi} 16592.250n {vcmi} 16593.250n {vrefp}
+ 16798.875n {vrefp} 16799.875n {vcmi} 16982.875n {vcmi} 16983.875n {vrefn} 17189.500n {vrefn}
+ 17190.500n {vcmi} 17373.500n {vcmi} 17374.500n {vrefn} 17580.125n {vrefn} 17581.125n {vcmi}
+ 17764.125n {vcmi} 17765.125n {vrefp})
vtap_src tap_s 0 pwl(0 {vcmi} 6252.000n {vcmi} 6253.000n {vrefn} 6436.000n {vrefn} 6437.000n {vcmi}
+ 6642.625n {vcmi} 6643.625n {vrefn} 6826.625n {vrefn} 6827.625n {vcmi} 7033.250n {vcmi} 7034.250n
+ {vrefn} 7217.250n {vrefn} 7218.250n {vcmi} 7423.875n {vcmi} 7424.875n {vrefn} 7607.875n {vrefn}
+ 7608.875n {vcmi} 7814.500n {vcmi} 7815.500n {vrefn} 7998.500n {vrefn} 7999.500n {vcmi} 8205.125n
+ {vcmi} 8206.125n {vrefn} 8389.125n {vrefn} 8390.125n {vcmi} 8595.750n {vcmi} 8596.750n {vrefn}
+ 8779.750n {vrefn} 8780.750n {vcmi} 8986.375n {vcmi} 8987.375n {vrefn} 9170.375n {vrefn} 9171.375n
+ {vcmi} 9377.000n {vcmi} 9378.000n {vrefn} 9561.000n {vrefn} 9562.000n {vcmi} 9767.625n {vcmi}
+ 9768.625n {vrefp} 9951.625n {vrefp} 9952.625n {vcmi} 10158.250n {vcmi} 10159.250n {vrefp}
+ 10342.250n {vrefp} 10343.250n {vcmi} 10548.875n {vcmi} 10549.875n {vrefn} 10732.875n {vrefn}
+ 10733.875n {vcmi} 10939.500n {vcmi} 10940.500n {vrefn} 11123.500n {vrefn} 11124.500n {vcmi}
+ 11330.125n {vcmi} 11331.125n {vrefp} 11514.125n {vrefp} 11515.125n {vcmi} 11720.750n {vcmi}
+ 11721.750n {vrefp} 11904.750n {vrefp} 11905.750n {vcmi} 12111.375n {vcmi} 12112.375n {vrefn}
+ 12295.375n {vrefn} 12296.375n {vcmi} 12502.000n {vcmi} 12503.000n {vrefn} 12686.000n {vrefn}
+ 12687.000n {vcmi} 12892.625n {vcmi} 12893.625n {vrefp} 13076.625n {vrefp} 13077.625n {vcmi}
+ 13283.250n {vcmi} 13284.250n {vrefp} 13467.250n {vrefp} 13468.250n {vcmi} 13673.875n {vcmi}
+ 13674.875n {vrefn} 13857.875n {vrefn} 13858.875n {vcmi} 14064.500n {vcmi} 14065.500n {vrefn}
+ 14248.500n {vrefn} 14249.500n {vcmi} 14455.125n {vcmi} 14456.125n {vrefp} 14639.125n {vrefp}
+ 14640.125n {vcmi} 14845.750n {vcmi} 14846.750n {vrefp} 15029.750n {vrefp} 15030.750n {vcmi}
+ 15236.375n {vcmi} 15237.375n {vrefn} 15420.375n {vrefn} 15421.375n {vcmi} 15627.000n {vcmi}
+ 15628.000n {vrefn} 15811.000n {vrefn} 15812.000n {vcmi} 16017.625n {vcmi} 16018.625n {vrefp}
+ 16201.625n {vrefp} 16202.625n {vcmi} 16408.250n {vcmi} 16409.250n {vrefp} 16592.250n {vrefp}
+ 16593.250n {vcmi} 16798.875n {vcmi} 16799.875n {vrefn} 16982.875n {vrefn} 16983.875n {vcmi}
+ 17189.500n {vcmi} 17190.500n {vrefn} 17373.500n {vrefn} 17374.500n {vcmi} 17580.125n {vcmi}
+ 17581.125n {vrefp} 17764.125n {vrefp} 17765.125n {vcmi})
vfbp_src fbp_s 0 pwl(0 {vrefp} 6252.000n {vrefp} 6253.000n {vrefp} 6436.000n {vrefp} 6437.000n
+ {vrefn} 6642.625n {vrefn} 6643.625n {vrefp} 6826.625n {vrefp} 6827.625n {vrefn} 7033.250n {vrefn}
+ 7034.250n {vrefp} 7217.250n {vrefp} 7218.250n {vrefn} 7423.875n {vrefn} 7424.875n {vrefp} 7607.875n
+ {vrefp} 7608.875n {vrefn} 7814.500n {vrefn} 7815.500n {vrefp} 7998.500n {vrefp} 7999.500n {vrefn}
+ 8205.125n {vrefn} 8206.125n {vrefp} 8389.125n {vrefp} 8390.125n {vrefn} 8595.750n {vrefn} 8596.750n
+ {vrefp} 8779.750n {vrefp} 8780.750n {vrefn} 8986.375n {vrefn} 8987.375n {vrefp} 9170.375n {vrefp}
+ 9171.375n {vrefn} 9377.000n {vrefn} 9378.000n {vrefp} 9561.000n {vrefp} 9562.000n {vrefn} 9767.625n
+ {vrefn} 9768.625n {vrefn} 9951.625n {vrefn} 9952.625n {vrefp} 10158.250n {vrefp} 10159.250n {vrefn}
+ 10342.250n {vrefn} 10343.250n {vrefp} 10548.875n {vrefp} 10549.875n {vrefp} 10732.875n {vrefp}
+ 10733.875n {vrefn} 10939.500n {vrefn} 10940.500n {vrefp} 11123.500n {vrefp} 11124.500n {vrefn}
+ 11330.125n {vrefn} 11331.125n {vrefn} 11514.125n {vrefn} 11515.125n {vrefp} 11720.750n {vrefp}
+ 11721.750n {vrefn} 11904.750n {vrefn} 11905.750n {vrefp} 12111.375n {vrefp} 12112.375n {vrefp}
+ 12295.375n {vrefp} 12296.375n {vrefn} 12502.000n {vrefn} 12503.000n {vrefp} 12686.000n {vrefp}
+ 12687.000n {vrefn} 12892.625n {vrefn} 12893.625n {vrefn} 13076.625n {vrefn} 13077.625n {vrefp}
+ 13283.250n {vrefp} 13284.250n {vrefn} 13467.250n {vrefn} 13468.250n {vrefp} 13673.875n {vrefp}
+ 13674.875n {vrefp} 13857.875n {vrefp} 13858.875n {vrefn} 14064.500n {vrefn} 14065.500n {vrefp}
+ 14248.500n {vrefp} 14249.500n {vrefn} 14455.125n {vrefn} 14456.125n {vrefn} 14639.125n {vrefn}
+ 14640.125n {vrefp} 14845.750n {vrefp} 14846.750n {vrefn} 15029.750n {vrefn} 15030.750n {vrefp}
+ 15236.375n {vrefp} 15237.375n {vrefp} 15420.375n {vrefp} 15421.375n {vrefn} 15627.000n {vrefn}
+ 15628.000n {vrefp} 15811.000n {vrefp} 15812.000n {vrefn} 16017.625n {vrefn} 16018.625n {vrefn}
+ 16201.625n {vrefn} 16202.625n {vrefp} 16408.250n {vrefp} 16409.250n {vrefn} 16592.250n {vrefn}
+ 16593.250n {vrefp} 16798.875n {vrefp} 16799.875n {vrefp} 16982.875n {vrefp} 16983.875n {vrefn}
+ 17189.500n {vrefn} 17190.500n {vrefp} 17373.500n {vrefp} 17374.500n {vrefn} 17580.125n {vrefn}
+ 17581.125n {vrefn} 17764.125n {vrefn} 17765.125n {vrefp})
vtinn_src tinn_s 0 pwl(0 {vcmi} 6252.000n {vcmi} 6253.000n {vcmi} 6436.000n {vcmi} 6437.000n {vrefp}
+ 6642.625n {vrefp} 6643.625n {vcmi} 6826.625n {vcmi} 6827.625n {vrefp} 7033.250n {vrefp} 7034.250n
+ {vcmi} 7217.250n {vcmi} 7218.250n {vrefp} 7423.875n {vrefp} 7424.875n {vcmi} 7607.875n {vcmi}
+ 7608.875n {vrefp} 7814.500n {vrefp} 7815.500n {vcmi} 7998.500n {vcmi} 7999.500n {vrefp} 8205.125n
+ {vrefp} 8206.125n {vcmi} 8389.125n {vcmi} 8390.125n {vrefp} 8595.750n {vrefp} 8596.750n {vcmi}
+ 8779.750n {vcmi} 8780.750n {vrefp} 8986.375n {vrefp} 8987.375n {vcmi} 9170.375n {vcmi} 9171.375n
+ {vrefp} 9377.000n {vrefp} 9378.000n {vcmi} 9561.000n {vcmi} 9562.000n {vrefp} 9767.625n {vrefp}
+ 9768.625n {vcmi} 9951.625n {vcmi} 9952.625n {vrefn} 10158.250n {vrefn} 10159.250n {vcmi} 10342.250n
+ {vcmi} 10343.250n {vrefn} 10548.875n {vrefn} 10549.875n {vcmi} 10732.875n {vcmi} 10733.875n {vrefp}
+ 10939.500n {vrefp} 10940.500n {vcmi} 11123.500n {vcmi} 11124.500n {vrefp} 11330.125n {vrefp}
+ 11331.125n {vcmi} 11514.125n {vcmi} 11515.125n {vrefn} 11720.750n {vrefn} 11721.750n {vcmi}
+ 11904.750n {vcmi} 11905.750n {vrefn} 12111.375n {vrefn} 12112.375n {vcmi} 12295.375n {vcmi}
+ 12296.375n {vrefp} 12502.000n {vrefp} 12503.000n {vcmi} 12686.000n {vcmi} 12687.000n {vrefp}
+ 12892.625n {vrefp} 12893.625n {vcmi} 13076.625n {vcmi} 13077.625n {vrefn} 13283.250n {vrefn}
+ 13284.250n {vcmi} 13467.250n {vcmi} 13468.250n {vrefn} 13673.875n {vrefn} 13674.875n {vcmi}
+ 13857.875n {vcmi} 13858.875n {vrefp} 14064.500n {vrefp} 14065.500n {vcmi} 14248.500n {vcmi}
+ 14249.500n {vrefp} 14455.125n {vrefp} 14456.125n {vcmi} 14639.125n {vcmi} 14640.125n {vrefn}
+ 14845.750n {vrefn} 14846.750n {vcmi} 15029.750n {vcmi} 15030.750n {vrefn} 15236.375n {vrefn}
+ 15237.375n {vcmi} 15420.375n {vcmi} 15421.375n {vrefp} 15627.000n {vrefp} 15628.000n {vcmi}
+ 15811.000n {vcmi} 15812.000n {vrefp} 16017.625n {vrefp} 16018.625n {vcmi} 16201.625n {vcmi}
+ 16202.625n {vrefn} 16408.250n {vrefn} 16409.250n {vcmi} 16592.250n {vcmi} 16593.250n {vrefn}
+ 16798.875n {vrefn} 16799.875n {vcmi} 16982.875n {vcmi} 16983.875n {vrefp} 17189.500n {vrefp}
+ 17190.500n {vcmi} 17373.500n {vcmi} 17374.500n {vrefp} 17580.125n {vrefp} 17581.125n {vcmi}
+ 17764.125n {vcmi} 17765.125n {vrefn})
vtan_src tan_s 0 pwl(0 {vcmi} 6252.000n {vcmi} 6253.000n {vrefp} 6436.000n {vrefp} 6437.000n {vcmi}
+ 6642.625n {vcmi} 6643.625n {vrefp} 6826.625n {vrefp} 6827.625n {vcmi} 7033.250n {vcmi} 7034.250n
+ {vrefp} 7217.250n {vrefp} 7218.250n {vcmi} 7423.875n {vcmi} 7424.875n {vrefp} 7607.875n {vrefp}
+ 7608.875n {vcmi} 7814.500n {vcmi} 7815.500n {vrefp} 7998.500n {vrefp} 7999.500n {vcmi} 8205.125n
+ {vcmi} 8206.125n {vrefp} 8389.125n {vrefp} 8390.125n {vcmi} 8595.750n {vcmi} 8596.750n {vrefp}
+ 8779.750n {vrefp} 8780.750n {vcmi} 8986.375n {vcmi} 8987.375n {vrefp} 9170.375n {vrefp} 9171.375n
+ {vcmi} 9377.000n {vcmi} 9378.000n {vrefp} 9561.000n {vrefp} 9562.000n {vcmi} 9767.625n {vcmi}
+ 9768.625n {vrefn} 9951.625n {vrefn} 9952.625n {vcmi} 10158.250n {vcmi} 10159.250n {vrefn}
+ 10342.250n {vrefn} 10343.250n {vcmi} 10548.875n {vcmi} 10549.875n {vrefp} 10732.875n {vrefp}
+ 10733.875n {vcmi} 10939.500n {vcmi} 10940.500n {vrefp} 11123.500n {vrefp} 11124.500n {vcmi}
+ 11330.125n {vcmi} 11331.125n {vrefn} 11514.125n {vrefn} 11515.125n {vcmi} 11720.750n {vcmi}
+ 11721.750n {vrefn} 11904.750n {vrefn} 11905.750n {vcmi} 12111.375n {vcmi} 12112.375n {vrefp}
+ 12295.375n {vrefp} 12296.375n {vcmi} 12502.000n {vcmi} 12503.000n {vrefp} 12686.000n {vrefp}
+ 12687.000n {vcmi} 12892.625n {vcmi} 12893.625n {vrefn} 13076.625n {vrefn} 13077.625n {vcmi}
+ 13283.250n {vcmi} 13284.250n {vrefn} 13467.250n {vrefn} 13468.250n {vcmi} 13673.875n {vcmi}
+ 13674.875n {vrefp} 13857.875n {vrefp} 13858.875n {vcmi} 14064.500n {vcmi} 14065.500n {vrefp}
+ 14248.500n {vrefp} 14249.500n {vcmi} 14455.125n {vcmi} 14456.125n {vrefn} 14639.125n {vrefn}
+ 14640.125n {vcmi} 14845.750n {vcmi} 14846.750n {vrefn} 15029.750n {vrefn} 15030.750n {vcmi}
+ 15236.375n {vcmi} 15237.375n {vrefp} 15420.375n {vrefp} 15421.375n {vcmi} 15627.000n {vcmi}
+ 15628.000n {vrefp} 15811.000n {vrefp} 15812.000n {vcmi} 16017.625n {vcmi} 16018.625n {vrefn}
+ 16201.625n {vrefn} 16202.625n {vcmi} 16408.250n {vcmi} 16409.250n {vrefn} 16592.250n {vrefn}
+ 16593.250n {vcmi} 16798.875n {vcmi} 16799.875n {vrefp} 16982.875n {vrefp} 16983.875n {vcmi}
+ 17189.500n {vcmi} 17190.500n {vrefp} 17373.500n {vrefp} 17374.500n {vcmi} 17580.125n {vcmi}
+ 17581.125n {vrefn} 17764.125n {vrefn} 17765.125n {vcmi})
vfbn_src fbn_s 0 pwl(0 {vrefn} 6252.000n {vrefn} 6253.000n {vrefn} 6436.000n {vrefn} 6437.000n
+ {vrefp} 6642.625n {vrefp} 6643.625n {vrefn} 6826.625n {vrefn} 6827.625n {vrefp} 7033.250n {vrefp}
+ 7034.250n {vrefn} 7217.250n {vrefn} 7218.250n {vrefp} 7423.875n {vrefp} 7424.875n {vrefn} 7607.875n
+ {vrefn} 7608.875n {vrefp} 7814.500n {vrefp} 7815.500n {vrefn} 7998.500n {vrefn} 7999.500n {vrefp}
+ 8205.125n {vrefp} 8206.125n {vrefn} 8389.125n {vrefn} 8390.125n {vrefp} 8595.750n {vrefp} 8596.750n
+ {vrefn} 8779.750n {vrefn} 8780.750n {vrefp} 8986.375n {vrefp} 8987.375n {vrefn} 9170.375n {vrefn}
+ 9171.375n {vrefp} 9377.000n {vrefp} 9378.000n {vrefn} 9561.000n {vrefn} 9562.000n {vrefp} 9767.625n
+ {vrefp} 9768.625n {vrefp} 9951.625n {vrefp} 9952.625n {vrefn} 10158.250n {vrefn} 10159.250n {vrefp}
+ 10342.250n {vrefp} 10343.250n {vrefn} 10548.875n {vrefn} 10549.875n {vrefn} 10732.875n {vrefn}
+ 10733.875n {vrefp} 10939.500n {vrefp} 10940.500n {vrefn} 11123.500n {vrefn} 11124.500n {vrefp}
+ 11330.125n {vrefp} 11331.125n {vrefp} 11514.125n {vrefp} 11515.125n {vrefn} 11720.750n {vrefn}
+ 11721.750n {vrefp} 11904.750n {vrefp} 11905.750n {vrefn} 12111.375n {vrefn} 12112.375n {vrefn}
+ 12295.375n {vrefn} 12296.375n {vrefp} 12502.000n {vrefp} 12503.000n {vrefn} 12686.000n {vrefn}
+ 12687.000n {vrefp} 12892.625n {vrefp} 12893.625n {vrefp} 13076.625n {vrefp} 13077.625n {vrefn}
+ 13283.250n {vrefn} 13284.250n {vrefp} 13467.250n {vrefp} 13468.250n {vrefn} 13673.875n {vrefn}
+ 13674.875n {vrefn} 13857.875n {vrefn} 13858.875n {vrefp} 14064.500n {vrefp} 14065.500n {vrefn}
+ 14248.500n {vrefn} 14249.500n {vrefp} 14455.125n {vrefp} 14456.125n {vrefp} 14639.125n {vrefp}
+ 14640.125n {vrefn} 14845.750n {vrefn} 14846.750n {vrefp} 15029.750n {vrefp} 15030.750n {vrefn}
+ 15236.375n {vrefn} 15237.375n {vrefn} 15420.375n {vrefn} 15421.375n {vrefp} 15627.000n {vrefp}
+ 15628.000n {vrefn} 15811.000n {vrefn} 15812.000n {vrefp} 16017.625n {vrefp} 16018.625n {vrefp}
+ 16201.625n {vrefp} 16202.625n {vrefn} 16408.250n {vrefn} 16409.250n {vrefp} 16592.250n {vrefp}
+ 16593.250n {vrefn} 16798.875n {vrefn} 16799.875n {vrefn} 16982.875n {vrefn} 16983.875n {vrefp}
+ 17189.500n {vrefp} 17190.500n {vrefn} 17373.500n {vrefn} 17374.500n {vrefp} 17580.125n {vrefp}
+ 17581.125n {vrefp} 17764.125n {vrefp} 17765.125n {vrefn})
rtinp tinp_s tinp 500
rtinn tinn_s tinn 500
rtap tap_s tap 500
rtan tan_s tan 500
rfbp fbp_s fbp 500
rfbn fbn_s fbn 500

xint1 tinp tinn tap tan v1p v1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm1 vy vbp1 vdda 0 sunwake_int1
xint2 v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2

* COMPARATOR LOAD
cv2p v2p 0 20f
cv2n v2n 0 20f

.save v(v1p) v(v1n) v(v2p) v(v2n)

.control
set num_threads=1
tran 0.5n 17.97u uic
let cm1 = (v(v1p) + v(v1n)) / 2
let cm2 = (v(v2p) + v(v2n)) / 2
linearize cm1 cm2

* SAMPLES
* The common mode of each output is read on a uniform 0.5 ns grid 4 ns before every PH1 and
* PH2 falls, for the 30 cycles after the phases start.
let failed = 0
let t0 = 16 * 390.625e-9
let s1 = vector(60)
let s2 = vector(60)
let k = 0
while k < 60
  let t = t0 + floor(k / 2) * 390.625e-9 + 174e-9
  if k % 2 = 1
    let t = t + 190e-9
  end
  let index = floor(t / 0.5e-9 + 0.5)
  if index > length(cm1) - 1
    let failed = 1
    let index = length(cm1) - 1
  end
  let s1[k] = cm1[index]
  let s2[k] = cm2[index]
  let k = k + 1
end

* SETTLING
* The final value of each phase is the mean of its last four samples. A cycle counts as
* unsettled when either phase of it is 10 mV or more away from its final value.
let settle1 = 0
let settle2 = 0
let phase = 0
while phase < 2
  let f1 = (s1[52 + phase] + s1[54 + phase] + s1[56 + phase] + s1[58 + phase]) / 4
  let f2 = (s2[52 + phase] + s2[54 + phase] + s2[56 + phase] + s2[58 + phase]) / 4
  let k = phase
  while k < 60
    if abs(s1[k] - f1) >= 0.01
      let c = floor(k / 2) + 1
      if c > settle1
        let settle1 = c
      end
    end
    if abs(s2[k] - f2) >= 0.01
      let c = floor(k / 2) + 1
      if c > settle2
        let settle2 = c
      end
    end
    let k = k + 2
  end
  if phase = 1
    let cm1_final = f1
    let cm2_final = f2
  end
  let phase = phase + 1
end
let settle_cycles = settle1
if settle2 > settle1
  let settle_cycles = settle2
end

if failed = 0
  echo settle_cycles = $&settle_cycles
  echo int1_settle_cycles = $&settle1
  echo int2_settle_cycles = $&settle2
  echo int1_cm_v = $&cm1_final
  echo int2_cm_v = $&cm2_final
else
  echo the run is shorter than the sample table, no figures printed
end
.endc
.end
