.subckt sunwake_seq CLK PD EN_BIAS CLK_EN RST VALID VDDD VSSD

* INPUT BRIDGES
ain [CLK PD] [clk_d pd_d] sunwake_seq_in
.model sunwake_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEQUENCER
* make seq-cosim builds the library. The first node of each vector is its most significant bit,
* matching the wrapper in rtl/sunwake_seq_cosim.v.
acore [clk_d pd_d] [en_bias_d clk_en_d rst_d valid_d] sunwake_seq_core
.model sunwake_seq_core d_cosim(simulation="$ROOT/build/seq/sunwake_seq_cosim.so" delay=300p)

* OUTPUT BRIDGES
* The bridges are ideal sources referred to ground, so each output may drive kit-cell inputs only.
aout [en_bias_d clk_en_d rst_d valid_d] [EN_BIAS CLK_EN RST VALID] sunwake_seq_out
.model sunwake_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends
