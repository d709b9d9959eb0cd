.subckt sunwake_top VINP VINN VREFP VREFN CLK PD DOUT VALID VDDA VSSA VDDD VSSD

* SEQUENCER AND ITS CLOCK
* The sequencer clock stops while PD is high. The gate takes the raw inverted PD, so a rising PD
* stops it at once and the flops are reset asynchronously.
xpdinv PD VSSD VSSD VDDD VDDD PDB sky130_fd_sc_hd__inv_1
xseqgate CLK PDB VSSD VSSD VDDD VDDD SCLK sky130_fd_sc_hd__dlclkp_1
xseq SCLK PD SEQ_EN_BIAS SEQ_CLK_EN SEQ_RST SEQ_VALID VDDD VSSD sunwake_seq
xenbuf SEQ_EN_BIAS VSSD VSSD VDDD VDDD EN_BIAS sky130_fd_sc_hd__buf_1
xckenbuf SEQ_CLK_EN VSSD VSSD VDDD VDDD CLK_EN sky130_fd_sc_hd__buf_1
* RST and RSTB drive the reset switches of both integrators
xrstbuf SEQ_RST VSSD VSSD VDDD VDDD RST sky130_fd_sc_hd__buf_2
xrstinv SEQ_RST VSSD VSSD VDDD VDDD RSTB sky130_fd_sc_hd__inv_2
xvalidbuf SEQ_VALID VSSD VSSD VDDD VDDD VALID sky130_fd_sc_hd__buf_2

* BIAS AND PHASES
xbias EN_BIAS VREFN VBP1 VBP2 VOCM1 VOCM2 VY VDDA VSSA sunwake_bias
xphases CLK CLK_EN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMP VDDD VSSD sunwake_phases

* INPUT SAMPLING
xsample_inp VINP TINP PH1 PH1B VDDA VSSA sunwake_bootsw
xsample_inn VINN TINN PH1 PH1B VDDA VSSA sunwake_bootsw
xsample_ap VINP TAP PH2 PH2B VDDA VSSA sunwake_bootsw
xsample_an VINN TAN PH2 PH2B VDDA VSSA sunwake_bootsw

* LOOP
xdac D PH1 PH2 VREFP VREFN TINP TINN TAP TAN FBP FBN VDDA VSSA sunwake_dac
xint1 TINP TINN TAP TAN V1P V1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VOCM1 VY VBP1 VDDA VSSA sunwake_int1
xint2 V1P V1N FBP FBN V2P V2N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VOCM2 VY VBP2 VDDA VSSA sunwake_int2
xcomp V2P V2N CMP RST D DB VDDD VSSD sunwake_comp

* OUTPUT
* DOUT is launched on the falling clock edge, so a decimator samples it on the rising one.
xdoutreg SCLK D RSTB VSSD VSSD VDDD VDDD DOUT_Q sky130_fd_sc_hd__dfrtn_1
xdoutbuf DOUT_Q VSSD VSSD VDDD VDDD DOUT sky130_fd_sc_hd__buf_2

* WIRE LOADS
cw_vinp VINP VSSA 20f
cw_vinn VINN VSSA 20f
cw_vrefp VREFP VSSA 30f
cw_vrefn VREFN VSSA 30f
cw_clk CLK VSSD 20f
cw_pd PD VSSD 10f
cw_pdb PDB VSSD 2f
cw_sclk SCLK VSSD 10f
cw_seq_en_bias SEQ_EN_BIAS VSSD 2f
cw_seq_clk_en SEQ_CLK_EN VSSD 2f
cw_seq_rst SEQ_RST VSSD 2f
cw_seq_valid SEQ_VALID VSSD 2f
cw_en_bias EN_BIAS VSSD 10f
cw_clk_en CLK_EN VSSD 10f
cw_rst RST VSSD 30f
cw_rstb RSTB VSSD 30f
cw_valid VALID VSSD 20f
cw_vbp1 VBP1 VSSA 10f
cw_vbp2 VBP2 VSSA 10f
cw_vocm1 VOCM1 VSSA 20f
cw_vocm2 VOCM2 VSSA 20f
cw_vy VY VSSA 20f
cw_ph1 PH1 VSSD 20f
cw_ph1b PH1B VSSD 20f
cw_ph1e PH1E VSSD 20f
cw_ph1eb PH1EB VSSD 20f
cw_ph2 PH2 VSSD 20f
cw_ph2b PH2B VSSD 20f
cw_ph2e PH2E VSSD 20f
cw_ph2eb PH2EB VSSD 20f
cw_cmp CMP VSSD 5f
cw_tinp TINP VSSA 10f
cw_tinn TINN VSSA 10f
cw_tap TAP VSSA 10f
cw_tan TAN VSSA 10f
cw_fbp FBP VSSA 5f
cw_fbn FBN VSSA 5f
cw_v1p V1P VSSA 10f
cw_v1n V1N VSSA 10f
cw_v2p V2P VSSA 5f
cw_v2n V2N VSSA 5f
cw_d D VSSD 5f
cw_db DB VSSD 2f
cw_dout_q DOUT_Q VSSD 2f
cw_dout DOUT VSSD 10f
.ends
