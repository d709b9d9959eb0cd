sunwake first integrator charge transfer
.include cells/sunwake_ota.spice
.include cells/sunwake_ota2.spice
.include cells/sunwake_int1.spice
.include cells/sunwake_int2.spice
.include support/macro.inc

.param period=390.625n en_edge=2 clk_edge=18 rst_edge=26
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear

* PHASE EDGES
* Delay from the start of a clock edge to the 50% rise of PH1 and of PH2 in the same cycle, read
* from the first PH1 and the PH2 after it in this deck at each corner (tt, ss_cold, ff_hot). PH1
* waits for PH2 to fall and for the long non-overlap delay, so it rises 7 to 21 ns after the
* clock. The supply picks the corner, and the measurement below fails the run when the edges of
* the run disagree with these values.
.param ph1_at={vdd < 1.7 ? 21.3n : (vdd > 1.9 ? 7.4n : 10.0n)}
.param ph2_at={vdd < 1.7 ? 206.8n : (vdd > 1.9 ? 199.6n : 201.0n)}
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
* The step of each cycle, read back by the measurement.
vstep step 0 pwl(0 0 7521.875n 0 7522.875n 0 7912.500n 0 7913.500n 0 8303.125n 0 8304.125n 0
+ 8693.750n 0 8694.750n 0 9084.375n 0 9085.375n 0 9475.000n 0 9476.000n 0 9865.625n 0 9866.625n 0
+ 10256.250n 0 10257.250n 0 10646.875n 0 10647.875n -2 11037.500n -2 11038.500n -0.8 11428.125n -0.8
+ 11429.125n 0.5 11818.750n 0.5 11819.750n -0.5 12209.375n -0.5 12210.375n 1.5 12600.000n 1.5
+ 12601.000n -1.5 12990.625n -1.5 12991.625n 2 13381.250n 2 13382.250n -2 13771.875n -2 13772.875n 2
+ 14162.500n 2 14163.500n 2 14553.125n 2 14554.125n 1.6 14943.750n 1.6 14944.750n -0.5 15334.375n
+ -0.5 15335.375n 0.5 15725.000n 0.5 15726.000n -1.5 16115.625n -1.5 16116.625n 1.5 16506.250n 1.5
+ 16507.250n -2 16896.875n -2 16897.875n 2)

* DEVICE AND LOAD
* The second integrator loads V1, and its C_FB2 plates follow the same D.
xdut tinp tinn tap tan v1p v1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm1 vy vbp1 vdda 0 sunwake_int1
xload v1p v1n fbp fbn v2p v2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vocm2 vy vbp2 vdda 0 sunwake_int2

.save v(vdda) v(clk) v(ph1) v(ph2) v(ph2e) v(ph1_at) v(ph2_at) v(v1p) v(v1n) v(fs) v(step) v(xdut.xp)
+ v(xdut.xn) v(xdut.yp) v(xdut.yn)

.control
set num_threads=1
tran 0.2n 17.3u uic
write transfer.raw v(vdda) v(ph1) v(ph2) v(ph2e) v(ph1_at) v(ph2_at) v(v1p) v(v1n) v(fs) v(step)
+ v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
.endc
.end
