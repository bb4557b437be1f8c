// The fraction path with its table entries and requantizer flags brought out.
`timescale 1ns/1ps

module word_check (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [4:0]          nint,
  input  logic [19:0]         k_word,
  input  logic                run,
  input  logic                calibration,
  input  logic                learn,
  input  logic                coarse,
  input  logic                late,
  input  logic [7:0][9:0]     table_preset,
  output logic [4:0]          n,
  output logic [5:0]          d,
  output logic                saturated,
  output logic signed [33:0]  residue,
  output logic [2:0]          tap,
  output logic                usable,
  output logic signed [19:0]  entry [8]
);

  fraction_path #(.N(20), .A(3)) path (.fb_clk(clk), .*);

  assign saturated = path.saturated;
  assign residue = path.residue;
  assign tap = path.tap;
  assign usable = path.usable;
  always_comb
    for (int i = 0; i < 8; i++) entry[i] = path.offsets.entry[i];

endmodule
