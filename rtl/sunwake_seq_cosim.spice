.subckt sunwake_seq CLK PD EN_BIAS CLK_EN RST VALID VDDD VSSD

* INPUT BRIDGES
ain [CLK PD] [clk_d pd_d] sunwake_seq_in
.model sunwake_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEQUENCER
* The library is built by make from rtl/sunwake_seq.sv. The first node of each vector is its
* most significant bit.
acore [clk_d pd_d] [en_bias_d clk_en_d rst_d valid_d] sunwake_seq_core
.model sunwake_seq_core d_cosim(simulation="$ROOT/build/seq/sunwake_seq_cosim.so" delay=300p)

* OUTPUT BRIDGES
* Ideal sources referred to ground, so each output drives kit-cell inputs only.
aout [en_bias_d clk_en_d rst_d valid_d] [EN_BIAS CLK_EN RST VALID] sunwake_seq_out
.model sunwake_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends
