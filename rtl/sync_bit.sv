// Two-flop synchronizer for a level that crosses into the clock domain of clk.
`timescale 1ns/1ps

module sync_bit #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic synced
);

  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= RESET_VALUE;
      synced <= RESET_VALUE;
    end else begin
      first <= level;
      synced <= first;
    end

endmodule
