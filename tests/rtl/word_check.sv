// The fraction path with its own modulator beside a requantizer driven by a given y sequence.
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
  output logic signed [24:0] e_units,
  output logic [5:0]         given_d,
  output logic               given_saturated,
  output logic signed [24:0] given_e_units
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
    .e_units(e_units)
  );

  requantizer #(.N(20), .A(3)) given (
    .clk(clk),
    .rst_n(rst_n),
    .k_word(k_word),
    .y(given_y),
    .offset(offset),
    .e_units(given_e_units),
    .d(given_d),
    .saturated(given_saturated)
  );

endmodule
