sunwake comparator decision at 1 mV, loaded by the DAC
.include ../support/macro.inc

.param period=390.625n en_edge=0 clk_edge=0 rst_edge=2
.param vcm=0.25 dv=1m

* COMPARATOR SUPPLY
* The comparator has a supply of its own, so its current is measured without the phases.
vddc vddc 0 {vdd}

* INPUT
* Plus 1 mV for the reset cycles and cycle 2, then the sign alternates every cycle. The latch
* stays cleared through the strobe of cycle 2, the first after RST falls, so Q first rises in cycle 4.
vinp_src inp_s 0 pwl(0 {vcm + dv / 2} {2 * period + 290n} {vcm + dv / 2} {2 * period + 291n} {vcm - dv / 2}
+ {3 * period + 290n} {vcm - dv / 2} {3 * period + 291n} {vcm + dv / 2}
+ {4 * period + 290n} {vcm + dv / 2} {4 * period + 291n} {vcm - dv / 2})
vinn_src inn_s 0 pwl(0 {vcm - dv / 2} {2 * period + 290n} {vcm - dv / 2} {2 * period + 291n} {vcm + dv / 2}
+ {3 * period + 290n} {vcm + dv / 2} {3 * period + 291n} {vcm - dv / 2}
+ {4 * period + 290n} {vcm - dv / 2} {4 * period + 291n} {vcm + dv / 2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* The strobe is the phase generator's CMP, and RST comes from the top level's driver.
xdut inp inn cmp rst q qb vddc 0 sunwake_comp

* LOADS
* The DAC with both phases low, on VDDA as at the top level, and the output flop on VDDD.
xdac q 0 0 vrefp vrefn tinp tinn tap tan fbp fbn vdda 0 sunwake_dac
xflop cmp q vddd 0 0 vddd vddd qflop sky130_fd_sc_hd__dfrtn_1

.save v(vddc) v(cmp) v(rst) v(q) v(qb) i(vddc)
.tran 0.02n {6 * period} uic

.control
set num_threads=1
run

* MEASUREMENTS
* A failed meas keeps its old value, so each result starts at a marker and is checked before it is printed.
let missing = 1e30
let vdd_v = missing
meas tran vdd_v avg v(vddc) from=0 to=10n
let half = 0.5 * vdd_v
foreach name delay_rise delay_fall q_reset qb_reset q_held q_plus q_minus idd
  let $name = missing
end
meas tran q_reset max v(q) from=50n to=0.69u
meas tran qb_reset min v(qb) from=50n to=0.69u
meas tran q_held max v(q) from=0.79u to=1.55u
meas tran delay_rise trig v(cmp) val=$&half rise=4 targ v(q) val=$&half rise=1
meas tran delay_fall trig v(cmp) val=$&half rise=5 targ v(q) val=$&half fall=1
meas tran q_plus avg v(q) from=1.8u to=1.95u
meas tran q_minus avg v(q) from=2.2u to=2.33u
meas tran idd avg i(vddc) from=781.25n to=2.34375u

* REPORT
if q_reset < missing and qb_reset < missing
  echo q_reset_v = $&q_reset
  echo qb_reset_v = $&qb_reset
end
if q_held < missing
  echo q_held_v = $&q_held
end
if delay_rise < missing and delay_fall < missing
  let delay_rise_ns = delay_rise * 1e9
  let delay_fall_ns = delay_fall * 1e9
  echo delay_rise_ns = $&delay_rise_ns
  echo delay_fall_ns = $&delay_fall_ns
end
if q_plus < missing and q_minus < missing
  echo q_plus_v = $&q_plus
  echo q_minus_v = $&q_minus
end
if idd < missing
  let idd_ua = -idd * 1e6
  echo idd_ua = $&idd_ua
end
.endc
.end
