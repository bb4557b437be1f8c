// Third-order HK-MASH 1-1-1 of modulus 2^N - A with a synchronous clear.
`timescale 1ns/1ps

module hkmash_core #(
  parameter int N = 20,
  parameter int A = 3
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,
  input  logic [N-1:0]        x,         // below 2^N - A
  output logic signed [3:0]   y          // -3..+4
);

  localparam int STAGES = 3;

  logic [N-1:0] stage_input [STAGES+1];
  logic [1:0] carry [STAGES];
  logic [1:0] carry_last [STAGES];
  logic [1:0] carry3_before_last;
  logic signed [3:0] y_next;

  assign stage_input[0] = x;

  // ERROR-FEEDBACK STAGES
  // The carry is fed back a cycle late with weight A, which removes A from
  // the modulus of every stage while the adders stay N bits wide. Stages 2
  // and 3 take a full N-bit input, so their sum can pass 2^(N+1) and the
  // carry is two bits wide. Truncating it to one bit shortens the cycle.
  for (genvar i = 0; i < STAGES; i++) begin : stage
    logic [N-1:0] acc;
    logic [N+1:0] sum;

    assign sum = (N+2)'(stage_input[i]) + (N+2)'(acc) + (N+2)'(carry_last[i]) * (N+2)'(A);
    assign carry[i] = sum[N+1:N];
    assign stage_input[i+1] = sum[N-1:0];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        acc <= '0;
        carry_last[i] <= '0;
      end else if (clear) begin
        acc <= '0;
        carry_last[i] <= '0;
      end else begin
        acc <= sum[N-1:0];
        carry_last[i] <= carry[i];
      end
  end

  // NOISE CANCELLATION
  assign y_next = 4'(carry[0]) + 4'(carry[1]) - 4'(carry_last[1])
                + 4'(carry[2]) - 4'({carry_last[2], 1'b0}) + 4'(carry3_before_last);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      carry3_before_last <= '0;
      y <= '0;
    end else if (clear) begin
      carry3_before_last <= '0;
      y <= '0;
    end else begin
      carry3_before_last <= carry_last[2];
      y <= y_next;
    end

endmodule
