// Self-checking testbench of the wake-up sequencer, with power-down at every step.

`timescale 1ns / 1ps

module sunwake_seq_tb;

  localparam real PERIOD = 390.625;  // 2.56 MHz
  localparam real RESPONSE = 5.0;    // PD to the outputs, gate delays included

  // Rising CLK edges after the release of PD at which each output moves
  localparam int EN_BIAS_EDGE = 2;
  localparam int CLK_EN_EDGE  = 18;
  localparam int RST_EDGE     = 26;
  localparam int VALID_EDGE   = 30;

  logic CLK = 1'b0;
  logic PD;
  logic EN_BIAS, CLK_EN, RST, VALID;

  logic running = 1'b0;
  int   edges = 0;   // rising edges since PD was released
  int   failures = 0;
  int   checks = 0;

  sunwake_seq dut (.*);

  // CLOCK
  always begin
    #(PERIOD / 2);
    if (running) CLK = ~CLK;
    else CLK = 1'b0;
  end

  always @(posedge CLK) if (!PD) edges++;

  // CHECKS
  task automatic expect_outputs(input logic en_bias, clk_en, rst, valid, input string where);
    checks++;
    if ({EN_BIAS, CLK_EN, RST, VALID} !== {en_bias, clk_en, rst, valid}) begin
      failures++;
      $display("FAIL %s at %0.1f ns: EN_BIAS CLK_EN RST VALID = %b%b%b%b, expected %b%b%b%b", where, $realtime,
               EN_BIAS, CLK_EN, RST, VALID, en_bias, clk_en, rst, valid);
    end
  endtask

  task automatic expect_asleep(input string where);
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, where);
  endtask

  task automatic expect_step(input string where);
    expect_outputs(edges >= EN_BIAS_EDGE, edges >= CLK_EN_EDGE, edges < RST_EDGE, edges >= VALID_EDGE, where);
  endtask

  // Release PD in the low half of the clock, then check every cycle until count edges have passed.
  task automatic wake(input int count);
    @(negedge CLK);
    #(PERIOD / 8);
    edges = 0;
    PD = 1'b0;
    #1;
    expect_step("after release");
    repeat (count) begin
      @(negedge CLK);
      expect_step($sformatf("wake edge %0d", edges));
    end
  endtask

  // Raise PD at the given phase of the clock, then stop the clock one cycle later.
  task automatic power_down(input bit clock_high, input string where);
    if (clock_high) @(posedge CLK);
    else @(negedge CLK);
    #(PERIOD / 8);
    PD = 1'b1;
    #(RESPONSE);
    expect_asleep({where, ", PD raised"});
    @(posedge CLK);
    #1;
    expect_asleep({where, ", edge with PD high"});
    @(negedge CLK);
    running = 1'b0;
    #(4 * PERIOD);
    expect_asleep({where, ", clock stopped"});
  endtask

  // Release PD with the clock stopped, then start it again.
  task automatic restart;
    #(PERIOD / 3);
    PD = 1'b0;
    #(2 * PERIOD);
    expect_asleep("released with the clock stopped");
    PD = 1'b1;
    #(PERIOD / 3);
    running = 1'b1;
    #(3 * PERIOD);
    expect_asleep("clock restarted with PD high");
  endtask

  // SEQUENCE
  initial begin
    PD <= 1'b1;
    running = 1'b1;
    #(5 * PERIOD);
    expect_asleep("power-up");

    // Whole wake-up, then conversion
    wake(VALID_EDGE + 8);
    power_down(1'b0, "conversion");
    restart();

    // Power-down at every wake step, in both clock phases
    for (int step = 0; step <= VALID_EDGE + 1; step++) begin
      wake(step);
      power_down(step % 2, $sformatf("step %0d", step));
      restart();
    end

    // A second whole wake-up must take exactly as long as the first
    wake(VALID_EDGE + 4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
