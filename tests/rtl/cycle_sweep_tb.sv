// Clocks the cycle sweep in Icarus until every word has closed its cycle or the limit is reached.
`timescale 1ns/1ps

module cycle_sweep_tb #(
  parameter int N = 5,
  parameter int A = 1,
  parameter int Y_MAX = 4,
  parameter int LIMIT = 1000
);

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic done;
  int clocks = 0;

  cycle_sweep #(.N(N), .A(A), .Y_MAX(Y_MAX)) sweep (
    .clk(clk),
    .rst_n(rst_n),
    .done(done)
  );

  initial begin
    #1 rst_n = 1'b0;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    #1 rst_n = 1'b1;
    while (!done && clocks < LIMIT) begin
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      clocks++;
    end
    $display("clocks %0d", clocks);
    $finish;
  end

endmodule
