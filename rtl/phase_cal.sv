// Per-tap position table on fb_clk, learnt from the early/late sign of the retimed edge.
`timescale 1ns/1ps

module phase_cal #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int LIMIT = 63,                          // largest entry, 1/1024 period
  parameter int FRACTION = 10,                       // entry bits below 1/1024 period
  parameter int STEP_FINE = 1,                       // 2^-FRACTION of 1/1024 period
  parameter int STEP_COARSE = 8,
  parameter int CENTRE_FRACTION = 4,                 // centre bits below 1/1024 period
  parameter int CENTRE_FINE = 1,                     // 2^-CENTRE_FRACTION of 1/1024 period
  parameter int CENTRE_COARSE = 4,
  parameter int GEAR_TOP = 2,                        // fine step four times its size after coarse
  parameter int GEAR_UPDATES = 128                   // updates at the first gear, twice as many at the next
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
  localparam int CW = 7 + CENTRE_FRACTION;
  localparam int TOP = LIMIT << FRACTION;
  localparam int OWN_REACH = 7 * 16 * STEP_COARSE;   // largest move of the sampled tap's entry
  localparam int OTHER_REACH = 16 * STEP_COARSE;
  localparam int GW = $clog2(GEAR_UPDATES << GEAR_TOP);

  logic signed [EW-1:0] entry [8];                   // positive: the tap is late
  logic signed [EW-1:0] entry_next [2][8];           // for an early and a late sample
  logic                 fits [2];
  logic                 high_own [8], low_own [8], high_other [8], low_other [8];
  logic signed [8:0]    common, common_next;         // mean sign, 1/128
  logic [2:0]           tap_word, tap_sample;
  logic                 gate_word, gate_sample, late_sample;
  logic                 near_zero;
  logic signed [5:0]    change_next [2];
  logic signed [5:0]    change [2];                  // sign less its mean, 1/8
  logic signed [8:0]    change7 [2];                 // seven times the change
  logic signed [7:0]    geared [2];                  // the change at the fine step's gear
  logic signed [10:0]   geared7 [2];
  logic [1:0]           gear, gear_next;             // fine step 2^gear times STEP_FINE
  logic [GW-1:0]        gear_count, gear_count_next; // updates at this gear
  logic signed [EW-1:0] step [2], step7 [2];         // change times the step size
  logic signed [CW-1:0] centre;                      // of the gate, positive late
  logic signed [CW-1:0] centre_next;
  logic signed [RW-1:0] off_centre;

  // GATE
  // Only an edge whose realized error is within 1/256 period of the centre
  // updates the table; elsewhere that error, not the tap, decides the sign.
  // The centre moves against the sign until late and early are equally
  // frequent, so the judged edges sit at the sampler's own threshold. A
  // sampler offset or the pump's static phase error of some 10/1024 period
  // would otherwise leave every judged edge on one side of it.
  assign off_centre = residue - (RW'(centre) <<< (N - CENTRE_FRACTION));
  assign near_zero = off_centre < RW'(4 * MODULUS) && off_centre > -RW'(4 * MODULUS);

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
  // or the sampler then walks no entry.
  // The change for either sign is formed an edge ahead from the mean that
  // the update will see, and the table is moved both ways side by side. The
  // sample then only picks the outcome, which keeps it out of the adders.
  assign common_next = learn && gate_sample ? common + (late_sample ? 9'sd8 : -9'sd8) - (common >>> 4)
                                            : common;
  assign change_next[0] = -6'sd8 - 6'(common_next >>> 4);
  assign change_next[1] = 6'sd8 - 6'(common_next >>> 4);

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n)
      for (int s = 0; s < 2; s++) begin
        change[s] <= s == 1 ? 6'sd8 : -6'sd8;
        change7[s] <= s == 1 ? 9'sd56 : -9'sd56;
        geared[s] <= s == 1 ? 8'sd8 : -8'sd8;
        geared7[s] <= s == 1 ? 11'sd56 : -11'sd56;
      end
    else
      for (int s = 0; s < 2; s++) begin
        change[s] <= change_next[s];
        change7[s] <= (9'(change_next[s]) <<< 3) - 9'(change_next[s]);
        geared[s] <= 8'(change_next[s]) <<< gear_next;
        geared7[s] <= ((11'(change_next[s]) <<< 3) - 11'(change_next[s])) <<< gear_next;
      end

  // GEAR
  // Once the coarse step has slewed, it wanders by up to 3 of 1/1024 period,
  // and the fine step alone takes some 400 us to pull that in. The fine
  // step therefore starts at four times its size after a coarse update,
  // halves after GEAR_UPDATES updates and again after twice as many more.
  // It is formed an edge ahead like the change, from the gear that the
  // update will see.
  always_comb begin
    gear_next = gear;
    gear_count_next = gear_count;
    if (learn && gate_sample) begin
      if (coarse) begin
        gear_next = 2'(GEAR_TOP);
        gear_count_next = '0;
      end else if (gear != '0) begin
        gear_count_next = gear_count + GW'(1);
        if (gear_count == GW'((GEAR_UPDATES << (GEAR_TOP - int'(gear))) - 1)) begin
          gear_next = gear - 2'd1;
          gear_count_next = '0;
        end
      end
    end
  end

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      gear <= '0;
      gear_count <= '0;
    end else begin
      gear <= gear_next;
      gear_count <= gear_count_next;
    end

  always_comb
    for (int s = 0; s < 2; s++) begin
      step[s] = coarse ? EW'(change[s]) * EW'(STEP_COARSE) : EW'(geared[s]) * EW'(STEP_FINE);
      step7[s] = coarse ? EW'(change7[s]) * EW'(STEP_COARSE) : EW'(geared7[s]) * EW'(STEP_FINE);
      fits[s] = 1'b1;
      for (int i = 0; i < 8; i++) begin
        entry_next[s][i] = 3'(i) == tap_sample ? entry[i] + step7[s] : entry[i] - step[s];
        if (3'(i) == tap_sample ? (change[s] > 0 && high_own[i]) || (change[s] < 0 && low_own[i])
                                : (change[s] < 0 && high_other[i]) || (change[s] > 0 && low_other[i]))
          fits[s] = 1'b0;
      end
    end

  // LIMIT
  // An update that could take any entry past its limit is dropped whole,
  // which keeps the mean. The test takes the entry before the update, the
  // direction of its move and the largest step, so that it runs beside the
  // adders instead of after them, and it drops updates up to 7/8 of
  // 1/1024 period short of the limit.
  always_comb
    for (int i = 0; i < 8; i++) begin
      high_own[i] = entry[i] > EW'(TOP - OWN_REACH);
      low_own[i] = entry[i] < -EW'(TOP - OWN_REACH);
      high_other[i] = entry[i] > EW'(TOP - OTHER_REACH);
      low_other[i] = entry[i] < -EW'(TOP - OTHER_REACH);
    end

  // CENTRE
  always_comb begin
    centre_next = late_sample ? centre - CW'(coarse ? CENTRE_COARSE : CENTRE_FINE)
                              : centre + CW'(coarse ? CENTRE_COARSE : CENTRE_FINE);
    if (centre_next > CW'(LIMIT << CENTRE_FRACTION) || centre_next < -CW'(LIMIT << CENTRE_FRACTION))
      centre_next = centre;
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
      centre <= '0;
    end else if (learn && gate_sample) begin
      centre <= centre_next;
      if (fits[late_sample])
        for (int i = 0; i < 8; i++) entry[i] <= entry_next[late_sample][i];
      common <= common_next;
    end

  // LEVELS
  always_comb
    for (int i = 0; i < 8; i++) level[i] = 8'((entry[i] + EW'(1 << (FRACTION - 1))) >>> FRACTION);

endmodule
