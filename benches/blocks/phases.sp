sunwake phase generator with its line loads and the comparator on CMP

.param period=390.625n

* SUPPLIES
* The comparator has its own supply, so i(vddd) is the phase generator and its line loads.
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK AND ENABLE
* EN rises with CLK low and falls with CLK high, then rises with CLK high and falls with CLK low.
vclk_src clk_s 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 50
ven_src en_s 0 pwl(0 0 0.3u 0 0.301u {vdd} 3.2u {vdd} 3.201u 0 4.0u 0 4.001u {vdd} 5.75u {vdd} 5.751u 0)
ren en_s en 50

xdut clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmp vddd 0 sunwake_phases

* LINE LOADS
* Switch gates and routing, 0.4 pF a line.
cph1 ph1 0 0.4p
cph1b ph1b 0 0.4p
cph1e ph1e 0 0.4p
cph1eb ph1eb 0 0.4p
cph2 ph2 0 0.4p
cph2b ph2b 0 0.4p
cph2e ph2e 0 0.4p
cph2eb ph2eb 0 0.4p
vinp inp 0 0.2505
vinn inn 0 0.2495
vrst rst 0 0
xcomp inp inn cmp rst q qb vddc 0 sunwake_comp

.save v(vddd) v(clk) v(en) v(ph1) v(ph2) v(ph1e) v(ph2e) v(ph1b) v(ph2b) v(cmp) i(vddd)
.tran 0.05n 6.5u uic

.control
set num_threads=1
run

* MEASUREMENTS
* A failed meas keeps its old value, so each result starts at a marker and is checked before it is printed.
let missing = 1e30
let vdd_v = missing
meas tran vdd_v avg v(vddd) from=0 to=10n
let half = 0.5 * vdd_v
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v

* STEADY CYCLE
* The fourth PH1 pulse and the edges around it.
foreach name t1r t1f t1er t1ef t1r10 t1r90 t2f t2ef t2r t2er tcr tcf idd
  let $name = missing
end
meas tran t1r when v(ph1)=$&half rise=4
meas tran t1f when v(ph1)=$&half fall=4
meas tran t1r10 when v(ph1)=$&low rise=4
meas tran t1r90 when v(ph1)=$&high rise=4
if t1r < missing and t1f < missing
  let before = t1r - 100e-9
  let after = t1f
  let window = t1r + 4 * 390.625e-9
  meas tran t1er when v(ph1e)=$&half rise=1 td=$&before
  meas tran t1ef when v(ph1e)=$&half fall=1 td=$&t1r
  meas tran t2f when v(ph2)=$&half fall=1 td=$&before
  meas tran t2ef when v(ph2e)=$&half fall=1 td=$&before
  meas tran tcr when v(cmp)=$&half rise=1 td=$&before
  meas tran t2r when v(ph2)=$&half rise=1 td=$&after
  meas tran t2er when v(ph2e)=$&half rise=1 td=$&after
  meas tran tcf when v(cmp)=$&half fall=1 td=$&t1r
  meas tran idd avg i(vddd) from=$&t1r to=$&window
end

* EVERY PULSE
* Widths of all PH1 and PH2 pulses, to catch a runt when EN moves.
let count1 = 0
let count2 = 0
let shortest1 = missing
let shortest2 = missing
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let rise1 = missing
  let fall1 = missing
  meas tran rise1 when v(ph1)=$&half rise=$k
  meas tran fall1 when v(ph1)=$&half fall=$k
  if rise1 < missing and fall1 < missing
    let count1 = count1 + 1
    let shortest1 = min(shortest1, fall1 - rise1)
  end
  let rise2 = missing
  let fall2 = missing
  meas tran rise2 when v(ph2)=$&half rise=$k
  meas tran fall2 when v(ph2)=$&half fall=$k
  if rise2 < missing and fall2 < missing
    let count2 = count2 + 1
    let shortest2 = min(shortest2, fall2 - rise2)
  end
end

* STOPPED
let stopped = missing
meas tran stopped max v(ph1) from=6.2u to=6.5u
let stopped_all = stopped
foreach node ph2 ph1e ph2e cmp
  let stopped = missing
  meas tran stopped max v($node) from=6.2u to=6.5u
  let stopped_all = max(stopped_all, stopped)
end

* REPORT
if t1r < missing and t1f < missing and t2f < missing and t2r < missing and t1er < missing and t1ef < missing and t2ef < missing and t2er < missing
  let gap21_ns = (t1r - t2f) * 1e9
  let gap12_ns = (t2r - t1f) * 1e9
  let early1_fall_ns = (t1f - t1ef) * 1e9
  let early1_rise_ns = (t1r - t1er) * 1e9
  let early2_fall_ns = (t2f - t2ef) * 1e9
  let early2_rise_ns = (t2r - t2er) * 1e9
  let ph1_ns = (t1f - t1r) * 1e9
  echo gap21_ns = $&gap21_ns
  echo gap12_ns = $&gap12_ns
  echo early1_fall_ns = $&early1_fall_ns
  echo early1_rise_ns = $&early1_rise_ns
  echo early2_fall_ns = $&early2_fall_ns
  echo early2_rise_ns = $&early2_rise_ns
  echo ph1_ns = $&ph1_ns
end
if tcr < missing and tcf < missing and t2f < missing and t2r < missing
  let cmp_rise_ns = (tcr - t2f) * 1e9
  let cmp_fall_ns = (t2r - tcf) * 1e9
  echo cmp_after_ph2_ns = $&cmp_rise_ns
  echo cmp_before_ph2_ns = $&cmp_fall_ns
end
if t1r10 < missing and t1r90 < missing
  let rise_ns = (t1r90 - t1r10) * 1e9
  echo ph1_rise_ns = $&rise_ns
end
if idd < missing
  let idd_ua = -idd * 1e6
  echo idd_ua = $&idd_ua
end
if shortest1 < missing and shortest2 < missing
  let shortest1_ns = shortest1 * 1e9
  let shortest2_ns = shortest2 * 1e9
  echo ph1_pulses = $&count1
  echo ph2_pulses = $&count2
  echo ph1_shortest_ns = $&shortest1_ns
  echo ph2_shortest_ns = $&shortest2_ns
end
if stopped_all < missing
  echo stopped_v = $&stopped_all
end
.endc
.end
