// The fraction path with its own modulator beside both requantizers driven by a given y sequence.
`timescale 1ns/1ps

module word_check (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         nint,
  input  logic [19:0]        k_word,
  input  logic signed [9:0]  offset,
  input  logic signed [3:0]  given_y,
  output logic [4:0]         n,
  output logic [5:0]         d,
  output logic               saturated,
  output logic signed [33:0] residue,
  output logic [5:0]         given_d,
  output logic               given_saturated,
  output logic signed [33:0] given_residue,
  output logic [5:0]         first_d,
  output logic               first_saturated,
  output logic signed [33:0] first_residue
);

  retimer_word #(.N(20), .A(3)) chain (
    .fb_clk(clk),
    .rst_n(rst_n),
    .nint(nint),
    .k_word(k_word),
    .offset(offset),
    .n(n),
    .d(d),
    .saturated(saturated),
    .residue(residue)
  );

  requantizer #(.N(20), .A(3)) given (
    .clk(clk),
    .rst_n(rst_n),
    .k_word(k_word),
    .y(given_y),
    .offset(offset),
    .d(given_d),
    .residue(given_residue),
    .saturated(given_saturated)
  );

  requantizer_first #(.N(20), .A(3)) first (
    .clk(clk),
    .rst_n(rst_n),
    .k_word(k_word),
    .y(given_y),
    .offset(offset),
    .d(first_d),
    .residue(first_residue),
    .saturated(first_saturated)
  );

endmodule
