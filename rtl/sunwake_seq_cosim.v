// Wake-up sequencer with one input and one output vector, for ngspice d_cosim through Verilator.

module sunwake_seq_cosim (
  input  wire [1:0] inputs,   // CLK PD, most significant first
  output wire [3:0] outputs   // EN_BIAS CLK_EN RST VALID, most significant first
);

  sunwake_seq core (
    .CLK    (inputs[1]),
    .PD     (inputs[0]),
    .EN_BIAS(outputs[3]),
    .CLK_EN (outputs[2]),
    .RST    (outputs[1]),
    .VALID  (outputs[0])
  );

endmodule
