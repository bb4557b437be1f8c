// Fraction path on fb_clk as one input and one output vector for the ngspice Icarus bridge.
`timescale 1ns/1ps

module bayfrac_cosim #(
  parameter int NINT = 15,
  parameter int K = 1027602
) (
  input  logic [1:0]  in_bits,     // {rst_n, fb_clk}
  output logic [10:0] out_bits     // {n[4:0], d[5:0]}
);

  logic [4:0] n;
  logic [5:0] d;

  fraction_path #(.N(20), .A(3)) path (
    .fb_clk(in_bits[0]),
    .rst_n(in_bits[1]),
    .nint(5'(NINT)),
    .k_word(20'(K)),
    .run(1'b1),
    .calibration(1'b0),
    .learn(1'b0),
    .coarse(1'b0),
    .late(1'b0),
    .table_preset('0),
    .n(n),
    .d(d)
  );

  assign out_bits = {n, d};

endmodule
