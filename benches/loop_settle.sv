// Behavioural divider and retimer around the logic, for the loop's settling run.
`timescale 1ns/1ps

module loop_settle #(
  parameter int NINT = 15,
  parameter int K = 1027602
) (
  input  logic [1:0]  in_bits,           // {rst_n, fb}
  output logic [16:0] out_bits           // {blank, feedback threshold less START in eighths}
);

  logic [10:0] words;
  logic [4:0]  modulus;
  logic [5:0]  word;
  logic [5:0]  previous;

  loop_logic #(.NINT(NINT), .K(K)) control (.in_bits(in_bits), .out_bits(words));

  initial begin
    out_bits = 0;
    previous = 20;
  end

  // The divider's register takes the modulus that the logic put out before this edge, and
  // the retimer's register the word that the logic puts out after it. The threshold bits
  // change only while the blank bit lifts the threshold far above the phase, because their
  // bridges settle at different times and a carry would dip the threshold into a second edge.
  always @(posedge in_bits[0]) begin
    modulus = words[10:6];
    #1;
    word = words[5:0];
    out_bits[16] = 1'b1;
    #0.5;
    out_bits[15:0] = out_bits[15:0] + 16'(8 * modulus) + 16'(word) - 16'(previous);
    previous = word;
    #0.5;
    out_bits[16] = 1'b0;
  end

endmodule
