// Divider and retimer words from the HK-MASH, the tap-level requantizer and its table, clocked by the divider output.
`timescale 1ns/1ps

module fraction_path #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int K_CAL = 474270                       // calibration word, K/M = 0.4523
) (
  input  logic              fb_clk,
  input  logic              rst_n,
  input  logic [4:0]        nint,
  input  logic [N-1:0]      k_word,
  input  logic              run,
  input  logic              calibration,
  input  logic              learn,
  input  logic              coarse,
  input  logic              late,
  input  logic [7:0][9:0]   table_preset,
  output logic [4:0]        n,                       // 7..20
  output logic [5:0]        d                        // eighths
);

  localparam int SHIFT = 7;                          // 128 fine-grid steps a period
  localparam int MAIN_DELAY = 2;                     // y waits for the requantizer's two extra stages
  localparam int FINE_DELAY = 3;                     // split waits for the fine modulator
  localparam int NINT_DELAY = 3 + MAIN_DELAY + 1;

  // WORD
  // The table learns at K_CAL, whose tap tone (22.6 MHz) lies far above the
  // loop bandwidth and whose fine phase moves by 0.618 eighth a cycle, so
  // every tap meets every realized error. A word with 8K/M near an integer,
  // such as 393215 (8K = 3M + 1), leaves each tap's realized error fixed by
  // the table itself, and the gate stops opening once the table moves.
  // The split 128 K = coarse M + fine is registered with the word, as both
  // change only at a commit. With 128 K = c 2^N + low, the remainder
  // low + A c passes M at most once, and it does so exactly when
  // low + A (c + 1) reaches 2^N, which is then the remainder less M. Both
  // sums are formed side by side to keep a single adder in the path.
  logic [N-1:0] word, word_held;
  logic [6:0]   coarse_held;
  logic [N-1:0] fine_held;
  logic [6:0]   high;
  logic [N-1:0] remainder;
  logic [N:0]   remainder_over;

  assign word = !run ? '0 : calibration ? N'(K_CAL) : k_word;
  assign high = word[N-1:N-SHIFT];
  assign remainder = {word[N-SHIFT-1:0], 7'b0} + N'(high) * N'(A);
  assign remainder_over = (N+1)'({word[N-SHIFT-1:0], 7'b0}) + (N+1)'(8'(high) + 8'd1) * (N+1)'(A);

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      word_held <= '0;
      coarse_held <= '0;
      fine_held <= '0;
    end else begin
      word_held <= word;
      coarse_held <= remainder_over[N] ? high + 7'd1 : high;
      fine_held <= remainder_over[N] ? remainder_over[N-1:0] : remainder;
    end

  // MAIN MODULATOR
  logic signed [3:0] y_made, y;
  logic              y_made_valid;
  // verilator lint_off UNUSEDSIGNAL
  logic              y_valid;                        // read by the loop model
  // verilator lint_on UNUSEDSIGNAL
  logic signed [3:0] y_delay [MAIN_DELAY];
  logic              y_delay_valid [MAIN_DELAY];
  logic [4:0]        nint_delay [NINT_DELAY];
  logic              run_delay [NINT_DELAY];

  hkmash_core #(.N(N), .A(A)) modulator (
    .clk(fb_clk),
    .rst_n(rst_n),
    .valid(word_held != '0),
    .x(word_held),
    .y(y_made),
    .y_valid(y_made_valid)
  );

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < MAIN_DELAY; i++) begin
        y_delay[i] <= '0;
        y_delay_valid[i] <= 1'b0;
      end
      for (int i = 0; i < NINT_DELAY; i++) begin
        nint_delay[i] <= '0;
        run_delay[i] <= 1'b0;
      end
    end else begin
      y_delay[0] <= y_made;
      y_delay_valid[0] <= y_made_valid;
      for (int i = 1; i < MAIN_DELAY; i++) begin
        y_delay[i] <= y_delay[i-1];
        y_delay_valid[i] <= y_delay_valid[i-1];
      end
      nint_delay[0] <= nint;
      run_delay[0] <= run;
      for (int i = 1; i < NINT_DELAY; i++) begin
        nint_delay[i] <= nint_delay[i-1];
        run_delay[i] <= run_delay[i-1];
      end
    end

  assign y = y_delay[MAIN_DELAY-1];
  assign y_valid = y_delay_valid[MAIN_DELAY-1];

  // DIVIDER WORD
  // The divider loads n at the edge after the one that produced it, so y is
  // two cycles ahead of the cycle that it sets. N_int travels with its word
  // and takes over when that word's first y arrives, so a commit changes
  // both in the same divider cycle. A zero word clears the modulator, whose
  // y is then 0, but N_int still travels with it while running. Otherwise a
  // fraction that follows K = 0 would count its own N_int alone for the
  // whole refill.
  assign n = (run_delay[NINT_DELAY-1] ? nint_delay[NINT_DELAY-1] : nint) + 5'(y);

  // FINE MODULATOR
  // Its input is frac(128 K / M), so the fine phase runs on a grid of 1/16
  // eighth with a shaped error of a few grid steps.
  logic signed [3:0] w;
  logic              w_valid;
  logic [6:0]        coarse_delay [FINE_DELAY];
  logic [N-1:0]      fine_delay [FINE_DELAY];

  hkmash_core #(.N(N), .A(A)) fine_modulator (
    .clk(fb_clk),
    .rst_n(rst_n),
    .valid(word_held != '0),
    .x(fine_held),
    .y(w),
    .y_valid(w_valid)
  );

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n)
      for (int i = 0; i < FINE_DELAY; i++) begin
        coarse_delay[i] <= '0;
        fine_delay[i] <= '0;
      end
    else begin
      coarse_delay[0] <= coarse_held;
      fine_delay[0] <= fine_held;
      for (int i = 1; i < FINE_DELAY; i++) begin
        coarse_delay[i] <= coarse_delay[i-1];
        fine_delay[i] <= fine_delay[i-1];
      end
    end

  // REQUANTIZER AND TABLE
  logic signed [7:0]   level [8];
  logic [2:0]          tap;
  logic signed [N+13:0] residue;
  logic                usable;
  // verilator lint_off UNUSEDSIGNAL
  logic                saturated;                 // read by the testbenches
  // verilator lint_on UNUSEDSIGNAL

  requantizer #(.N(N), .A(A)) requantize (
    .clk(fb_clk),
    .rst_n(rst_n),
    .coarse(coarse_delay[FINE_DELAY-1]),
    .fine(fine_delay[FINE_DELAY-1]),
    .w(w),
    .w_valid(w_valid),
    .y(y),
    .level(level),
    .d(d),
    .tap(tap),
    .residue(residue),
    .usable(usable),
    .saturated(saturated)
  );

  phase_cal #(.N(N), .A(A)) offsets (
    .fb_clk(fb_clk),
    .rst_n(rst_n),
    .learn(learn),
    .coarse(coarse),
    .late(late),
    .tap(tap),
    .residue(residue),
    .usable(usable),
    .preset(table_preset),
    .level(level)
  );

endmodule
