// First-order requantizer of the running phase error to eighths of a period, kept for comparison.
`timescale 1ns/1ps

module requantizer_first #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int OFFSET_BITS = 10,
  parameter int D_CENTRE = 20,
  parameter int D_MAX = 39
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [N-1:0]                  k_word,
  input  logic signed [3:0]             y,
  input  logic signed [OFFSET_BITS-1:0] offset,     // 1/1024 period
  output logic [5:0]                    d,          // eighths
  output logic signed [N+13:0]          residue,    // 1/(1024 M) period, D less its target
  output logic                          saturated
);

  localparam longint MODULUS = (longint'(1) << N) - longint'(A);
  localparam longint EIGHTH = 128 * MODULUS;         // residue steps per eighth
  localparam int TW = N + 18;

  logic signed [N+4:0]  e_units;                     // e in 1/M period
  logic signed [TW-1:0] carried;
  logic                 filled;                      // the modulator's first word has arrived

  logic signed [N+4:0] e_next;
  logic signed [TW-1:0] target, total;
  logic [5:0] word;
  logic low, high;

  // RUNNING SUM
  // e gains y - K/M per divider cycle, that is M*y - K in its own units. The cycle counted
  // while the modulator's pipeline fills is left out, because it would offset e by -K/M for
  // good and push D against its clamp for K/M near 1.
  always_comb begin
    logic signed [N+4:0] step;
    step = ((N+5)'(y) <<< N) - (N+5)'(y) * (N+5)'(A) - (N+5)'({1'b0, k_word});
    e_next = filled ? e_units + step : e_units;
  end

  // REQUANTIZER
  // Every term is in 1/(128 M) of an eighth, so e and the offset add exactly.
  always_comb begin
    target = TW'(D_CENTRE) * TW'(EIGHTH)
           - (TW'(e_next) <<< 10)
           + TW'(offset) * TW'(MODULUS);
    total = target + carried;

    word = '0;
    for (int j = 1; j <= D_MAX; j++)
      if (total >= TW'(j) * TW'(EIGHTH)) word = 6'(j);

    low = total < 0;
    high = total >= TW'(D_MAX + 1) * TW'(EIGHTH);
  end

  // WORD AND RESIDUE
  // A clamped word drops the carried residue, so an excursion cannot wind
  // up the error feedback.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      filled <= 1'b0;
      e_units <= '0;
      carried <= '0;
      d <= 6'(D_CENTRE);
      residue <= '0;
      saturated <= 1'b0;
    end else if (k_word == '0) begin
      filled <= 1'b0;
      e_units <= '0;
      carried <= '0;
      d <= 6'(D_CENTRE);
      residue <= '0;
      saturated <= 1'b0;
    end else begin
      filled <= 1'b1;
      e_units <= e_next;
      carried <= (low || high) ? '0 : total - TW'(word) * TW'(EIGHTH);
      d <= word;
      residue <= (N+14)'(TW'(word) * TW'(EIGHTH) - target);
      saturated <= low || high;
    end
  end

endmodule
