* MACRO SUPPORT
* The supplies, reference pins, bias, phase generator and reset drivers of sunwake_top, for the
* block benches. The including deck sets period and the clock edges (counted from the first
* rising CLK edge at t = 0) at which the sequencer raises EN_BIAS and CLK_EN and drops RST:
* en_edge, clk_edge and rst_edge. Each control moves 0.5 ns after its edge, as a registered
* sequencer output does.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE PINS
* VREFN may sit vrefn_dip below its value until RST falls. A deck that sets it after this file
* gives the common-mode loops a step of VOCM1, VOCM2 and VY to follow.
.param vrefn_dip=0
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 pwl(0 {vrefn-vrefn_dip} {rst_edge*period+0.5n} {vrefn-vrefn_dip} {rst_edge*period+1.5n} {vrefn})
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p

* CLOCK
vclk_src clk_s 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* SEQUENCER OUTPUTS
ven_src en_s 0 pwl(0 0 {en_edge*period+0.5n} 0 {en_edge*period+1.5n} {vdd})
ren en_s seq_en_bias 50
vclken_src clken_s 0 pwl(0 0 {clk_edge*period+0.5n} 0 {clk_edge*period+1.5n} {vdd})
rclken clken_s seq_clk_en 50
vrst_src rst_s 0 pwl(0 {vdd} {rst_edge*period+0.5n} {vdd} {rst_edge*period+1.5n} 0)
rrst rst_s seq_rst 50

* DRIVERS OF THE TOP LEVEL
xenbuf seq_en_bias 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_1
xckenbuf seq_clk_en 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_1
xrstbuf seq_rst 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xrstinv seq_rst 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2

* BIAS AND PHASES
xbias en_bias vrefn vbp1 vbp2 vocm1 vocm2 vy vdda 0 sunwake_bias
xphases clk clk_en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmp vddd 0 sunwake_phases
