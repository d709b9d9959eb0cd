// Reset test of the wake-up sequencer with PD high from time zero.

`timescale 1ns / 1ps

module sunwake_seq_reset_tb;

  localparam real PERIOD = 390.625;
  localparam real RESPONSE = 5.0;  // PD to the outputs, gate delays included
  localparam int  SAMPLES = 100;

  logic PD;
  logic running_clock = 1'b0;
  logic stopped_low = 1'b0;
  logic stopped_high = 1'b1;

  logic [3:0] running_outputs, low_outputs, high_outputs;  // EN_BIAS CLK_EN RST VALID
  logic [3:0] unknown = '0;
  logic [3:0] unknown_low = '0;
  logic [3:0] unknown_high = '0;
  int wrong = 0;

  sunwake_seq running (.CLK(running_clock), .PD, .EN_BIAS(running_outputs[3]), .CLK_EN(running_outputs[2]),
                       .RST(running_outputs[1]), .VALID(running_outputs[0]));
  sunwake_seq clock_low (.CLK(stopped_low), .PD, .EN_BIAS(low_outputs[3]), .CLK_EN(low_outputs[2]),
                         .RST(low_outputs[1]), .VALID(low_outputs[0]));
  sunwake_seq clock_high (.CLK(stopped_high), .PD, .EN_BIAS(high_outputs[3]), .CLK_EN(high_outputs[2]),
                          .RST(high_outputs[1]), .VALID(high_outputs[0]));

  always #(PERIOD / 2) running_clock = ~running_clock;

  // A nonblocking assignment lets every flop reach its event control before PD leaves x at
  // time zero. A blocking one could race them and hide the rising edge.
  initial PD <= 1'b1;

  // CHECKS
  task automatic sample(input logic [3:0] outputs, inout logic [3:0] seen);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(outputs[bit_index])) seen[bit_index] = 1'b1;
    if (!$isunknown(outputs) && outputs !== 4'b0010) wrong++;
  endtask

  initial begin
    #(RESPONSE);
    repeat (SAMPLES) begin
      sample(running_outputs, unknown);
      sample(low_outputs, unknown_low);
      sample(high_outputs, unknown_high);
      #(PERIOD / 7);
    end
    $display("unknown_outputs = %0d", $countones(unknown) + $countones(unknown_low) + $countones(unknown_high));
    $display("wrong_outputs = %0d", wrong);
    $finish;
  end

endmodule
