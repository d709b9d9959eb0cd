sunwake first integrator charge transfer on the wired bench copy, written by benches/gen/wired_cells.py from benches/transfer.sp
.include cells/sunwake_ota.spice
.include cells/sunwake_ota2.spice
.include cells/sunwake_int1.spice
.include wired/sunwake_ota_wired.spice
.include wired/sunwake_int1_wired.spice
.include cells/sunwake_int2.spice
.include support/macro.inc

.param period=390.625n en_edge=2 clk_edge=18 rst_edge=26
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear klu

* PHASE EDGES
* Delay from the clock edge that starts the first PH1 to the 50% rise of that PH1 and of the PH2
* after it. These defaults hold at tt and serve the first pass only. The control section measures
* both edges of the macro's own phase generator in that pass and runs the main pass with the
* measured delays, because the edges move with process, temperature and the MIM corner as well
* as the supply.
.param ph1_at=10.05n ph2_at=201.05n
vph1_at ph1_at 0 {ph1_at}
vph2_at ph2_at 0 {ph2_at}
vfs fs 0 {vrefp-vrefn}

* PLATE DRIVE
* The PWL sources of this section are written by benches/gen/transfer_plates.py.
* Every plate sees the input or the DAC level of its phase through a switch-sized resistance,
* 2 ns after its phase rises, which is where the kit-cell gating puts the DAC edges. A step
* s = u - d (input u, DAC level d, in units of the reference) moves V1 by s (vrefp - vrefn) / 7.
* Plate steps of 0.25, 0.75 and 1.0 V a side are s = 0.5, 1.5 and 2. After reset V1 is walked
* to the bottom of its swing (-0.4 V), stepped up and back by each size, walked to the top and
* stepped down and back the same way. Cycles count from the first PH1, which follows the one PH2
* that the phase generator gives after CLK_EN rises.
vtinp_src tinp_s 0 pwl(0 {vcmi+(1)*(vrefp-vrefn)/2} {7423.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {7424.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {7423.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {7424.875n+ph2_at} {vrefp} {7814.500n+ph1_at} {vrefp} {7815.500n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {7814.500n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {7815.500n+ph2_at} {vrefp} {8205.125n+ph1_at} {vrefp}
+ {8206.125n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {8205.125n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {8206.125n+ph2_at} {vrefp} {8595.750n+ph1_at} {vrefp} {8596.750n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {8595.750n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {8596.750n+ph2_at} {vrefp} {8986.375n+ph1_at} {vrefp}
+ {8987.375n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {8986.375n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {8987.375n+ph2_at} {vrefp} {9377.000n+ph1_at} {vrefp} {9378.000n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {9377.000n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {9378.000n+ph2_at} {vrefp} {9767.625n+ph1_at} {vrefp}
+ {9768.625n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {9767.625n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {9768.625n+ph2_at} {vrefp} {10158.250n+ph1_at} {vrefp} {10159.250n+ph1_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {10158.250n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {10159.250n+ph2_at}
+ {vrefp} {10548.875n+ph1_at} {vrefp} {10549.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {10548.875n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {10549.875n+ph2_at} {vrefp} {10939.500n+ph1_at}
+ {vrefp} {10940.500n+ph1_at} {vcmi+(0.2)*(vrefp-vrefn)/2} {10939.500n+ph2_at}
+ {vcmi+(0.2)*(vrefp-vrefn)/2} {10940.500n+ph2_at} {vrefp} {11330.125n+ph1_at} {vrefp}
+ {11331.125n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {11330.125n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {11331.125n+ph2_at} {vrefn} {11720.750n+ph1_at} {vrefn} {11721.750n+ph1_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {11720.750n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {11721.750n+ph2_at}
+ {vrefp} {12111.375n+ph1_at} {vrefp} {12112.375n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {12111.375n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {12112.375n+ph2_at} {vrefn} {12502.000n+ph1_at}
+ {vrefn} {12503.000n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {12502.000n+ph2_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {12503.000n+ph2_at} {vrefp} {12892.625n+ph1_at} {vrefp}
+ {12893.625n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {12892.625n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {12893.625n+ph2_at} {vrefn} {13283.250n+ph1_at} {vrefn} {13284.250n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {13283.250n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {13284.250n+ph2_at}
+ {vrefp} {13673.875n+ph1_at} {vrefp} {13674.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {13673.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {13674.875n+ph2_at} {vrefn} {14064.500n+ph1_at}
+ {vrefn} {14065.500n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {14064.500n+ph2_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {14065.500n+ph2_at} {vrefn} {14455.125n+ph1_at} {vrefn}
+ {14456.125n+ph1_at} {vcmi+(0.6)*(vrefp-vrefn)/2} {14455.125n+ph2_at} {vcmi+(0.6)*(vrefp-vrefn)/2}
+ {14456.125n+ph2_at} {vrefn} {14845.750n+ph1_at} {vrefn} {14846.750n+ph1_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {14845.750n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {14846.750n+ph2_at}
+ {vrefp} {15236.375n+ph1_at} {vrefp} {15237.375n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {15236.375n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {15237.375n+ph2_at} {vrefn} {15627.000n+ph1_at}
+ {vrefn} {15628.000n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {15627.000n+ph2_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {15628.000n+ph2_at} {vrefp} {16017.625n+ph1_at} {vrefp}
+ {16018.625n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {16017.625n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {16018.625n+ph2_at} {vrefn} {16408.250n+ph1_at} {vrefn} {16409.250n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {16408.250n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {16409.250n+ph2_at}
+ {vrefp} {16798.875n+ph1_at} {vrefp} {16799.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {16798.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {16799.875n+ph2_at} {vrefn})
vtap_src tap_s 0 pwl(0 {vcmi+(1)*(vrefp-vrefn)/2} {7423.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {7424.875n+ph1_at} {vrefp} {7423.875n+ph2_at} {vrefp} {7424.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {7814.500n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {7815.500n+ph1_at} {vrefp} {7814.500n+ph2_at} {vrefp}
+ {7815.500n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {8205.125n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {8206.125n+ph1_at} {vrefp} {8205.125n+ph2_at} {vrefp} {8206.125n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {8595.750n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {8596.750n+ph1_at} {vrefp} {8595.750n+ph2_at} {vrefp}
+ {8596.750n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {8986.375n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {8987.375n+ph1_at} {vrefp} {8986.375n+ph2_at} {vrefp} {8987.375n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {9377.000n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {9378.000n+ph1_at} {vrefp} {9377.000n+ph2_at} {vrefp}
+ {9378.000n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {9767.625n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {9768.625n+ph1_at} {vrefp} {9767.625n+ph2_at} {vrefp} {9768.625n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {10158.250n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {10159.250n+ph1_at} {vrefp} {10158.250n+ph2_at}
+ {vrefp} {10159.250n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {10548.875n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {10549.875n+ph1_at} {vrefp} {10548.875n+ph2_at} {vrefp}
+ {10549.875n+ph2_at} {vcmi+(0.2)*(vrefp-vrefn)/2} {10939.500n+ph1_at} {vcmi+(0.2)*(vrefp-vrefn)/2}
+ {10940.500n+ph1_at} {vrefp} {10939.500n+ph2_at} {vrefp} {10940.500n+ph2_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {11330.125n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {11331.125n+ph1_at}
+ {vrefn} {11330.125n+ph2_at} {vrefn} {11331.125n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {11720.750n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {11721.750n+ph1_at} {vrefp} {11720.750n+ph2_at}
+ {vrefp} {11721.750n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {12111.375n+ph1_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {12112.375n+ph1_at} {vrefn} {12111.375n+ph2_at} {vrefn}
+ {12112.375n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {12502.000n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {12503.000n+ph1_at} {vrefp} {12502.000n+ph2_at} {vrefp} {12503.000n+ph2_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {12892.625n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {12893.625n+ph1_at}
+ {vrefn} {12892.625n+ph2_at} {vrefn} {12893.625n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {13283.250n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {13284.250n+ph1_at} {vrefp} {13283.250n+ph2_at}
+ {vrefp} {13284.250n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {13673.875n+ph1_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {13674.875n+ph1_at} {vrefn} {13673.875n+ph2_at} {vrefn}
+ {13674.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {14064.500n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {14065.500n+ph1_at} {vrefn} {14064.500n+ph2_at} {vrefn} {14065.500n+ph2_at}
+ {vcmi+(0.6)*(vrefp-vrefn)/2} {14455.125n+ph1_at} {vcmi+(0.6)*(vrefp-vrefn)/2} {14456.125n+ph1_at}
+ {vrefn} {14455.125n+ph2_at} {vrefn} {14456.125n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {14845.750n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {14846.750n+ph1_at} {vrefp} {14845.750n+ph2_at}
+ {vrefp} {14846.750n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {15236.375n+ph1_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {15237.375n+ph1_at} {vrefn} {15236.375n+ph2_at} {vrefn}
+ {15237.375n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {15627.000n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {15628.000n+ph1_at} {vrefp} {15627.000n+ph2_at} {vrefp} {15628.000n+ph2_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {16017.625n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {16018.625n+ph1_at}
+ {vrefn} {16017.625n+ph2_at} {vrefn} {16018.625n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {16408.250n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {16409.250n+ph1_at} {vrefp} {16408.250n+ph2_at}
+ {vrefp} {16409.250n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {16798.875n+ph1_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {16799.875n+ph1_at} {vrefn} {16798.875n+ph2_at} {vrefn}
+ {16799.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2})
vfbp_src fbp_s 0 pwl(0 {vrefn} {7423.875n+ph1_at} {vrefn} {7424.875n+ph1_at} {vrefn}
+ {7423.875n+ph2_at} {vrefn} {7424.875n+ph2_at} {vrefp} {7814.500n+ph1_at} {vrefp} {7815.500n+ph1_at}
+ {vrefn} {7814.500n+ph2_at} {vrefn} {7815.500n+ph2_at} {vrefp} {8205.125n+ph1_at} {vrefp}
+ {8206.125n+ph1_at} {vrefn} {8205.125n+ph2_at} {vrefn} {8206.125n+ph2_at} {vrefp} {8595.750n+ph1_at}
+ {vrefp} {8596.750n+ph1_at} {vrefn} {8595.750n+ph2_at} {vrefn} {8596.750n+ph2_at} {vrefp}
+ {8986.375n+ph1_at} {vrefp} {8987.375n+ph1_at} {vrefn} {8986.375n+ph2_at} {vrefn} {8987.375n+ph2_at}
+ {vrefp} {9377.000n+ph1_at} {vrefp} {9378.000n+ph1_at} {vrefn} {9377.000n+ph2_at} {vrefn}
+ {9378.000n+ph2_at} {vrefp} {9767.625n+ph1_at} {vrefp} {9768.625n+ph1_at} {vrefn} {9767.625n+ph2_at}
+ {vrefn} {9768.625n+ph2_at} {vrefp} {10158.250n+ph1_at} {vrefp} {10159.250n+ph1_at} {vrefn}
+ {10158.250n+ph2_at} {vrefn} {10159.250n+ph2_at} {vrefp} {10548.875n+ph1_at} {vrefp}
+ {10549.875n+ph1_at} {vrefn} {10548.875n+ph2_at} {vrefn} {10549.875n+ph2_at} {vrefp}
+ {10939.500n+ph1_at} {vrefp} {10940.500n+ph1_at} {vrefn} {10939.500n+ph2_at} {vrefn}
+ {10940.500n+ph2_at} {vrefp} {11330.125n+ph1_at} {vrefp} {11331.125n+ph1_at} {vrefp}
+ {11330.125n+ph2_at} {vrefp} {11331.125n+ph2_at} {vrefn} {11720.750n+ph1_at} {vrefn}
+ {11721.750n+ph1_at} {vrefn} {11720.750n+ph2_at} {vrefn} {11721.750n+ph2_at} {vrefp}
+ {12111.375n+ph1_at} {vrefp} {12112.375n+ph1_at} {vrefp} {12111.375n+ph2_at} {vrefp}
+ {12112.375n+ph2_at} {vrefn} {12502.000n+ph1_at} {vrefn} {12503.000n+ph1_at} {vrefn}
+ {12502.000n+ph2_at} {vrefn} {12503.000n+ph2_at} {vrefp} {12892.625n+ph1_at} {vrefp}
+ {12893.625n+ph1_at} {vrefp} {12892.625n+ph2_at} {vrefp} {12893.625n+ph2_at} {vrefn}
+ {13283.250n+ph1_at} {vrefn} {13284.250n+ph1_at} {vrefn} {13283.250n+ph2_at} {vrefn}
+ {13284.250n+ph2_at} {vrefp} {13673.875n+ph1_at} {vrefp} {13674.875n+ph1_at} {vrefp}
+ {13673.875n+ph2_at} {vrefp} {13674.875n+ph2_at} {vrefn} {14064.500n+ph1_at} {vrefn}
+ {14065.500n+ph1_at} {vrefp} {14064.500n+ph2_at} {vrefp} {14065.500n+ph2_at} {vrefn}
+ {14455.125n+ph1_at} {vrefn} {14456.125n+ph1_at} {vrefp} {14455.125n+ph2_at} {vrefp}
+ {14456.125n+ph2_at} {vrefn} {14845.750n+ph1_at} {vrefn} {14846.750n+ph1_at} {vrefn}
+ {14845.750n+ph2_at} {vrefn} {14846.750n+ph2_at} {vrefp} {15236.375n+ph1_at} {vrefp}
+ {15237.375n+ph1_at} {vrefp} {15236.375n+ph2_at} {vrefp} {15237.375n+ph2_at} {vrefn}
+ {15627.000n+ph1_at} {vrefn} {15628.000n+ph1_at} {vrefn} {15627.000n+ph2_at} {vrefn}
+ {15628.000n+ph2_at} {vrefp} {16017.625n+ph1_at} {vrefp} {16018.625n+ph1_at} {vrefp}
+ {16017.625n+ph2_at} {vrefp} {16018.625n+ph2_at} {vrefn} {16408.250n+ph1_at} {vrefn}
+ {16409.250n+ph1_at} {vrefn} {16408.250n+ph2_at} {vrefn} {16409.250n+ph2_at} {vrefp}
+ {16798.875n+ph1_at} {vrefp} {16799.875n+ph1_at} {vrefp} {16798.875n+ph2_at} {vrefp}
+ {16799.875n+ph2_at} {vrefn})
vtinn_src tinn_s 0 pwl(0 {vcmi+(-1)*(vrefp-vrefn)/2} {7423.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {7424.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {7423.875n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {7424.875n+ph2_at} {vrefn} {7814.500n+ph1_at} {vrefn} {7815.500n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {7814.500n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {7815.500n+ph2_at}
+ {vrefn} {8205.125n+ph1_at} {vrefn} {8206.125n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {8205.125n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {8206.125n+ph2_at} {vrefn} {8595.750n+ph1_at}
+ {vrefn} {8596.750n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {8595.750n+ph2_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {8596.750n+ph2_at} {vrefn} {8986.375n+ph1_at} {vrefn}
+ {8987.375n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {8986.375n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {8987.375n+ph2_at} {vrefn} {9377.000n+ph1_at} {vrefn} {9378.000n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {9377.000n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {9378.000n+ph2_at}
+ {vrefn} {9767.625n+ph1_at} {vrefn} {9768.625n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {9767.625n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {9768.625n+ph2_at} {vrefn} {10158.250n+ph1_at}
+ {vrefn} {10159.250n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {10158.250n+ph2_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {10159.250n+ph2_at} {vrefn} {10548.875n+ph1_at} {vrefn}
+ {10549.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {10548.875n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {10549.875n+ph2_at} {vrefn} {10939.500n+ph1_at} {vrefn} {10940.500n+ph1_at}
+ {vcmi+(-0.2)*(vrefp-vrefn)/2} {10939.500n+ph2_at} {vcmi+(-0.2)*(vrefp-vrefn)/2} {10940.500n+ph2_at}
+ {vrefn} {11330.125n+ph1_at} {vrefn} {11331.125n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {11330.125n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {11331.125n+ph2_at} {vrefp} {11720.750n+ph1_at}
+ {vrefp} {11721.750n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {11720.750n+ph2_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {11721.750n+ph2_at} {vrefn} {12111.375n+ph1_at} {vrefn}
+ {12112.375n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {12111.375n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {12112.375n+ph2_at} {vrefp} {12502.000n+ph1_at} {vrefp} {12503.000n+ph1_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {12502.000n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {12503.000n+ph2_at}
+ {vrefn} {12892.625n+ph1_at} {vrefn} {12893.625n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {12892.625n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {12893.625n+ph2_at} {vrefp} {13283.250n+ph1_at}
+ {vrefp} {13284.250n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {13283.250n+ph2_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {13284.250n+ph2_at} {vrefn} {13673.875n+ph1_at} {vrefn}
+ {13674.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {13673.875n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {13674.875n+ph2_at} {vrefp} {14064.500n+ph1_at} {vrefp} {14065.500n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {14064.500n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {14065.500n+ph2_at}
+ {vrefp} {14455.125n+ph1_at} {vrefp} {14456.125n+ph1_at} {vcmi+(-0.6)*(vrefp-vrefn)/2}
+ {14455.125n+ph2_at} {vcmi+(-0.6)*(vrefp-vrefn)/2} {14456.125n+ph2_at} {vrefp} {14845.750n+ph1_at}
+ {vrefp} {14846.750n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {14845.750n+ph2_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {14846.750n+ph2_at} {vrefn} {15236.375n+ph1_at} {vrefn}
+ {15237.375n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {15236.375n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {15237.375n+ph2_at} {vrefp} {15627.000n+ph1_at} {vrefp} {15628.000n+ph1_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {15627.000n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {15628.000n+ph2_at}
+ {vrefn} {16017.625n+ph1_at} {vrefn} {16018.625n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {16017.625n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {16018.625n+ph2_at} {vrefp} {16408.250n+ph1_at}
+ {vrefp} {16409.250n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2} {16408.250n+ph2_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {16409.250n+ph2_at} {vrefn} {16798.875n+ph1_at} {vrefn}
+ {16799.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {16798.875n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {16799.875n+ph2_at} {vrefp})
vtan_src tan_s 0 pwl(0 {vcmi+(-1)*(vrefp-vrefn)/2} {7423.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {7424.875n+ph1_at} {vrefn} {7423.875n+ph2_at} {vrefn} {7424.875n+ph2_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {7814.500n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {7815.500n+ph1_at}
+ {vrefn} {7814.500n+ph2_at} {vrefn} {7815.500n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {8205.125n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {8206.125n+ph1_at} {vrefn} {8205.125n+ph2_at}
+ {vrefn} {8206.125n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {8595.750n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {8596.750n+ph1_at} {vrefn} {8595.750n+ph2_at} {vrefn}
+ {8596.750n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {8986.375n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {8987.375n+ph1_at} {vrefn} {8986.375n+ph2_at} {vrefn} {8987.375n+ph2_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {9377.000n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {9378.000n+ph1_at}
+ {vrefn} {9377.000n+ph2_at} {vrefn} {9378.000n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {9767.625n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {9768.625n+ph1_at} {vrefn} {9767.625n+ph2_at}
+ {vrefn} {9768.625n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {10158.250n+ph1_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {10159.250n+ph1_at} {vrefn} {10158.250n+ph2_at} {vrefn}
+ {10159.250n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {10548.875n+ph1_at} {vcmi+(1)*(vrefp-vrefn)/2}
+ {10549.875n+ph1_at} {vrefn} {10548.875n+ph2_at} {vrefn} {10549.875n+ph2_at}
+ {vcmi+(-0.2)*(vrefp-vrefn)/2} {10939.500n+ph1_at} {vcmi+(-0.2)*(vrefp-vrefn)/2} {10940.500n+ph1_at}
+ {vrefn} {10939.500n+ph2_at} {vrefn} {10940.500n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {11330.125n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {11331.125n+ph1_at} {vrefp} {11330.125n+ph2_at}
+ {vrefp} {11331.125n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {11720.750n+ph1_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {11721.750n+ph1_at} {vrefn} {11720.750n+ph2_at} {vrefn}
+ {11721.750n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {12111.375n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {12112.375n+ph1_at} {vrefp} {12111.375n+ph2_at} {vrefp} {12112.375n+ph2_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {12502.000n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {12503.000n+ph1_at}
+ {vrefn} {12502.000n+ph2_at} {vrefn} {12503.000n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {12892.625n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {12893.625n+ph1_at} {vrefp} {12892.625n+ph2_at}
+ {vrefp} {12893.625n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {13283.250n+ph1_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {13284.250n+ph1_at} {vrefn} {13283.250n+ph2_at} {vrefn}
+ {13284.250n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {13673.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {13674.875n+ph1_at} {vrefp} {13673.875n+ph2_at} {vrefp} {13674.875n+ph2_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2} {14064.500n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2} {14065.500n+ph1_at}
+ {vrefp} {14064.500n+ph2_at} {vrefp} {14065.500n+ph2_at} {vcmi+(-0.6)*(vrefp-vrefn)/2}
+ {14455.125n+ph1_at} {vcmi+(-0.6)*(vrefp-vrefn)/2} {14456.125n+ph1_at} {vrefp} {14455.125n+ph2_at}
+ {vrefp} {14456.125n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {14845.750n+ph1_at}
+ {vcmi+(-0.5)*(vrefp-vrefn)/2} {14846.750n+ph1_at} {vrefn} {14845.750n+ph2_at} {vrefn}
+ {14846.750n+ph2_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {15236.375n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2}
+ {15237.375n+ph1_at} {vrefp} {15236.375n+ph2_at} {vrefp} {15237.375n+ph2_at}
+ {vcmi+(0.5)*(vrefp-vrefn)/2} {15627.000n+ph1_at} {vcmi+(0.5)*(vrefp-vrefn)/2} {15628.000n+ph1_at}
+ {vrefn} {15627.000n+ph2_at} {vrefn} {15628.000n+ph2_at} {vcmi+(-0.5)*(vrefp-vrefn)/2}
+ {16017.625n+ph1_at} {vcmi+(-0.5)*(vrefp-vrefn)/2} {16018.625n+ph1_at} {vrefp} {16017.625n+ph2_at}
+ {vrefp} {16018.625n+ph2_at} {vcmi+(1)*(vrefp-vrefn)/2} {16408.250n+ph1_at}
+ {vcmi+(1)*(vrefp-vrefn)/2} {16409.250n+ph1_at} {vrefn} {16408.250n+ph2_at} {vrefn}
+ {16409.250n+ph2_at} {vcmi+(-1)*(vrefp-vrefn)/2} {16798.875n+ph1_at} {vcmi+(-1)*(vrefp-vrefn)/2}
+ {16799.875n+ph1_at} {vrefp} {16798.875n+ph2_at} {vrefp} {16799.875n+ph2_at}
+ {vcmi+(-1)*(vrefp-vrefn)/2})
vfbn_src fbn_s 0 pwl(0 {vrefp} {7423.875n+ph1_at} {vrefp} {7424.875n+ph1_at} {vrefp}
+ {7423.875n+ph2_at} {vrefp} {7424.875n+ph2_at} {vrefn} {7814.500n+ph1_at} {vrefn} {7815.500n+ph1_at}
+ {vrefp} {7814.500n+ph2_at} {vrefp} {7815.500n+ph2_at} {vrefn} {8205.125n+ph1_at} {vrefn}
+ {8206.125n+ph1_at} {vrefp} {8205.125n+ph2_at} {vrefp} {8206.125n+ph2_at} {vrefn} {8595.750n+ph1_at}
+ {vrefn} {8596.750n+ph1_at} {vrefp} {8595.750n+ph2_at} {vrefp} {8596.750n+ph2_at} {vrefn}
+ {8986.375n+ph1_at} {vrefn} {8987.375n+ph1_at} {vrefp} {8986.375n+ph2_at} {vrefp} {8987.375n+ph2_at}
+ {vrefn} {9377.000n+ph1_at} {vrefn} {9378.000n+ph1_at} {vrefp} {9377.000n+ph2_at} {vrefp}
+ {9378.000n+ph2_at} {vrefn} {9767.625n+ph1_at} {vrefn} {9768.625n+ph1_at} {vrefp} {9767.625n+ph2_at}
+ {vrefp} {9768.625n+ph2_at} {vrefn} {10158.250n+ph1_at} {vrefn} {10159.250n+ph1_at} {vrefp}
+ {10158.250n+ph2_at} {vrefp} {10159.250n+ph2_at} {vrefn} {10548.875n+ph1_at} {vrefn}
+ {10549.875n+ph1_at} {vrefp} {10548.875n+ph2_at} {vrefp} {10549.875n+ph2_at} {vrefn}
+ {10939.500n+ph1_at} {vrefn} {10940.500n+ph1_at} {vrefp} {10939.500n+ph2_at} {vrefp}
+ {10940.500n+ph2_at} {vrefn} {11330.125n+ph1_at} {vrefn} {11331.125n+ph1_at} {vrefn}
+ {11330.125n+ph2_at} {vrefn} {11331.125n+ph2_at} {vrefp} {11720.750n+ph1_at} {vrefp}
+ {11721.750n+ph1_at} {vrefp} {11720.750n+ph2_at} {vrefp} {11721.750n+ph2_at} {vrefn}
+ {12111.375n+ph1_at} {vrefn} {12112.375n+ph1_at} {vrefn} {12111.375n+ph2_at} {vrefn}
+ {12112.375n+ph2_at} {vrefp} {12502.000n+ph1_at} {vrefp} {12503.000n+ph1_at} {vrefp}
+ {12502.000n+ph2_at} {vrefp} {12503.000n+ph2_at} {vrefn} {12892.625n+ph1_at} {vrefn}
+ {12893.625n+ph1_at} {vrefn} {12892.625n+ph2_at} {vrefn} {12893.625n+ph2_at} {vrefp}
+ {13283.250n+ph1_at} {vrefp} {13284.250n+ph1_at} {vrefp} {13283.250n+ph2_at} {vrefp}
+ {13284.250n+ph2_at} {vrefn} {13673.875n+ph1_at} {vrefn} {13674.875n+ph1_at} {vrefn}
+ {13673.875n+ph2_at} {vrefn} {13674.875n+ph2_at} {vrefp} {14064.500n+ph1_at} {vrefp}
+ {14065.500n+ph1_at} {vrefn} {14064.500n+ph2_at} {vrefn} {14065.500n+ph2_at} {vrefp}
+ {14455.125n+ph1_at} {vrefp} {14456.125n+ph1_at} {vrefn} {14455.125n+ph2_at} {vrefn}
+ {14456.125n+ph2_at} {vrefp} {14845.750n+ph1_at} {vrefp} {14846.750n+ph1_at} {vrefp}
+ {14845.750n+ph2_at} {vrefp} {14846.750n+ph2_at} {vrefn} {15236.375n+ph1_at} {vrefn}
+ {15237.375n+ph1_at} {vrefn} {15236.375n+ph2_at} {vrefn} {15237.375n+ph2_at} {vrefp}
+ {15627.000n+ph1_at} {vrefp} {15628.000n+ph1_at} {vrefp} {15627.000n+ph2_at} {vrefp}
+ {15628.000n+ph2_at} {vrefn} {16017.625n+ph1_at} {vrefn} {16018.625n+ph1_at} {vrefn}
+ {16017.625n+ph2_at} {vrefn} {16018.625n+ph2_at} {vrefp} {16408.250n+ph1_at} {vrefp}
+ {16409.250n+ph1_at} {vrefp} {16408.250n+ph2_at} {vrefp} {16409.250n+ph2_at} {vrefn}
+ {16798.875n+ph1_at} {vrefn} {16799.875n+ph1_at} {vrefn} {16798.875n+ph2_at} {vrefn}
+ {16799.875n+ph2_at} {vrefp})

rtinp tinp_s tinp 500
rtinn tinn_s tinn 500
rtap tap_s tap 500
rtan tan_s tan 500
rfbp fbp_s fbp 500
rfbn fbn_s fbn 500

* STEP TABLE
* Written by benches/gen/transfer_plates.py.
* The step of each cycle, read back by the measurement. It changes with the PH1 plates and adds no
* breakpoint of its own.
vstep step 0 pwl(0 0 {7423.875n+ph1_at} 0 {7424.875n+ph1_at} 0 {7814.500n+ph1_at} 0
+ {7815.500n+ph1_at} 0 {8205.125n+ph1_at} 0 {8206.125n+ph1_at} 0 {8595.750n+ph1_at} 0
+ {8596.750n+ph1_at} 0 {8986.375n+ph1_at} 0 {8987.375n+ph1_at} 0 {9377.000n+ph1_at} 0
+ {9378.000n+ph1_at} 0 {9767.625n+ph1_at} 0 {9768.625n+ph1_at} 0 {10158.250n+ph1_at} 0
+ {10159.250n+ph1_at} 0 {10548.875n+ph1_at} 0 {10549.875n+ph1_at} -2 {10939.500n+ph1_at} -2
+ {10940.500n+ph1_at} -0.8 {11330.125n+ph1_at} -0.8 {11331.125n+ph1_at} 0.5 {11720.750n+ph1_at} 0.5
+ {11721.750n+ph1_at} -0.5 {12111.375n+ph1_at} -0.5 {12112.375n+ph1_at} 1.5 {12502.000n+ph1_at} 1.5
+ {12503.000n+ph1_at} -1.5 {12892.625n+ph1_at} -1.5 {12893.625n+ph1_at} 2 {13283.250n+ph1_at} 2
+ {13284.250n+ph1_at} -2 {13673.875n+ph1_at} -2 {13674.875n+ph1_at} 2 {14064.500n+ph1_at} 2
+ {14065.500n+ph1_at} 2 {14455.125n+ph1_at} 2 {14456.125n+ph1_at} 1.6 {14845.750n+ph1_at} 1.6
+ {14846.750n+ph1_at} -0.5 {15236.375n+ph1_at} -0.5 {15237.375n+ph1_at} 0.5 {15627.000n+ph1_at} 0.5
+ {15628.000n+ph1_at} -1.5 {16017.625n+ph1_at} -1.5 {16018.625n+ph1_at} 1.5 {16408.250n+ph1_at} 1.5
+ {16409.250n+ph1_at} -2 {16798.875n+ph1_at} -2 {16799.875n+ph1_at} 2)

* DEVICE AND LOAD
* The second integrator loads V1, and its C_FB2 plates follow the same D.
xdut tinp tinn tap tan v1p v1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm1 vy vbp1 vdda 0 sunwake_int1_wired
xload v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2

.save v(vdda) v(clk) v(ph1) v(ph2) v(ph2e) v(ph1_at) v(ph2_at) v(v1p) v(v1n) v(fs) v(step) v(xdut.xp)
+ v(xdut.xn) v(xdut.yp) v(xdut.yn)

.control
set num_threads=1

* FIRST PASS
* Runs past the first PH1 and the PH2 after it. The measured delays are rounded to 0.05 ns plus
* whole 0.2 ns steps, which keeps every plate breakpoint off the quiet 0.2 ns step grid that
* stopped runs with "timestep too small". A 1 ns step is enough here, because the solver resolves
* the phase edges on its own. The lines from meas on are written by benches/gen/transfer_plates.py.
tran 1n 7.7u uic
let half = v(vdda)[0] / 2
let missing = 1e30
let ph1_rise = missing
let ph2_rise = missing
meas tran ph1_rise when v(ph1)=$&half rise=1 from=7401.875n
meas tran ph2_rise when v(ph2)=$&half rise=1 from=7441.875n
let ph1_delay = floor((ph1_rise - 7421.875n - 0.05n) / 0.2n + 0.5) * 0.2n + 0.05n
let ph2_delay = floor((ph2_rise - 7421.875n - 0.05n) / 0.2n + 0.5) * 0.2n + 0.05n

* MAIN PASS
if ph1_rise = missing | ph2_rise = missing
  echo the first pass found no PH1 or PH2 edge, no main pass run
else
  echo plate delays $&ph1_delay $&ph2_delay
  alterparam ph1_at = $&ph1_delay
  alterparam ph2_at = $&ph2_delay
  reset
  tran 0.2n 17.3u uic
  write transfer.raw v(vdda) v(ph1) v(ph2) v(ph2e) v(ph1_at) v(ph2_at) v(v1p) v(v1n) v(fs) v(step)
+ v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
end
.endc
.end
