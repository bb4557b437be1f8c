// Divider program for the power-up test: two cycles of 15, then the first extended-range cycle.
`timescale 1ns / 1ps

module power_up_words (
    input  logic       fb_clk,
    output logic [4:0] n
);

  localparam int LENGTH = 6;

  int moduli[LENGTH] = '{15, 15, 18, 15, 18, 15};
  int edge_count = 0;

  initial n = 5'(moduli[0]);

  // After edge j the modulus of cycle j + 2 is driven, 1 ns late like the logic.
  always @(posedge fb_clk) begin
    edge_count <= edge_count + 1;
    n <= #1.0 5'(moduli[(edge_count + 1) % LENGTH]);
  end

endmodule
