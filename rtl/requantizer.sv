// Retimer word quantized against the calibrated tap positions by second-order error feedback.
`timescale 1ns/1ps

module requantizer #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int D_CENTRE = 20,
  parameter int D_MAX = 39,
  parameter int RECENTRE_CYCLES = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [6:0]             coarse,     // 1/16 eighth a step, of the step that w belongs to
  input  logic [N-1:0]           fine,       // 1/(16 M) eighth a step, below M
  input  logic signed [3:0]      w,          // fine modulator output, 1/16 eighth
  input  logic                   w_valid,
  input  logic signed [3:0]      y,          // divider word of the step that reaches the word stage
  input  logic signed [7:0]      level [8],  // tap positions, 1/1024 period, positive late
  output logic [5:0]             d,          // eighths
  output logic [2:0]             tap,
  output logic signed [N+13:0]   residue,    // 1/(1024 M) period, D less its target
  output logic                   usable,     // running, unclamped and centred
  output logic                   saturated
);

  localparam longint MODULUS = (longint'(1) << N) - longint'(A);
  localparam int UW = 14;                            // phase in 1/128 eighth, modulo 128 eighths
  localparam int QW = 9;
  localparam int EW = N + 6;                         // T less its ideal, 1/(16 M) eighth
  localparam int TW = 10;                            // word before the clamp
  localparam int RW = N + 14;
  localparam logic [22:0] LFSR_SEED = 23'h2D5A3F;     // x^23 + x^18 + 1
  localparam logic [4:0] DITHER_SEED = {LFSR_SEED[20], LFSR_SEED[15], LFSR_SEED[10],
                                        LFSR_SEED[5], LFSR_SEED[0]};

  // Phase stage
  logic            phase_valid;
  logic [UW-1:0]   phase;                            // T, the fine modulator's running sum
  logic [UW-1:0]   phase_ahead;                      // T + q two steps back + debt
  logic signed [EW-1:0] error;
  logic signed [6:0] debt;                           // eighths still to re-centre
  logic signed [6:0] debt_word;                      // debt of the step in the quantizer
  logic [1:0]      count;
  logic [22:0]     lfsr;
  logic [4:0]      dither1;                          // last dither, 1/128 eighth
  logic signed [7:0] shaped;                         // second difference of the dither for this step
  logic signed [14:0] offset_word;                   // debt and dither of that step, 1/128 eighth

  // Quantizer stage
  logic            word_valid;
  logic [6:0]      position;                         // P, whole eighths modulo 128
  logic signed [6:0] position_step;
  logic signed [QW-1:0] q1, q2;                      // last errors, 1/128 eighth
  logic signed [RW-1:0] realized_rest;               // realized error less its q1 term
  logic signed [6:0] debt_residue;
  logic signed [7:0] tau [8];                        // level of P mod 8
  logic signed [8:0] pair [8];                       // tau[t] + tau[t + 1]

  // Word stage
  logic signed [TW-1:0] track;
  logic signed [6:0] d_offset;                       // D less D_CENTRE

  // PHASE
  // T gains (coarse + w)/16 eighth a step and follows the ideal ramp with
  // the fine modulator's own shaped error, which error keeps exactly. The
  // debt left by a zero word enters here, so the quantizer picks the taps
  // of the words that re-centre D. The held D is read as the first step
  // after a zero word arrives, which is exact when the word was zero for
  // two steps or more; run and the word never drop for a single fb_clk cycle.
  // A dither of 0..31/128 eighth from the LFSR enters T as its second
  // difference and the residue with it, so it stays second-order shaped. It
  // breaks the idle tones that the quantizer otherwise holds while 8K/M
  // drifts slowly past a ratio of small integers, such as 4/3 at K/M = 1/6.
  logic signed [6:0] debt_base, debt_next;
  logic [4:0] dither, dither_ahead;
  logic signed [7:0] shaped_ahead;
  logic signed [14:0] offset_next;
  logic [1:0] count_next;
  logic signed [9:0] increment;
  logic signed [QW-1:0] q_before;
  logic [UW-1:0] phase_next;
  logic [UW-1:0] phase_dithered;

  always_comb begin
    debt_base = phase_valid ? debt : d_offset;
    debt_next = debt_base;
    count_next = '0;
    if (debt_base != '0) begin
      count_next = phase_valid ? count + 2'd1 : 2'd1;
      if (phase_valid && count == 2'(RECENTRE_CYCLES - 1)) begin
        debt_next = debt_base > 0 ? debt_base - 7'sd1 : debt_base + 7'sd1;
        count_next = '0;
      end
    end
    increment = $signed({3'b000, coarse}) + 10'(w);
    phase_next = phase + (UW'(increment) <<< 3);

    // A step that follows an empty one starts from zero errors.
    q_before = phase_valid ? q1 : '0;

    // The second difference is formed a step ahead, so the dither joins T
    // from a register and ahead of the late q and debt terms.
    shaped_ahead = 8'($signed({3'b000, dither_ahead})) - 8'($signed({2'b00, dither, 1'b0}))
                   + 8'($signed({3'b000, dither1}));
    offset_next = (15'(debt_next) <<< 7) + 15'(shaped);
    phase_dithered = phase_next + UW'(shaped);
  end

  assign dither = {lfsr[20], lfsr[15], lfsr[10], lfsr[5], lfsr[0]};
  assign dither_ahead = {lfsr[19], lfsr[14], lfsr[9], lfsr[4], lfsr[22] ^ lfsr[17]};

  // The LFSR waits at its seed without a word, so every start has the same dither.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) lfsr <= LFSR_SEED;
    else if (!w_valid) lfsr <= LFSR_SEED;
    else lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_valid <= 1'b0;
      phase <= '0;
      phase_ahead <= '0;
      error <= '0;
      debt <= '0;
      count <= '0;
      debt_word <= '0;
      dither1 <= '0;
      shaped <= 8'(DITHER_SEED);
      offset_word <= '0;
    end else if (!w_valid) begin
      phase_valid <= 1'b0;
      phase <= '0;
      error <= '0;
      dither1 <= '0;
      shaped <= 8'(DITHER_SEED);
    end else begin
      phase_valid <= 1'b1;
      phase <= phase_next;
      phase_ahead <= phase_dithered + UW'(q_before) + (UW'(debt_next) <<< 7);
      dither1 <= dither;
      shaped <= shaped_ahead;
      offset_word <= offset_next;
      error <= error + EW'(w) * EW'(MODULUS) - EW'({1'b0, fine});
      debt <= debt_next;
      count <= count_next;
      debt_word <= debt_next;
    end

  // QUANTIZER
  // u = T - 2 q1 + q2 lies between the levels of floor(u) and floor(u) + 1,
  // because every level is within 63/128 eighth of its tap, and the nearer
  // of the two is taken (the lower on a tie). The levels are rotated by the
  // centre, so P mod 8 names the tap of D.
  // q1 closes a loop through this stage in one cycle. The choice and the new
  // q are formed for all eight taps from the low bits of u alone, and the
  // tap picks one of them, so the carry into the tap bits runs beside them.
  logic [UW-1:0] u;
  logic [6:0] floor_u, position_next, step_lower;
  logic [6:0] part;
  logic [2:0] t;
  logic upper;
  logic upper_by_tap [8];
  logic signed [QW-1:0] q;
  logic signed [QW-1:0] q_by_tap [8];

  assign u = phase_ahead - (UW'(q1) <<< 1);
  assign floor_u = u[UW-1:7];
  assign part = u[6:0];
  assign t = floor_u[2:0];

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      upper_by_tap[j] = $signed({2'b00, part, 1'b0}) > 10'sd128 + 10'(pair[j]);
      q_by_tap[j] = upper_by_tap[j] ? QW'(9'sd128 + 9'(tau[(j + 1) % 8]) - 9'(part))
                                    : QW'(9'(tau[j]) - 9'(part));
    end
    upper = upper_by_tap[t];
    q = q_by_tap[t];
    position_next = upper ? floor_u + 7'd1 : floor_u;
    step_lower = floor_u - position;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) begin
        tau[i] <= '0;
        pair[i] <= '0;
      end
    end else begin
      for (int i = 0; i < 8; i++) begin
        tau[i] <= level[(i + D_CENTRE) % 8];
        pair[i] <= 9'(level[(i + D_CENTRE) % 8]) + 9'(level[(i + 1 + D_CENTRE) % 8]);
      end
    end

  // The realized error is summed here except for the term of the new q1, so
  // the word stage only adds that term to it.
  // Products by the modulus are written as shifts, which keeps the sum to a
  // few operands.
  logic signed [RW-1:0] spread, realized_rest_next;

  assign spread = RW'(q2) - (RW'(q1) <<< 1) + RW'(offset_word);
  assign realized_rest_next = (spread <<< N) - spread * RW'(A) + (RW'(error) <<< 3);

  // A step after an empty one starts from P = 0 and zero errors; the other
  // registers are read only behind a valid step.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_valid <= 1'b0;
      position <= '0;
      position_step <= '0;
      q1 <= '0;
      q2 <= '0;
      realized_rest <= '0;
      debt_residue <= '0;
    end else if (!phase_valid) begin
      word_valid <= 1'b0;
      position <= '0;
      {q1, q2} <= '0;
    end else begin
      word_valid <= 1'b1;
      position <= position_next;
      position_step <= upper ? step_lower + 7'd1 : step_lower;
      q1 <= q;
      q2 <= q1;
      realized_rest <= realized_rest_next;
      debt_residue <= debt_word;
    end

  // RUNNING WORD
  // D = D_CENTRE + P - 8C, with C the sum of the divider's own y, so D stays
  // paired with the y that the divider loads. A zero word holds D, because a
  // jump to the centre would move the retimed edge by up to 2.5 periods.
  logic signed [TW-1:0] track_next;
  logic signed [RW-1:0] realized;
  logic [5:0] d_next;

  always_comb begin
    track_next = track + TW'(position_step) - (TW'(y) <<< 3);
    realized = (RW'(q1) <<< N) - RW'(q1) * RW'(A) + realized_rest;
    if (track_next < 0) d_next = '0;
    else if (track_next > TW'(D_MAX)) d_next = 6'(D_MAX);
    else d_next = 6'(track_next);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track <= TW'(D_CENTRE);
      d <= 6'(D_CENTRE);
      d_offset <= '0;
      tap <= 3'(D_CENTRE);
      residue <= '0;
      usable <= 1'b0;
      saturated <= 1'b0;
    end else if (!word_valid) begin
      track <= TW'(D_CENTRE);
      residue <= RW'(d_offset) * RW'(MODULUS) * RW'(128);
      usable <= 1'b0;
      saturated <= 1'b0;
    end else begin
      track <= track_next;
      d <= d_next;
      d_offset <= 7'(d_next) - 7'(D_CENTRE);
      tap <= 3'(track_next);
      residue <= realized;
      saturated <= track_next < 0 || track_next > TW'(D_MAX);
      usable <= track_next >= 0 && track_next <= TW'(D_MAX) && debt_residue == '0;
    end

endmodule
