// Word source for the divider bench, a flop on the divider output as the logic has it.
`timescale 1ns / 1ps

module divider_words #(
  parameter int MODULATOR = 0,         // 1: words from the modulator and requantizer
  parameter int NINT = 10,
  parameter int K = 1027602,
  parameter int LENGTH = 256
) (
  input  logic [1:0]  in_bits,         // {rst_n, fb_clk}
  output logic [10:0] out_bits         // {n[4:0], d[5:0]}
);

  logic fb_clk, rst_n;
  logic [10:0] program_words [LENGTH];
  logic [10:0] word, modulated;
  int edge_count;

  assign fb_clk = in_bits[0];
  assign rst_n = in_bits[1];

  // PROGRAM
  // Entry i is the word on the pins at divider edge i: its modulus sets the cycle that the
  // edge starts and its offset moves the retimed copy of that edge.
  initial begin
    if (!MODULATOR)
      $readmemh("program.hex", program_words);
    edge_count = 0;
    out_bits = MODULATOR ? {5'(NINT), 6'd20} : program_words[0];
  end

  bayfrac_cosim #(.NINT(NINT), .K(K)) modulator (.in_bits(in_bits), .out_bits(modulated));

  always @(posedge fb_clk or negedge rst_n)
    if (!rst_n)
      edge_count <= 0;
    else
      edge_count <= edge_count + 1;

  assign word = MODULATOR ? modulated : program_words[edge_count % LENGTH];

  // OUTPUT
  // The word is taken 0.3 ns or 1.3 ns after the edge, the fast and slow ends of the logic,
  // in the pattern short, short, long, long, so each delay follows both steps of a word that
  // alternates.
  always @(posedge fb_clk) begin
    if (edge_count % 4 < 2)
      #0.3 out_bits = word;
    else
      #1.3 out_bits = word;
  end

endmodule
