// Third-order HK-MASH 1-1-1 whose accumulators have the modulus 2^N - A, cleared by a zero word.
`timescale 1ns/1ps

module hkmash #(
  parameter int N = 20,
  parameter int A = 3
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [N-1:0]        k_word,    // below 2^N - A
  output logic signed [3:0]   y          // -3..+4
);

  // verilator lint_off PINCONNECTEMPTY
  hkmash_core #(.N(N), .A(A)) core (
    .clk(clk),
    .rst_n(rst_n),
    .valid(k_word != '0),
    .x(k_word),
    .y(y),
    .y_valid()
  );
  // verilator lint_on PINCONNECTEMPTY

endmodule
