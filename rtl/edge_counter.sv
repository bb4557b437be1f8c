// Count of fb_clk edges, read on ref_clk through a Gray-coded crossing.
`timescale 1ns/1ps

module edge_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb_clk,
  input  logic             fb_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count          // ref_clk domain, two to three cycles late
);

  logic [WIDTH-1:0] binary, gray, first, synced;
  logic [WIDTH-1:0] decoded;

  // FEEDBACK SIDE
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary + WIDTH'(1);
      gray <= (binary + WIDTH'(1)) ^ ((binary + WIDTH'(1)) >> 1);
    end

  // REFERENCE SIDE
  // Only one Gray bit moves at an edge, and fb_clk is never faster than a
  // few nanoseconds, so a sample taken during a move reads the old or the
  // new count.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      first <= '0;
      synced <= '0;
      count <= '0;
    end else begin
      first <= gray;
      synced <= first;
      count <= decoded;
    end

  for (genvar i = 0; i < WIDTH; i++) begin : decode
    assign decoded[i] = ^(synced >> i);
  end

endmodule
