// Drives bayfrac_cosim from reset and prints its words after every fb_clk edge.
`timescale 1ns/1ps

module cosim_tb #(
  parameter int NINT = 15,
  parameter int K = 1027602,
  parameter int EDGES = 400
);

  logic rst_n = 1'b0;
  logic fb_clk = 1'b0;
  logic [10:0] out_bits;
  int unknown = 0;

  bayfrac_cosim #(.NINT(NINT), .K(K)) dut (
    .in_bits({rst_n, fb_clk}),
    .out_bits(out_bits)
  );

  // Outputs are sampled 5 ns after each rising edge, from the first edge in
  // reset on, so an output that reset leaves unknown is counted.
  task automatic edge_and_sample(input string label, input int index);
    #10 fb_clk = 1'b1;
    #5;
    if ($isunknown(out_bits)) unknown++;
    $display("%s %0d %0d %0d", label, index, out_bits[10:6], out_bits[5:0]);
    #5 fb_clk = 1'b0;
  endtask

  initial begin
    // RESET WITH TWO EDGES
    for (int i = 0; i < 2; i++) edge_and_sample("reset", i);
    #3 rst_n = 1'b1;

    // RUN
    for (int j = 1; j <= EDGES; j++) edge_and_sample("edge", j);

    $display("unknown %0d", unknown);
    $finish;
  end

endmodule
