// Divider and retimer program words for the next divider cycles, clocked by the divider output.
`timescale 1ns/1ps

module retimer_word #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int OFFSET_BITS = 10
) (
  input  logic                          fb_clk,
  input  logic                          rst_n,
  input  logic [4:0]                    nint,       // 10..16
  input  logic [N-1:0]                  k_word,     // below 2^N - A
  input  logic signed [OFFSET_BITS-1:0] offset,     // 1/1024 period
  output logic [4:0]                    n,          // 7..20
  output logic [5:0]                    d,          // eighths, 0..39
  output logic                          saturated,
  output logic signed [N+13:0]          residue     // 1/(1024 M) period
);

  logic signed [3:0] y;

  // The divider loads n at the edge after the one that produced it, so y is
  // two cycles ahead of the cycle that it sets. The requantizer takes the
  // same y one edge later, when that y has been loaded, so d moves the edge
  // that ends the cycle counted with it.
  hkmash #(.N(N), .A(A)) modulator (
    .clk(fb_clk),
    .rst_n(rst_n),
    .k_word(k_word),
    .y(y)
  );

  assign n = nint + 5'(y);

  requantizer #(.N(N), .A(A), .OFFSET_BITS(OFFSET_BITS)) requantize (
    .clk(fb_clk),
    .rst_n(rst_n),
    .k_word(k_word),
    .y(y),
    .offset(offset),
    .d(d),
    .residue(residue),
    .saturated(saturated)
  );

endmodule
