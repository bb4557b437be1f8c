// Per-tap position table on fb_clk, learnt from the early/late sign of the retimed edge.
`timescale 1ns/1ps

module phase_cal #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int LIMIT = 63,                          // largest entry, 1/1024 period
  parameter int FRACTION = 10,                       // entry bits below 1/1024 period
  parameter int STEP_FINE = 1,                       // 2^-FRACTION of 1/1024 period
  parameter int STEP_COARSE = 8
) (
  input  logic                 fb_clk,
  input  logic                 rst_n,
  input  logic                 learn,
  input  logic                 coarse,
  input  logic                 late,                 // asynchronous
  input  logic [2:0]           tap,                  // of the word put out at this edge
  input  logic signed [N+13:0] residue,              // of that word, 1/(1024 M) period
  input  logic                 usable,
  input  logic [7:0][9:0]      preset,               // 1/1024 period, loaded at reset
  output logic signed [7:0]    level [8]             // entries rounded to 1/1024 period
);

  localparam longint MODULUS = (longint'(1) << N) - longint'(A);
  localparam int EW = 10 + FRACTION;
  localparam int RW = N + 14;

  logic signed [EW-1:0] entry [8];                   // positive: the tap is late
  logic signed [EW-1:0] entry_next [2][8];           // for an early and a late sample
  logic                 fits [2];
  logic signed [8:0]    common, common_next;         // mean sign, 1/128
  logic [2:0]           tap_word, tap_sample;
  logic                 gate_word, gate_sample, late_sample;
  logic                 near_zero;
  logic signed [5:0]    change_next [2];           // sign less its mean, 1/8
  logic signed [EW-1:0] step [2][2], step7 [2][2];   // [size][sign], change and seven times it, in steps
  logic signed [EW+1:0] tap_above [2][2], tap_below [2][2], rest_above [2][2], rest_below [2][2];
  logic signed [EW-1:0] entry_by_size [2][2][8];
  logic                 fits_by_size [2][2];

  // GATE
  // Only an edge whose realized error is within 1/256 period of zero
  // updates the table; elsewhere that error, not the tap, decides the sign.
  assign near_zero = residue < RW'(4 * MODULUS) && residue > -RW'(4 * MODULUS);

  // PIPELINE
  // Word j leaves the requantizer at edge j - 1 and moves edge j. At edge
  // j + 1 late holds the sample of retimed edge j; it is taken there and
  // used one edge later, which gives the sampler's flop a whole cycle to
  // settle.
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      tap_word <= '0;
      gate_word <= 1'b0;
      tap_sample <= '0;
      gate_sample <= 1'b0;
      late_sample <= 1'b0;
    end else begin
      tap_word <= tap;
      gate_word <= usable && near_zero;
      tap_sample <= tap_word;
      gate_sample <= gate_word;
      late_sample <= late;
    end

  // UPDATE
  // The sampled tap's entry moves with the sign less its running mean over
  // all taps, and every entry gives back an eighth of that move, so the
  // table mean stays where the preset put it. A common bias from the pump
  // or the sampler then walks no entry. An update that would take any
  // entry past its limit is dropped whole, which keeps the mean.
  // The change for either sign is formed an edge ahead from the mean that
  // the update will see, and the table is moved both ways side by side. The
  // sample then only picks the outcome, which keeps it out of the adders.
  assign common_next = learn && gate_sample ? common + (late_sample ? 9'sd8 : -9'sd8) - (common >>> 4)
                                            : common;
  assign change_next[0] = -6'sd8 - 6'(common_next >>> 4);
  assign change_next[1] = 6'sd8 - 6'(common_next >>> 4);

  // The limit is checked on the sign of the entry plus a bound registered
  // with the step, beside the update rather than on its result, which keeps
  // the compare out of the adder's path.
  function automatic logic signed [EW-1:0] times(input logic signed [5:0] change, input logic [6:0] factor);
    return EW'(change) * EW'(factor);
  endfunction

  function automatic logic signed [EW+1:0] above(input logic signed [EW-1:0] move);
    return (EW+2)'(move) - (EW+2)'(LIMIT << FRACTION) - (EW+2)'(1);
  endfunction

  function automatic logic signed [EW+1:0] below(input logic signed [EW-1:0] move);
    return (EW+2)'(move) + (EW+2)'(LIMIT << FRACTION);
  endfunction

  function automatic logic in_range(input logic signed [EW-1:0] value, input logic signed [EW+1:0] high,
                                    input logic signed [EW+1:0] low);
    logic signed [EW+1:0] over, under;
    over = (EW+2)'(value) + high;
    under = (EW+2)'(value) + low;
    return over < 0 && under >= 0;
  endfunction

  function automatic logic [6:0] size(input int c, input int multiple);
    return 7'(multiple * (c == 1 ? STEP_COARSE : STEP_FINE));
  endfunction

  // These registers are cleared at reset, not loaded, because the kit's
  // flop with a set is 0.3 ns slower. No update can read them before
  // gate_sample first rises, two edges after reset, and they load on every edge.
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n)
      for (int c = 0; c < 2; c++)
        for (int s = 0; s < 2; s++) begin
          step[c][s] <= '0;
          step7[c][s] <= '0;
          tap_above[c][s] <= '0;
          tap_below[c][s] <= '0;
          rest_above[c][s] <= '0;
          rest_below[c][s] <= '0;
        end
    else
      for (int c = 0; c < 2; c++)
        for (int s = 0; s < 2; s++) begin
          step[c][s] <= times(change_next[s], size(c, 1));
          step7[c][s] <= times(change_next[s], size(c, 7));
          tap_above[c][s] <= above(times(change_next[s], size(c, 7)));
          tap_below[c][s] <= below(times(change_next[s], size(c, 7)));
          rest_above[c][s] <= above(-times(change_next[s], size(c, 1)));
          rest_below[c][s] <= below(-times(change_next[s], size(c, 1)));
        end

  // The outcome is formed for both step sizes as well, so that coarse only
  // picks one, like the sample.
  always_comb begin
    for (int c = 0; c < 2; c++)
      for (int s = 0; s < 2; s++) begin
        fits_by_size[c][s] = 1'b1;
        for (int i = 0; i < 8; i++) begin
          entry_by_size[c][s][i] = 3'(i) == tap_sample ? entry[i] + step7[c][s] : entry[i] - step[c][s];
          if (3'(i) == tap_sample ? !in_range(entry[i], tap_above[c][s], tap_below[c][s])
                                  : !in_range(entry[i], rest_above[c][s], rest_below[c][s]))
            fits_by_size[c][s] = 1'b0;
        end
      end
    for (int s = 0; s < 2; s++) begin
      fits[s] = fits_by_size[coarse][s];
      for (int i = 0; i < 8; i++) entry_next[s][i] = entry_by_size[coarse][s][i];
    end
  end

  // The preset is clamped to the limit, which keeps every level within
  // half an eighth of its tap as the requantizer needs.
  function automatic logic signed [EW-1:0] preset_entry(input logic signed [9:0] value);
    if (value > 10'(LIMIT)) return EW'(LIMIT) <<< FRACTION;
    if (value < -10'(LIMIT)) return -(EW'(LIMIT) <<< FRACTION);
    return EW'(value) <<< FRACTION;
  endfunction

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) entry[i] <= preset_entry(preset[i]);
      common <= '0;
    end else if (learn && gate_sample) begin
      if (fits[late_sample])
        for (int i = 0; i < 8; i++) entry[i] <= entry_next[late_sample][i];
      common <= common_next;
    end

  // LEVELS
  always_comb
    for (int i = 0; i < 8; i++) level[i] = 8'((entry[i] + EW'(1 << (FRACTION - 1))) >>> FRACTION);

endmodule
