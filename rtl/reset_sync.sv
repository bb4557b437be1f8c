// Reset for one clock domain, asserted at once and released on the second clock edge.
`timescale 1ns/1ps

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic domain_rst_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= 1'b0;
      domain_rst_n <= 1'b0;
    end else begin
      first <= 1'b1;
      domain_rst_n <= first;
    end

endmodule
