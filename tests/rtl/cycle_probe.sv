// One modulator with a fixed input word and the recorder that finds its cycle length.
`timescale 1ns/1ps

module cycle_probe #(
  parameter int N = 5,
  parameter int A = 1,
  parameter bit CHECK_RANGE = 1'b1,
  parameter int Y_MIN = -3,
  parameter int Y_MAX = 4
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic [N-1:0]  k_word,
  input  logic          capture,    // state after the warm-up
  input  logic          armed,
  input  logic [31:0]   count,
  output logic          found
);

  localparam int STATE_BITS = 3 * N + 12;

  logic signed [3:0] y;
  logic [STATE_BITS-1:0] state, start;
  logic [31:0] length;
  logic outside;                        // y left Y_MIN..Y_MAX during the cycle

  hkmash #(.N(N), .A(A)) modulator (
    .clk(clk),
    .rst_n(rst_n),
    .k_word(k_word),
    .y(y)
  );

  assign state = {modulator.core.stage[0].acc, modulator.core.stage[1].acc, modulator.core.stage[2].acc,
                  modulator.core.carry_last[0], modulator.core.carry_last[1],
                  modulator.core.carry_last[2], modulator.core.carry1_delayed,
                  modulator.core.carry2_before_last, modulator.core.carry3_before_last};

  // CYCLE
  always_ff @(posedge clk) begin
    if (capture) start <= state;
    if (!rst_n) begin
      found <= 1'b0;
      length <= '0;
    end else if (armed && !found && state == start) begin
      found <= 1'b1;
      length <= count;
    end
  end

  // OUTPUT RANGE
  // The check doubles the Verilator run time of a wide sweep, so it can be
  // left out.
  if (CHECK_RANGE) begin : range
    always_ff @(posedge clk)
      if (!rst_n) outside <= 1'b0;
      else if (armed && !found) outside <= outside | (y < 4'(Y_MIN)) | (y > 4'(Y_MAX));
  end else begin : no_range
    assign outside = 1'b0;
  end

  final $display("word %0d length %0d outside %0d", k_word, found ? length : 32'd0,
                 CHECK_RANGE ? int'(outside) : -1);

endmodule
