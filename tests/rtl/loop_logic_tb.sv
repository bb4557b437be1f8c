// Drives the loop bench's logic and a plain fraction path five edges ahead, and prints both after every divider edge.
`timescale 1ns/1ps

module loop_logic_tb #(
  parameter int NINT = 15,
  parameter int K = 1027602,
  parameter int EDGES = 40,
  parameter bit LEVEL = 1'b0             // fb_clk while reset is released
);

  localparam int PRE_ROLL = 5;

  logic rst_n = 1'b0;
  logic fb_clk = 1'b0;
  logic ahead_clk = 1'b0;
  logic [10:0] loop_bits, plain_bits;
  int unknown = 0;

  loop_logic #(.NINT(NINT), .K(K)) dut (.in_bits({rst_n, fb_clk}), .out_bits(loop_bits));
  bayfrac_cosim #(.NINT(NINT), .K(K)) plain (.in_bits({rst_n, ahead_clk}), .out_bits(plain_bits));

  task automatic pulse_both();
    #10 fb_clk = 1'b1;
    ahead_clk = 1'b1;
    #10 fb_clk = 1'b0;
    ahead_clk = 1'b0;
  endtask

  task automatic show(input string label, input int index);
    if ($isunknown(loop_bits) || $isunknown(plain_bits)) unknown++;
    $display("%s %0d %0d %0d %0d %0d", label, index, loop_bits[10:6], loop_bits[5:0],
             plain_bits[10:6], plain_bits[5:0]);
  endtask

  initial begin
    // RESET
    for (int i = 0; i < 2; i++) pulse_both();
    #10 fb_clk = LEVEL;
    #3 rst_n = 1'b1;

    // PLAIN PATH AHEAD
    for (int i = 0; i < PRE_ROLL; i++) begin
      #2 ahead_clk = 1'b1;
      #2 ahead_clk = 1'b0;
    end
    #10 show("start", 0);
    if (fb_clk) #10 fb_clk = 1'b0;

    // DIVIDER EDGES
    for (int j = 1; j <= EDGES; j++) begin
      #10 fb_clk = 1'b1;
      ahead_clk = 1'b1;
      #5 show("edge", j);
      #5 fb_clk = 1'b0;
      ahead_clk = 1'b0;
    end

    $display("unknown %0d", unknown);
    $finish;
  end

endmodule
