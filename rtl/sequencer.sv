// Start-up and calibration sequencer on ref_clk: band search, pump trim, table learning and lock wait.
`timescale 1ns/1ps

module sequencer #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int COUNT_WIDTH = 10,
  parameter int BIAS_CYCLES = 256,         // 5.1 us
  parameter int SETTLE_CYCLES = 32,
  parameter int BAND_CYCLES = 64,
  parameter int TRIM_CYCLES = 128,
  parameter int LOCK_TIMEOUT = 1024,
  parameter int RETURNS = 3,
  parameter int TRIM_START = 24,
  parameter int TRIM_TARGET = 10294,       // 2 pi fc W / f_ref at 2.5 MHz, in 1/256 count
  parameter int LEARN_COARSE_CYCLES = 6144,     // 123 us
  parameter int LEARN_FINE_CYCLES = 20480,      // 410 us
  parameter int LEARN_TRIM_SHIFT = 2,           // pump at a quarter of its code while learning
  parameter int BAND_RATIO = 63046,        // frequency of band b + 1 over band b, 1/65536
  parameter int BAND_MIDPOINT = 64279      // square root of BAND_RATIO, 1/65536
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,

  input  logic                   enable,
  input  logic                   calibrate,           // one cycle
  input  logic                   auto_recal,
  input  logic                   manual,
  input  logic [3:0]             band_manual,
  input  logic [5:0]             trim_manual,
  input  logic [4:0]             nint,
  input  logic [N-1:0]           k_word,

  input  logic [COUNT_WIDTH-1:0] fb_count,
  input  logic                   stalled,
  input  logic                   locked,
  input  logic                   lost,

  output logic [3:0]             band,
  output logic [5:0]             trim,                // to the pump, zero while it is off
  output logic [5:0]             trim_code,           // code chosen or forced, read as TRIM
  output logic                   hold,
  output logic                   force_up,
  output logic                   force_down,
  output logic                   run,                 // modulator, retimer and offset table
  output logic                   calibration,         // calibration word in place of the user's
  output logic                   learn,               // offset table updates
  output logic                   coarse,              // coarse table step
  output logic                   arm,                 // lock detector
  output logic                   lock,
  output logic                   cal_done,
  output logic                   cal_fail
);

  localparam longint MODULUS = (longint'(1) << N) - longint'(A);
  localparam int NW = N + 5;                          // N_int M and N_int M + K
  localparam int BW = N + 18;                         // band error
  localparam int WW = N + 32;                         // trim arithmetic
  localparam int CW = NW + COUNT_WIDTH;               // ring cycles in a band count, 1/M
  localparam int PW = CW + 16;                        // band prediction
  localparam int DROPPED = 14;                        // low bits left out of the midpoint test
  localparam int MW = CW - DROPPED + 16;
  localparam int KW = N + 3;                          // 5 K
  localparam int TW = 16;
  localparam int HW = WW / 2;                         // lower half of a trim subtraction

  typedef enum logic [4:0] {
    OFF, BIAS, IDLE, HOLD_SETTLE, PREDICT, PREDICT_COMPARE, PREDICT_STEP, BAND_SETTLE, BAND_COUNT,
    BAND_PRODUCT, BAND_ERROR, BAND_DECIDE, TRIM_SETTLE, TRIM_COUNT, TRIM_PRODUCT, TRIM_SCALE, TRIM_DIVIDE,
    LEARN_COARSE, LEARN_FINE, LOCK_WAIT, LOCKED, TRACK, FAIL
  } state_t;

  state_t                 state;
  logic [TW-1:0]          timer;
  logic                   start_pending;
  logic [1:0]             returns;
  logic [COUNT_WIDTH-1:0] count_start, count_down;
  logic                   stall_seen;
  logic                   learned;                    // table learnt since reset
  logic                   relocking;                  // walk from a predicted band, one trim

  logic [3:0]             probe, band_chosen;
  logic [1:0]             bit_index;
  logic                   last_probe;
  logic [15:0]            probed;
  logic [3:0]             best_band;
  logic [BW-1:0]          best_distance;
  logic [CW-1:0]          best_cycles;
  logic                   band_known;                 // band_cycles measured for band_chosen
  logic [CW-1:0]          band_cycles;                // band_chosen at V_mid
  logic [CW-1:0]          estimate, goal;
  logic [MW-1:0]          goal_midpoint, estimate_midpoint;
  logic                   faster, slower;             // prediction steps, registered
  logic                   walk_started, walk_slower;
  logic [COUNT_WIDTH-1:0] probe_count;
  logic [CW-1:0]          probe_cycles;               // probe_count N_int M
  logic signed [BW-1:0]   band_error;

  logic [5:0]             code;
  logic                   pump_enable;
  logic                   upward, second, failing, overflow;
  logic signed [COUNT_WIDTH:0] measured;              // up count less down count
  logic [WW-1:0]          target_product, measured_product;
  logic [WW-1:0]          remainder, step_divisor;
  logic [WW-1:0]          addend;                     // target_product times a power of two
  logic [5:0]             half_left;                  // bits of half still to add
  logic [HW:0]            low_difference;             // with its borrow
  logic                   carry;                      // from the lower half of a scaling step
  logic                   upper;                      // second half of a scaling or division step
  logic [5:0]             quotient;
  logic [2:0]             scale_bit, divide_bit;

  // MEASUREMENT ARITHMETIC
  logic [NW-1:0]          nm, total;
  logic [NW-1:0]          word_nm, word_total;        // registered copies
  logic [COUNT_WIDTH-1:0] counted;
  logic [BW-1:0]          band_distance;
  logic                   too_fast, keep_probe, at_end;
  logic [3:0]             decided, nearest_band;
  logic [CW-1:0]          nearest_cycles;
  logic                   step_faster, step_slower;
  logic [KW-1:0]          k_times_5;
  logic                   user_learns;
  logic [5:0]             learn_trim;
  logic [5:0]             half;
  logic [WW-HW:0]         high_difference;
  logic                   fits;
  logic [5:0]             quotient_next;

  assign nm = NW'(nint) * NW'(MODULUS);
  assign total = nm + NW'(k_word);
  assign counted = fb_count - count_start;

  // The count is compared with 64 (N_int + K/M)/N_int in units of 1/(N_int M),
  // over BAND_COUNT to BAND_DECIDE.
  assign band_distance = band_error < 0 ? -band_error : band_error;

  // A band that stalls the divider counts as too fast and is never kept,
  // because the divider gives no edge only above its top frequency.
  assign too_fast = stall_seen || band_error > 0;
  assign decided = too_fast ? probe : probe & ~(4'd1 << bit_index);

  assign keep_probe = !stall_seen && band_distance < best_distance;
  assign nearest_band = keep_probe ? probe : best_band;
  assign nearest_cycles = keep_probe ? probe_cycles : best_cycles;
  assign at_end = too_fast ? probe == 4'd15 : probe == 4'd0;

  // The bands are taken as a geometric series. The prediction steps from
  // the band in use until the new target lies within half a band of the
  // estimate, and scales the target in place of the estimate on a step to
  // a faster band, which needs no divider. The midpoint test leaves out the
  // low bits of goal and estimate, about 3e-5 of their size, so that its
  // products fit one cycle. That is far below the half band that it decides.
  assign step_faster = goal_midpoint > MW'(estimate[CW-1:DROPPED]) << 16 && probe != 4'd0;
  assign step_slower = estimate_midpoint > MW'(goal[CW-1:DROPPED]) << 16 && probe != 4'd15;

  // The user's word learns only while its tap tone lies above about 4 fc.
  assign k_times_5 = KW'(k_word) * KW'(5);
  assign user_learns = k_times_5 >= KW'(MODULUS) && k_times_5 <= KW'(4 * MODULUS);

  // The pump runs at a quarter of the trimmed code while the table learns,
  // which cuts the loop's response to the realized errors of earlier edges
  // by four. At the full code that response is some 12/1024 period rms and
  // decides most of the signs that the table learns from.
  assign learn_trim = (code >> LEARN_TRIM_SHIFT) == '0 ? 6'd1 : code >> LEARN_TRIM_SHIFT;

  // The pump is forced at half the code, so the count difference is scaled
  // by twice the half code, which differs from the code when it is odd.
  assign half = 6'((7'(code) + 7'd1) >> 1);

  // Each division step subtracts the lower half in one cycle and the upper
  // half with its borrow in the next, because a whole subtraction at this
  // width and the choice of the quotient bit do not fit one ref_clk cycle.
  assign high_difference = {1'b0, remainder[WW-1:HW]} - {1'b0, step_divisor[WW-1:HW]}
                         - (WW-HW+1)'(low_difference[HW]);
  assign fits = !high_difference[WW-HW];
  assign quotient_next = fits ? quotient | 6'(7'd1 << divide_bit) : quotient;

  // WORD PRODUCTS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      word_nm <= '0;
      word_total <= '0;
    end else begin
      word_nm <= nm;
      word_total <= total;
    end

  // OUTPUTS
  always_comb begin
    band = manual ? band_manual : band_chosen;
    trim_code = manual ? trim_manual : code;
    hold = 1'b1;
    force_up = 1'b0;
    force_down = 1'b0;
    pump_enable = 1'b0;
    run = 1'b0;
    calibration = 1'b0;
    learn = 1'b0;
    coarse = 1'b0;
    case (state)
      BAND_SETTLE, BAND_COUNT, BAND_PRODUCT, BAND_ERROR, BAND_DECIDE: band = probe;
      TRIM_SETTLE, TRIM_COUNT: begin
        trim_code = half;
        force_up = upward;
        force_down = !upward;
        pump_enable = 1'b1;
      end
      LEARN_COARSE, LEARN_FINE: begin
        if (!manual) trim_code = learn_trim;
        hold = 1'b0;
        pump_enable = 1'b1;
        run = 1'b1;
        calibration = 1'b1;
        learn = 1'b1;
        coarse = state == LEARN_COARSE;
      end
      LOCK_WAIT, LOCKED, TRACK: begin
        hold = 1'b0;
        pump_enable = 1'b1;
        run = 1'b1;
        learn = state == LOCKED && user_learns;
      end
      default: ;
    endcase

    // The top cell has no pump enable, and its pump is off only at code 0.
    // A pump left on while the C1 node is held still drives V_ctrl through
    // R1 and pulls the ring onto the target, so every band count would read
    // the target instead of its band.
    trim = pump_enable ? trim_code : '0;
  end

  // The detector is armed at the user's word only, so that a lock at the
  // calibration word never counts.
  assign arm = state == LOCK_WAIT || state == LOCKED || state == TRACK;
  assign lock = state == LOCKED && locked;

  // STATE
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      start_pending <= 1'b0;
      returns <= '0;
      count_start <= '0;
      count_down <= '0;
      stall_seen <= 1'b0;
      learned <= 1'b0;
      relocking <= 1'b0;
      probe <= 4'd8;
      band_chosen <= 4'd8;
      bit_index <= 2'd3;
      last_probe <= 1'b0;
      probed <= '0;
      best_band <= 4'd8;
      best_distance <= '1;
      best_cycles <= '0;
      band_known <= 1'b0;
      band_cycles <= '0;
      estimate <= '0;
      goal <= '0;
      goal_midpoint <= '0;
      estimate_midpoint <= '0;
      faster <= 1'b0;
      slower <= 1'b0;
      probe_count <= '0;
      probe_cycles <= '0;
      band_error <= '0;
      walk_started <= 1'b0;
      walk_slower <= 1'b0;
      code <= 6'(TRIM_START);
      upward <= 1'b0;
      second <= 1'b0;
      failing <= 1'b0;
      overflow <= 1'b0;
      measured <= '0;
      target_product <= '0;
      measured_product <= '0;
      remainder <= '0;
      step_divisor <= '0;
      low_difference <= '0;
      carry <= 1'b0;
      upper <= 1'b0;
      quotient <= '0;
      scale_bit <= '0;
      divide_bit <= '0;
      addend <= '0;
      half_left <= '0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      timer <= timer + TW'(1);
      if (calibrate) start_pending <= 1'b1;
      if (stalled) stall_seen <= 1'b1;

      if (!enable) begin
        state <= OFF;
        start_pending <= 1'b0;
      end else if ((calibrate || start_pending) && state != OFF && state != BIAS) begin
        // START
        start_pending <= 1'b0;
        returns <= '0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
        restart((state == LOCKED || state == TRACK) && band_known);
      end else begin
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= '0;
          end

          BIAS:
            if (timer == TW'(BIAS_CYCLES - 1)) state <= IDLE;

          HOLD_SETTLE:
            if (timer == TW'(SETTLE_CYCLES - 1)) release_loop();

          // BAND PREDICTION
          PREDICT: begin
            goal_midpoint <= MW'(goal[CW-1:DROPPED]) * MW'(BAND_MIDPOINT);
            estimate_midpoint <= MW'(estimate[CW-1:DROPPED]) * MW'(BAND_MIDPOINT);
            state <= PREDICT_COMPARE;
          end

          PREDICT_COMPARE: begin
            faster <= step_faster;
            slower <= step_slower;
            state <= PREDICT_STEP;
          end

          PREDICT_STEP:
            if (faster) begin
              goal <= CW'(PW'(goal) * PW'(BAND_RATIO) >> 16);
              probe <= probe - 4'd1;
              state <= PREDICT;
            end else if (slower) begin
              estimate <= CW'(PW'(estimate) * PW'(BAND_RATIO) >> 16);
              probe <= probe + 4'd1;
              state <= PREDICT;
            end else begin
              state <= BAND_SETTLE;
              timer <= '0;
            end

          // BAND SEARCH
          BAND_SETTLE:
            if (timer == TW'(SETTLE_CYCLES - 1)) begin
              state <= BAND_COUNT;
              timer <= '0;
              count_start <= fb_count;
              stall_seen <= 1'b0;
            end

          BAND_COUNT:
            if (timer == TW'(BAND_CYCLES - 1)) begin
              probe_count <= counted;
              state <= BAND_PRODUCT;
            end

          BAND_PRODUCT: begin
            probe_cycles <= CW'(probe_count) * CW'(word_nm);
            state <= BAND_ERROR;
          end

          BAND_ERROR: begin
            band_error <= BW'(probe_cycles) - (BW'(word_total) <<< 6);
            state <= BAND_DECIDE;
          end

          BAND_DECIDE: begin
            probed[probe] <= 1'b1;
            if (keep_probe) begin
              best_band <= probe;
              best_distance <= band_distance;
              best_cycles <= probe_cycles;
            end
            state <= BAND_SETTLE;
            timer <= '0;
            if (relocking) begin
              // The walk ends where the count changes side, on the nearer
              // of the last two bands, or at the end of the bank.
              if ((walk_started && too_fast != walk_slower) || at_end) begin
                choose_band();
              end else begin
                probe <= too_fast ? probe + 4'd1 : probe - 4'd1;
                walk_started <= 1'b1;
                walk_slower <= too_fast;
              end
            end else if (last_probe) begin
              choose_band();
            end else if (bit_index != '0) begin
              probe <= decided | (4'd1 << (bit_index - 2'd1));
              bit_index <= bit_index - 2'd1;
            end else if (!probed[decided] && decided != probe) begin
              // The search ends on a band it has not counted yet.
              probe <= decided;
              last_probe <= 1'b1;
            end else begin
              choose_band();
            end
          end

          // TRIM
          TRIM_SETTLE:
            if (timer == TW'(SETTLE_CYCLES - 1)) begin
              state <= TRIM_COUNT;
              timer <= '0;
              count_start <= fb_count;
            end

          TRIM_COUNT:
            if (timer == TW'(TRIM_CYCLES - 1)) begin
              timer <= '0;
              if (!upward) begin
                count_down <= counted;
                upward <= 1'b1;
                state <= TRIM_SETTLE;
              end else begin
                measured <= (COUNT_WIDTH+1)'(counted) - (COUNT_WIDTH+1)'(count_down);
                state <= TRIM_PRODUCT;
              end
            end

          // new code = round(2 half target / measured), target = TRIM_TARGET (N_int M + K) / (256 N_int M)
          // The products are registered, and 4 half target_product is added
          // one bit of half and one half word at a time, because the adders
          // at this width ripple and do not fit one ref_clk cycle whole.
          TRIM_PRODUCT: begin
            target_product <= WW'(TRIM_TARGET) * WW'(word_total);
            addend <= (WW'(TRIM_TARGET) * WW'(word_total)) << 2;
            measured_product <= (WW'(measured) * WW'(word_nm)) << 8;
            remainder <= (WW'(measured) * WW'(word_nm)) << 8;
            half_left <= half;
            scale_bit <= '0;
            upper <= 1'b0;
            state <= TRIM_SCALE;
          end

          TRIM_SCALE:
            if (!upper) begin
              {carry, remainder[HW-1:0]} <= {1'b0, remainder[HW-1:0]}
                                          + {1'b0, half_left[0] ? addend[HW-1:0] : HW'(0)};
              upper <= 1'b1;
            end else begin
              remainder[WW-1:HW] <= remainder[WW-1:HW] + (half_left[0] ? addend[WW-1:HW] : (WW-HW)'(0))
                                  + (WW-HW)'(carry);
              addend <= addend << 1;
              half_left <= half_left >> 1;
              scale_bit <= scale_bit + 3'd1;
              upper <= 1'b0;
              if (scale_bit == 3'd5) begin
                step_divisor <= measured_product << 7;
                quotient <= '0;
                divide_bit <= 3'd6;
                failing <= second && (measured <= 0 || (measured_product << 2) < target_product
                                      || measured_product > (target_product << 2));
                overflow <= measured <= 0;
                state <= TRIM_DIVIDE;
              end
            end

          // A count difference of zero or less reads as an infinite ratio,
          // and so does a quotient bit 6, which would make the code 64 or more.
          TRIM_DIVIDE:
            if (overflow) finish_trim(6'd63);
            else if (!upper) begin
              low_difference <= {1'b0, remainder[HW-1:0]} - {1'b0, step_divisor[HW-1:0]};
              upper <= 1'b1;
            end else begin
              upper <= 1'b0;
              if (divide_bit == 3'd6 && fits) finish_trim(6'd63);
              else if (divide_bit == '0) finish_trim(quotient_next == '0 ? 6'd1 : quotient_next);
              else begin
                if (fits) remainder <= {high_difference[WW-HW-1:0], low_difference[HW-1:0]};
                quotient <= quotient_next;
                divide_bit <= divide_bit - 3'd1;
                step_divisor <= step_divisor >> 1;
              end
            end

          // TABLE LEARNING
          LEARN_COARSE:
            if (timer == TW'(LEARN_COARSE_CYCLES - 1)) begin
              state <= LEARN_FINE;
              timer <= '0;
            end

          LEARN_FINE:
            if (timer == TW'(LEARN_FINE_CYCLES - 1)) begin
              learned <= 1'b1;
              state <= LOCK_WAIT;
              timer <= '0;
            end

          // LOCK
          LOCK_WAIT:
            if (locked) begin
              state <= LOCKED;
              cal_done <= 1'b1;
            end else if (timer == TW'(LOCK_TIMEOUT - 1)) begin
              if (returns == 2'(RETURNS)) begin
                state <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                returns <= returns + 2'd1;
                restart(1'b0);
              end
            end

          LOCKED:
            if (lost) begin
              if (auto_recal) begin
                returns <= '0;
                restart(1'b0);
              end else begin
                state <= TRACK;
              end
            end

          TRACK:
            if (locked) state <= LOCKED;

          default: ;                           // IDLE and FAIL hold quietly
        endcase
      end
    end
  end

  // A manual start skips the band search, the trim and the table learning.
  // A start while a band and code are in use walks from the band predicted
  // for the new word and trims once from that code. Every other start
  // searches from the middle band and trims twice from TRIM_START.
  //
  // Relock budget at the default counts, from the CTRL write: three cycles
  // for each band the prediction steps (10 from N = 10.5 to 15.7), two or
  // three band counts of 32 + 64 + 3 cycles, a trim of 2 x (32 + 128) + 27
  // cycles, then the loop's settling and the 128-cycle lock count. About 580
  // cycles come before the lock wait, which leaves about 420 of the 1000 in
  // 20 us.
  task automatic restart(input logic relock);
    timer <= '0;
    relocking <= 1'b0;
    walk_started <= 1'b0;
    probed <= '0;
    best_band <= 4'd8;
    best_distance <= '1;
    best_cycles <= '0;
    upward <= 1'b0;
    if (manual) begin
      state <= HOLD_SETTLE;
    end else if (relock) begin
      state <= PREDICT;
      relocking <= 1'b1;
      probe <= band_chosen;
      estimate <= band_cycles;
      goal <= CW'(total) << 6;
      second <= 1'b1;
    end else begin
      state <= BAND_SETTLE;
      probe <= 4'd8;
      bit_index <= 2'd3;
      last_probe <= 1'b0;
      code <= 6'(TRIM_START);
      second <= 1'b0;
    end
  endtask

  task automatic choose_band();
    state <= TRIM_SETTLE;
    band_chosen <= nearest_band;
    band_cycles <= nearest_cycles;
    band_known <= 1'b1;
  endtask

  // Only the first automatic start after reset learns the offset table, at
  // the calibration word, and every later start keeps it. A manual start
  // learns nothing, because the learning would run the pump at another code
  // than TRIM, and it leaves the learning to the next automatic start.
  task automatic release_loop();
    timer <= '0;
    if (learned || manual) state <= LOCK_WAIT;
    else state <= LEARN_COARSE;
  endtask

  task automatic finish_trim(input logic [5:0] new_code);
    code <= new_code;
    upward <= 1'b0;
    if (!second) begin
      second <= 1'b1;
      timer <= '0;
      state <= TRIM_SETTLE;
    end else if (failing) begin
      state <= FAIL;
      cal_fail <= 1'b1;
    end else begin
      release_loop();
    end
  endtask

endmodule
