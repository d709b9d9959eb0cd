sunwake first-integrator amplifier DC gain at the ends of the output swing
.include cells/sunwake_ota.spice

* SUPPLY AND BIAS
* EN is tied high, since an operating point has no enable edge. The unit current printed below
* shows that the operating point found the started bias and not its zero-current state.
vdda vdda 0 {vdd}
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
xbias vdda vrefn vbp1 vbp2 vocm1 vocm2 vy vdda 0 sunwake_bias

* BIAS UNIT REPLICA
* A unit device on VBP1 with its drain held at the tail node carries the current of one tail unit.
xunit unit vbp1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
eunit unit 0 xota.tail 0 1

* PHASES HELD IN PH2
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* INPUT
* A servo sets the differential input around VY, the input common mode of the first integrator,
* so that the differential output sits at the target.
vtarget target 0 0.39
eoutput output 0 outp outn 1
eservo diff 0 target output 1e4
einp inp vy diff 0 0.5
einn inn vy diff 0 -0.5

xota inp inn outp outn vocm1 vbp1 ph1 ph1b ph2 ph2b rst rstb vdda 0 sunwake_ota

* COMMON-MODE HOLD
* The CMFB node has no DC path in PH2. It is held at the level that its capacitors keep in
* steady state, the output common mode plus VBN - VOCM1. The 1 kohm feed converges where
* the 1 Gohm of the loop-gain bench fails after an alter.
ecm cm 0 vol='(v(outp)+v(outn))/2 + v(xota.vbn) - v(vocm1)'
rcm cm xota.cmfb 1k

.control
set num_threads=1

* BIAS CHECK
op
let unit_ua = i(eunit) * 1e6
let tail_v = v(xota.tail)
echo bias unit $&unit_ua uA, tail node $&tail_v V
let started = 0
if unit_ua > 2.5 & unit_ua < 10
  let started = 1
end
set unit = $&unit_ua
set started = $&started

* OPERATING POINTS
* The gain at each end is the slope between outputs 10 mV either side of 0.4 V. Each op makes a
* new plot, so the values are carried in variables.
set od1 = $&v(output)
set in1 = $&v(diff)
alter vtarget 0.41
op
set od2 = $&v(output)
set in2 = $&v(diff)
alter vtarget -0.39
op
set od3 = $&v(output)
set in3 = $&v(diff)
alter vtarget -0.41
op
set od4 = $&v(output)
set in4 = $&v(diff)

* REPORT
let high = db(($od2 - $od1) / ($in2 - $in1))
let low = db(($od4 - $od3) / ($in4 - $in3))
let missed = abs($od1 - 0.39) + abs($od2 - 0.41) + abs($od3 + 0.39) + abs($od4 + 0.41)
if $started = 0
  echo the bias did not start, no figures printed
else
  if missed > 1m
    echo the servo missed its targets by $&missed V, no figures printed
  else
    let gain_db = min(high, low)
    let unit_ua = $unit
    echo unit_ua = $&unit_ua
    echo gain_high_db = $&high
    echo gain_low_db = $&low
    echo gain_db = $&gain_db
  end
end
.endc
.end
