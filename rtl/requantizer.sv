// Retimer word from the running divider count and a second HK-MASH on the fine fraction 8K mod M.
`timescale 1ns/1ps

module requantizer #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int OFFSET_BITS = 10,
  parameter int OFFSET_LIMIT = 63,
  parameter int D_CENTRE = 20,
  parameter int D_MAX = 39,
  parameter int RECENTRE_CYCLES = 4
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
  localparam int OW = N + 1;                         // offset in 1/M eighth, below M/2
  localparam int PW = N + OFFSET_BITS + 1;
  localparam int UW = N + 3;
  localparam int TW = 10;                            // word before the clamp
  localparam int EW = N + 4;                         // sum of M w - r
  localparam int RW = N + 14;

  logic                 filled;
  logic signed [TW-1:0] track;
  logic signed [6:0]    debt;                        // held word less the centre
  logic [1:0]           count;
  logic signed [EW-1:0] error;
  logic signed [OW-1:0] o_held, o_last;
  logic signed [4:0]    q_last;
  logic [N-1:0]         r_last;
  logic signed [3:0]    w;

  logic running;
  logic [2:0] coarse;
  logic [N-1:0] fine;
  logic signed [OFFSET_BITS-1:0] limited;
  logic signed [OW-1:0] o_converted;
  logic signed [UW-1:0] u;
  logic signed [4:0] q;
  logic [N-1:0] r;
  logic signed [TW-1:0] track_next, word;
  logic signed [EW-1:0] error_next;
  logic signed [6:0] debt_next;
  logic [1:0] count_next;

  assign running = k_word != '0;

  // FINE FRACTION
  // 8K = coarse M + fine, with fine below M.
  always_comb begin
    logic [N+2:0] eight_k;
    eight_k = {k_word, 3'b000};
    coarse = '0;
    for (int j = 1; j < 8; j++)
      if (eight_k >= (N+3)'(j * MODULUS)) coarse = 3'(j);
    fine = N'(eight_k - (N+3)'(coarse) * (N+3)'(MODULUS));
  end

  // OFFSET
  // The offset enters the modulator as its change since the last clock, so
  // its rounding to 1/M of an eighth never accumulates. It is clamped to
  // keep that change within one modulus, and converted a clock ahead to keep
  // the table lookup and the product out of the modulator's path.
  always_comb begin
    if (offset > OFFSET_BITS'(OFFSET_LIMIT)) limited = OFFSET_BITS'(OFFSET_LIMIT);
    else if (offset < -OFFSET_BITS'(OFFSET_LIMIT)) limited = -OFFSET_BITS'(OFFSET_LIMIT);
    else limited = offset;
    o_converted = OW'((PW'(limited) * PW'(MODULUS) + PW'(64)) >>> 7);

    u = UW'(fine) + UW'(o_held) - UW'(o_last);
    if (u < 0) begin
      q = 5'(coarse) - 5'sd1;
      r = N'(u + UW'(MODULUS));
    end else if (u >= UW'(MODULUS)) begin
      q = 5'(coarse) + 5'sd1;
      r = N'(u - UW'(MODULUS));
    end else begin
      q = 5'(coarse);
      r = N'(u);
    end
  end

  // FINE MODULATOR
  hkmash_core #(.N(N), .A(A)) fine_modulator (
    .clk(clk),
    .rst_n(rst_n),
    .clear(!running),
    .x(r),
    .y(w)
  );

  // RUNNING WORD
  // The track is D_CENTRE + A - 8C less the cycles before the pipeline
  // filled, and the error is what the fine modulator has put out beyond its
  // input. Neither sees the clamp, so an excursion cannot wind them up.
  always_comb begin
    track_next = track;
    error_next = error;
    if (filled) begin
      track_next = track + TW'(q_last) + TW'(w) - (TW'(y) <<< 3);
      error_next = error + EW'(w) * EW'(MODULUS) - EW'({1'b0, r_last});
    end

    debt_next = debt;
    count_next = '0;
    if (debt != '0) begin
      count_next = count + 2'd1;
      if (count == 2'(RECENTRE_CYCLES - 1)) begin
        debt_next = debt > 0 ? debt - 7'sd1 : debt + 7'sd1;
        count_next = '0;
      end
    end

    word = track_next + TW'(debt_next);
  end

  // REGISTERS
  // A zero word clears the sums and holds D, because a jump to the centre
  // would move the retimed edge by up to 2.5 periods.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      filled <= 1'b0;
      track <= TW'(D_CENTRE);
      error <= '0;
      debt <= '0;
      count <= '0;
      o_held <= '0;
      o_last <= '0;
      q_last <= '0;
      r_last <= '0;
      d <= 6'(D_CENTRE);
      residue <= '0;
      saturated <= 1'b0;
    end else if (!running) begin
      filled <= 1'b0;
      track <= TW'(D_CENTRE);
      error <= '0;
      debt <= 7'(d) - 7'(D_CENTRE);
      count <= '0;
      o_held <= '0;
      o_last <= '0;
      q_last <= '0;
      r_last <= '0;
      residue <= RW'(7'(d) - 7'(D_CENTRE)) * RW'(MODULUS) * RW'(128);
      saturated <= 1'b0;
    end else begin
      filled <= 1'b1;
      track <= track_next;
      error <= error_next;
      debt <= debt_next;
      count <= count_next;
      o_held <= o_converted;
      o_last <= o_held;
      q_last <= q;
      r_last <= r;
      if (word < 0) d <= '0;
      else if (word > TW'(D_MAX)) d <= 6'(D_MAX);
      else d <= 6'(word);
      residue <= (RW'(error_next) + RW'(debt_next) * RW'(MODULUS)) <<< 7;
      saturated <= word < 0 || word > TW'(D_MAX);
    end
  end

endmodule
