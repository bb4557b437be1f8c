// Third-order HK-MASH 1-1-1 of modulus 2^N - A, one register between stages.
`timescale 1ns/1ps

module hkmash_core #(
  parameter int N = 20,
  parameter int A = 3
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                valid,     // low: the step clears its stage
  input  logic [N-1:0]        x,         // below 2^N - A
  output logic signed [3:0]   y,         // -3..+4, three clocks after its step enters
  output logic                y_valid
);

  localparam int STAGES = 3;

  logic [N-1:0] stage_input [STAGES];
  logic         stage_valid [STAGES];
  logic [1:0]   carry [STAGES];
  logic [1:0]   carry_last [STAGES];
  logic [1:0]   carry1_delayed;                    // stage 1 carry of the step in stage 3
  logic [1:0]   carry2_before_last;
  logic [1:0]   carry3_before_last;
  logic signed [3:0] y_next;

  assign stage_input[0] = x;
  assign stage_valid[0] = valid;

  // ERROR-FEEDBACK STAGES
  // The carry is fed back a cycle late with weight A, which removes A from
  // the modulus of every stage while the adders stay N bits wide. Stages 2
  // and 3 take a full N-bit input, so their sum can pass 2^(N+1) and the
  // carry is two bits wide. Truncating it to one bit shortens the cycle.
  // Each stage takes the accumulator of the stage before it as registered,
  // so a step passes one stage a clock and the chain is a single adder
  // deep. A step that is not valid clears its stage as it passes, so a
  // fresh word starts from the zero state stage by stage.
  for (genvar i = 0; i < STAGES; i++) begin : stage
    logic [N-1:0] acc;
    logic [N+1:0] sum;
    logic         valid_last;

    assign sum = (N+2)'(stage_input[i]) + (N+2)'(acc) + (N+2)'(carry_last[i]) * (N+2)'(A);
    assign carry[i] = sum[N+1:N];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        acc <= '0;
        carry_last[i] <= '0;
        valid_last <= 1'b0;
      end else if (!stage_valid[i]) begin
        acc <= '0;
        carry_last[i] <= '0;
        valid_last <= 1'b0;
      end else begin
        acc <= sum[N-1:0];
        carry_last[i] <= carry[i];
        valid_last <= 1'b1;
      end

    if (i + 1 < STAGES) begin : next
      assign stage_input[i+1] = acc;
      assign stage_valid[i+1] = valid_last;
    end
  end

  assign y_valid = stage[STAGES-1].valid_last;

  // NOISE CANCELLATION
  // Carries of the step now in stage 3: its own, stage 2's from a clock
  // ago and stage 1's from two clocks ago.
  assign y_next = 4'(carry1_delayed) + 4'(carry_last[1]) - 4'(carry2_before_last)
                + 4'(carry[2]) - 4'({carry_last[2], 1'b0}) + 4'(carry3_before_last);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      carry1_delayed <= '0;
      carry2_before_last <= '0;
      carry3_before_last <= '0;
      y <= '0;
    end else begin
      carry1_delayed <= carry_last[0];
      carry2_before_last <= carry_last[1];
      if (!stage_valid[2]) begin
        carry3_before_last <= '0;
        y <= '0;
      end else begin
        carry3_before_last <= carry_last[2];
        y <= y_next;
      end
    end

endmodule
