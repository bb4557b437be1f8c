// Fraction path for the loop bench, with all but two edges of its pipeline fill clocked in at reset.
`timescale 1ns/1ps

module loop_logic #(
  parameter int NINT = 15,
  parameter int K = 1027602
) (
  input  logic [1:0]  in_bits,           // {rst_n, fb_clk}
  output logic [10:0] out_bits           // {n[4:0], d[5:0]}
);

  localparam int PRE_ROLL = 5;           // fill edges the divider never sees

  logic       pre_roll = 1'b0;
  logic [1:0] path_bits;

  // PRE-ROLL
  // The transistor run aligns on the third feedback edge, so the divider must see a fill of
  // two edges. The pulses reach the path's clock through an exclusive OR, which gives one
  // rising edge a pulse whatever the level of fb_clk. They end 20 ps after reset is released,
  // so an fb_clk edge must not come sooner, or it is lost.
  always @(posedge in_bits[1])
    repeat (PRE_ROLL) begin
      #0.002 pre_roll = 1'b1;
      #0.002 pre_roll = 1'b0;
    end

  assign path_bits = {in_bits[1], in_bits[0] ^ pre_roll};

  bayfrac_cosim #(.NINT(NINT), .K(K)) words (.in_bits(path_bits), .out_bits(out_bits));

endmodule
