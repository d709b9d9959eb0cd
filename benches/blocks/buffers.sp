sunwake reference buffers from EN rising, then 5 uA load steps of both signs

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* ENABLE
ven_src en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 50

xdut en vrefn vbp1 vbp2 vocm1 vocm2 vy vdda 0 sunwake_bias

* LOAD STEPS
* Each output sources 5 uA from 10 to 14 us and sinks 5 uA from 18 to 22 us.
iload1 vocm1 0 pwl(0 0 10u 0 10.01u 5u 14u 5u 14.01u 0 18u 0 18.01u -5u 22u -5u 22.01u 0)
iload2 vocm2 0 pwl(0 0 10u 0 10.01u 5u 14u 5u 14.01u 0 18u 0 18.01u -5u 22u -5u 22.01u 0)
iload3 vy 0 pwl(0 0 10u 0 10.01u 5u 14u 5u 14.01u 0 18u 0 18.01u -5u 22u -5u 22.01u 0)

.save v(en) v(vocm1) v(vocm2) v(vy)
.tran 2n 26u uic

.control
set num_threads=1
run

* MEASUREMENTS
* A failed meas keeps its old value, so each result starts at a marker and is checked before it
* is printed. Every figure is the worst of the three outputs.
let missing = 1e30
let ten = missing
meas tran ten when v(en)=0.9 rise=1
let valid = 1
if ten = missing
  let valid = 0
end
let overshoot_mv = 0
let settle_us = 0
let dip_mv = 0
let bump_mv = 0
let hold_mv = 0
let recover_us = 0

foreach node vocm1 vocm2 vy
  let level = missing
  let peak = missing
  let start = missing
  let low = missing
  let high = missing
  let sourcing = missing
  let sinking = missing
  let recovered = missing
  meas tran level avg v($node) from=9u to=10u
  meas tran peak max v($node) from=1u to=10u
  meas tran low min v($node) from=10u to=14u
  meas tran sourcing avg v($node) from=13.5u to=14u
  meas tran high max v($node) from=18u to=22u
  meas tran sinking avg v($node) from=21.5u to=22u
  if level < missing
    let error = abs(v($node) - level)
    meas tran start when error=0.01 fall=last from=1u to=10u
    meas tran recovered when error=0.01 fall=last from=10u to=14u
  end
  if level = missing or peak = missing or low = missing or high = missing or sourcing = missing or sinking = missing or start = missing or recovered = missing
    let valid = 0
  else
    let overshoot_mv = max(overshoot_mv, (peak - level) * 1e3)
    let settle_us = max(settle_us, (start - ten) * 1e6)
    let dip_mv = max(dip_mv, (level - low) * 1e3)
    let bump_mv = max(bump_mv, (high - level) * 1e3)
    let hold_mv = max(hold_mv, max(abs(level - sourcing), abs(sinking - level)) * 1e3)
    let recover_us = max(recover_us, (recovered - 10u) * 1e6)
    echo $node level $&level
  end
end

* REPORT
* settle_us counts from EN rising to the last time an output is 10 mV off its level.
if valid = 0
  echo a buffer measurement was not made, no figures printed
else
  echo overshoot_mv = $&overshoot_mv
  echo settle_us = $&settle_us
  echo step_dip_mv = $&dip_mv
  echo step_bump_mv = $&bump_mv
  echo hold_mv = $&hold_mv
  echo recover_us = $&recover_us
end
.endc
.end
