sunwake sleep current after power-down from conversion
.include cells/sunwake_top.spice
.include build/seq/sunwake_seq_gates.spice

.param period=390.625n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCES
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* INPUT
vinp_src vinp_s 0 {vcmi + 0.25 * (vrefp - vrefn)}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {vcmi - 0.25 * (vrefp - vrefn)}
rinn vinn_s vinn 1k

* CLOCK AND POWER-DOWN
* PD resets the sequencer, is released at 1 us, converts from about 13 us and is raised again at 20 us.
* The clock keeps running through sleep.
vclk_src clk_s 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 50
vpd_src pd_s 0 pwl(0 0 5n 0 6n {vdd} 1u {vdd} 1.001u 0 20u 0 20.001u {vdd})
rpd pd_s pd 50

xdut vinp vinn vrefp vrefn clk pd dout valid vdda 0 vddd 0 sunwake_top

* LOADS
xload_dout dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__buf_1
xload_valid valid 0 0 vddd vddd valid_load sky130_fd_sc_hd__buf_1

.save v(valid) v(vdda) i(vdda) i(vddd)
.options klu
.tran 5n 40u uic

.control
set num_threads=1
run

* A failed meas keeps its old value, so each starts at one that prints nothing.
let vdd_level = 0
let valid_before_pd = 0
let valid_asleep = 10
let idda_awake_a = 0
let idd_a = 1
meas tran vdd_level avg v(vdda) from=18u to=19.9u

* AWAKE BEFORE PD
* The macro must be converting when PD rises: VALID high and VDDA at its conversion level. The
* floor is about half of the 275.9 uA (idda_ua) that system printed at ff_hot in the CI run of
* commit 7637622, the corner of this row.
meas tran valid_before_pd min v(valid) from=18u to=19.9u
meas tran valid_asleep max v(valid) from=21u to=40u
let idda = -vdda#branch
meas tran idda_awake_a avg idda from=18u to=19.9u

* ASLEEP
* Supplies only, from 12 us after PD. The references are the chip's, not the macro's.
let idd = -vdda#branch - vddd#branch
meas tran idd_a avg idd from=32u to=40u

let idda_awake_ua = idda_awake_a * 1e6
let idd_ua = idd_a * 1e6
echo idda_awake_ua = $&idda_awake_ua
if valid_before_pd < vdd_level / 2 | vdd_level < 1
  echo VALID was not high before PD, no sleep current printed
else
  if valid_asleep > vdd_level / 2
    echo VALID did not fall after PD, no sleep current printed
  else
    if idda_awake_ua < 137
      echo VDDA was below its conversion level before PD, no sleep current printed
    else
      echo idd_ua = $&idd_ua
    end
  end
end
.endc
.end
