// Wake-up sequencer of the modulator: bias, clocks and integrator reset after PD is released.

module sunwake_seq #(
  parameter int unsigned BIAS_CYCLES   = 16,
  parameter int unsigned RESET_CYCLES  = 8,
  parameter int unsigned SETTLE_CYCLES = 4
) (
  input  logic CLK,
  input  logic PD,
  output logic EN_BIAS,
  output logic CLK_EN,
  output logic RST,
  output logic VALID
);

  localparam int unsigned LONGER_STEP = (BIAS_CYCLES > RESET_CYCLES) ? BIAS_CYCLES : RESET_CYCLES;
  localparam int unsigned LONGEST_STEP = (LONGER_STEP > SETTLE_CYCLES) ? LONGER_STEP : SETTLE_CYCLES;
  localparam int unsigned COUNT_WIDTH = $clog2(LONGEST_STEP);

  logic                   release_meta;  // first synchroniser stage
  logic [COUNT_WIDTH-1:0] count;
  logic                   bias_done;
  logic                   reset_done;
  logic                   settle_done;

  // PD RELEASE SYNCHRONISER
  // EN_BIAS is the second stage. Every other flop holds its D equal to its reset value until
  // EN_BIAS rises, so only release_meta can see the release of PD as a recovery violation.
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      release_meta <= 1'b0;
      EN_BIAS      <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      EN_BIAS      <= release_meta;
    end

  // STEP COUNTER
  assign bias_done   = EN_BIAS & ~CLK_EN & (count == COUNT_WIDTH'(BIAS_CYCLES - 1));
  assign reset_done  = CLK_EN & RST & (count == COUNT_WIDTH'(RESET_CYCLES - 1));
  assign settle_done = ~RST & ~VALID & (count == COUNT_WIDTH'(SETTLE_CYCLES - 1));

  always_ff @(posedge CLK or posedge PD)
    if (PD)
      count <= '0;
    else if (bias_done | reset_done | settle_done)
      count <= '0;
    else if (EN_BIAS & ~VALID)
      count <= count + 1'b1;

  // WAKE STEPS
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      CLK_EN <= 1'b0;
      RST    <= 1'b1;
      VALID  <= 1'b0;
    end else begin
      if (bias_done)
        CLK_EN <= 1'b1;
      if (reset_done)
        RST <= 1'b0;
      if (settle_done)
        VALID <= 1'b1;
    end

endmodule
