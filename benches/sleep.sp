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

.save v(valid) i(vdda) i(vddd)
.tran 5n 40u uic

* Sleep current from 12 us after PD, supplies only
.meas tran idd_a avg par('-i(vdda)-i(vddd)') from=32u to=40u
.meas tran valid_before_pd max v(valid) from=18u to=19.9u
.meas tran valid_asleep max v(valid) from=21u to=40u
.meas tran idd_ua param='idd_a*1e6'
.end
