// Cycle lengths of the modulator for every input word at one width.
`timescale 1ns/1ps

module cycle_sweep #(
  parameter int N = 5,
  parameter int A = 1,
  parameter bit CHECK_RANGE = 1'b1,
  parameter int Y_MIN = -3,
  parameter int Y_MAX = 4
) (
  input  logic         clk,
  input  logic         rst_n,
  output logic         done
);

  localparam int WORDS = (1 << N) - A - 1;     // 1 .. 2^N - A - 1
  localparam int WARMUP = 16;

  logic [WORDS-1:0] found;
  logic [31:0] steps, count;
  logic capture, armed;

  for (genvar k = 1; k <= WORDS; k++) begin : word
    cycle_probe #(.N(N), .A(A), .CHECK_RANGE(CHECK_RANGE), .Y_MIN(Y_MIN), .Y_MAX(Y_MAX)) probe (
      .clk(clk),
      .rst_n(rst_n),
      .k_word(N'(k)),
      .capture(capture),
      .armed(armed),
      .count(count),
      .found(found[k-1])
    );
  end

  // STEP COUNT
  // Steps are counted from the end of the warm-up, and every probe compares
  // the state left by the steps counted so far.
  always_ff @(posedge clk)
    if (!rst_n) steps <= '0;
    else steps <= steps + 32'd1;

  assign capture = steps == 32'(WARMUP);
  assign armed = steps > 32'(WARMUP);
  assign count = steps - 32'(WARMUP);
  assign done = &found;

endmodule
