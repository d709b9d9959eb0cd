sunwake DAC plate settling, driven by the phase generator and the comparator

.param period=390.625n

* SUPPLIES
* The DAC sits on the analog supply, as in the macro.
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* REFERENCES
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* CLOCK
vclk_src clk_s 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 50
xphases clk vddl ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmp vddl 0 sunwake_phases
cph1b ph1b 0 0.4p
cph1e ph1e 0 0.4p
cph1eb ph1eb 0 0.4p
cph2b ph2b 0 0.4p
cph2e ph2e 0 0.4p
cph2eb ph2eb 0 0.4p
cph1 ph1 0 0.35p
cph2 ph2 0 0.35p

* DECISIONS
* The comparator input changes sign every cycle, so D toggles and every plate steps by 1 V.
vinp_src inp_s 0 pulse(0.2495 0.2505 100n 1n 1n {period - 1n} {2 * period})
vinn_src inn_s 0 pulse(0.2505 0.2495 100n 1n 1n {period - 1n} {2 * period})
rinp inp_s inp 1k
rinn inn_s inn 1k
vrst_src rst_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rrst rst_s rst 50
xcomp inp inn cmp rst d db vddl 0 sunwake_comp

xdut d ph1 ph2 vrefp vrefn tinp tinn tap tan fbp fbn vdda 0 sunwake_dac

* PLATE LOADS
* C_in, C_A and C_FB2 with their other plates at the integrator input levels.
vx vx 0 0.4
vy vy 0 0.2
xcinp tinp vx sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcinn tinn vx sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcap tap vy sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcan tan vy sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcfbp fbp vy sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfbn fbn vy sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.save v(vdda) v(clk) v(ph1) v(ph1e) v(ph2) v(d) v(tinp) v(tinn) v(tap) v(tan) v(fbp) v(fbn) v(vrefp) v(vrefn)
+ v(xdut.p1d_b) v(xdut.p1db_b) v(xdut.n1d) v(xdut.n1db) v(xdut.p2d_b) v(xdut.p2db_b) v(xdut.n2d) v(xdut.n2db)
.tran 0.05n {7 * period} uic

.control
set num_threads=1
run

* MEASUREMENTS
* A failed meas keeps its old value, so each result starts at a marker and is checked before it is printed.
let missing = 1e30
let vdd_v = missing
meas tran vdd_v avg v(vdda) from=0 to=10n
let half = 0.5 * vdd_v
let worst_tin = 0
let worst_ta = 0
let worst_fb = 0
let worst_after = missing
let worst_before = missing
let worst_order = missing
let cycles = 0

* CYCLES 4 AND 5
* D changes after PH2 falls at the cycle start. PH1 then drives C_A and C_FB2, PH2 drives C_in and C_FB2.
foreach start 1.5625e-6 1.953125e-6
  foreach name t2f td t1r t1er t1f t2r tend vtin vta vfbp1 vfbp2 settle_tin settle_ta settle_fb1 settle_fb2 vd c1p c1n c2p c2n
    let $name = missing
  end
  meas tran t2f when v(ph2)=$&half fall=1 td=$start
  meas tran td when v(d)=$&half cross=1 td=$start
  meas tran t1r when v(ph1)=$&half rise=1 td=$start
  meas tran t1f when v(ph1)=$&half fall=1 td=$start
  meas tran t2r when v(ph2)=$&half rise=1 td=$start
  meas tran t1er when v(ph1e)=$&half rise=1 td=$start

  * PLATE ORDER
  * Each enable that D selects is timed from the later of the integrator gates on the other plates
  * of its capacitors: PH2 for C_in and C_FB2 in PH2, PH1 and PH1E for C_FB2 and C_A in PH1.
  if t1r < missing and t2r < missing
    let t1from = t1r - 1n
    let t2from = t2r - 1n
    meas tran vd find v(d) at=$&t1r
    if vd > half
      meas tran c1p when v(xdut.p1d_b)=$&half fall=1 td=$&t1from
      meas tran c1n when v(xdut.n1d)=$&half rise=1 td=$&t1from
      meas tran c2p when v(xdut.p2d_b)=$&half fall=1 td=$&t2from
      meas tran c2n when v(xdut.n2d)=$&half rise=1 td=$&t2from
    else
      meas tran c1p when v(xdut.p1db_b)=$&half fall=1 td=$&t1from
      meas tran c1n when v(xdut.n1db)=$&half rise=1 td=$&t1from
      meas tran c2p when v(xdut.p2db_b)=$&half fall=1 td=$&t2from
      meas tran c2n when v(xdut.n2db)=$&half rise=1 td=$&t2from
    end
  end
  if t1f < missing and t2r < missing
    let t1end = t1f - 1n
    let tend = t2r + 170n
    meas tran vta find v(tap) at=$&t1end
    meas tran vfbp1 find v(fbp) at=$&t1end
    meas tran vtin find v(tinp) at=$&tend
    meas tran vfbp2 find v(fbp) at=$&tend
  end
  if vta < missing and vtin < missing and vfbp1 < missing and vfbp2 < missing
    let error_ta = abs(v(tap) - vta)
    let error_tin = abs(v(tinp) - vtin)
    let error_fb1 = abs(v(fbp) - vfbp1)
    let error_fb2 = abs(v(fbp) - vfbp2)
    meas tran settle_ta when error_ta=100u fall=last from=$&t1r to=$&t1end
    meas tran settle_tin when error_tin=100u fall=last from=$&t2r to=$&tend
    meas tran settle_fb1 when error_fb1=100u fall=last from=$&t1r to=$&t1end
    meas tran settle_fb2 when error_fb2=100u fall=last from=$&t2r to=$&tend
  end
  * An enable that closes only after its phase has ended counts as a failed cycle.
  let order_made = 0
  if c1p < t1f and c1n < t1f and c2p < tend and c2n < tend and t1er < missing
    let order_made = 1
  end
  if t2f < missing and td < missing and t1r < missing and settle_ta < missing and settle_tin < missing and settle_fb1 < missing and settle_fb2 < missing and order_made = 1
    let cycles = cycles + 1
    let t1late = max(t1r, t1er)
    let worst_order = min(worst_order, min(min(c1p, c1n) - t1late, min(c2p, c2n) - t2r))
    let worst_tin = max(worst_tin, settle_tin - t2r)
    let worst_ta = max(worst_ta, settle_ta - t1r)
    let worst_fb = max(worst_fb, max(settle_fb1 - t1r, settle_fb2 - t2r))
    let worst_after = min(worst_after, td - t2f)
    let worst_before = min(worst_before, t1r - td)
  end
end

* REPORT
if cycles = 2
  let tin_settle_ns = worst_tin * 1e9
  let ta_settle_ns = worst_ta * 1e9
  let fb_settle_ns = worst_fb * 1e9
  let d_after_ph2_ns = worst_after * 1e9
  let d_before_ph1_ns = worst_before * 1e9
  echo tin_settle_ns = $&tin_settle_ns
  echo ta_settle_ns = $&ta_settle_ns
  echo fb_settle_ns = $&fb_settle_ns
  echo d_after_ph2_ns = $&d_after_ph2_ns
  echo d_before_ph1_ns = $&d_before_ph1_ns
  let order_ns = worst_order * 1e9
  echo order_ns = $&order_ns
end
.endc
.end
