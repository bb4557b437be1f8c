// Lock detector on ref_clk: runs of the early/late sign and a watchdog on the fb_clk edge count.
`timescale 1ns/1ps

module lock_detect #(
  parameter int COUNT_WIDTH = 10,
  parameter int WATCH_CYCLES = 32,
  parameter int WATCH_TOLERANCE = 1,
  parameter int STALL_CYCLES = 4
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   late,               // asynchronous
  input  logic [COUNT_WIDTH-1:0] fb_count,           // ref_clk domain
  input  logic                   arm,
  input  logic [5:0]             window,             // longest run of one sign
  input  logic [9:0]             count,              // reference cycles inside the window
  output logic                   locked,
  output logic                   lost,               // one cycle
  output logic                   stalled
);

  logic                   late_sample, late_synced, last_sign;
  logic [5:0]             run;
  logic [9:0]             dwell;              // cycles inside the window
  logic [9:0]             outside;            // twice the cycles beyond the window less those inside
  logic [COUNT_WIDTH-1:0] slip_start, slip_cycles;
  logic signed [COUNT_WIDTH-1:0] drift;       // edges less cycles since outside was empty
  logic [COUNT_WIDTH-1:0] last_count, watch_start;
  logic [2:0]             still;
  logic [4:0]             watch_cycle;
  logic [COUNT_WIDTH-1:0] edges;
  logic                   inside_window, miscount, slipping;

  // SIGN SAMPLE
  // The sampler moves at the retimed edge, which lies within a few
  // nanoseconds of the reference edge in lock. A flop on that same edge
  // would read an early edge's sample at once and a late edge's a cycle
  // later, which stretches the runs of one sign. The sample is therefore
  // taken on the falling edge of ref_clk, half a period from that move,
  // and the second flop leaves it half a period to settle.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) late_sample <= 1'b0;
    else late_sample <= late;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) late_synced <= 1'b0;
    else late_synced <= late_sample;

  // SIGN RUNS
  // Inside the window the residue and the noise flip the sign often; a
  // phase error beyond it holds one sign for a long run.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      last_sign <= 1'b0;
      run <= '0;
    end else begin
      last_sign <= late_synced;
      if (late_synced != last_sign) run <= 6'd1;
      else if (run != '1) run <= run + 6'd1;
    end

  assign inside_window = run <= window;

  // STALL
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      last_count <= '0;
      still <= '0;
    end else begin
      last_count <= fb_count;
      if (fb_count != last_count) still <= '0;
      else if (still != '1) still <= still + 3'd1;
    end

  assign stalled = still >= 3'(STALL_CYCLES);

  // WATCHDOG
  // The divider edge moves against the reference by up to five periods
  // with D, so a window can read one edge more or less than its length.
  assign edges = fb_count - watch_start;
  assign miscount = edges > COUNT_WIDTH'(WATCH_CYCLES + WATCH_TOLERANCE)
                 || edges < COUNT_WIDTH'(WATCH_CYCLES - WATCH_TOLERANCE);

  // SLIP
  // A frequency error too small for the watchdog slips the phase slowly,
  // so the sign holds for long runs that still alternate: about half the
  // cycles lie beyond the window at a 3% error and three quarters at 1.5%.
  // At an integer word, or one near a multiple of 1/8, the residue gives
  // the sign little or no dither, and it can sit on one side in lock too.
  // A slip is therefore declared only when the cycles beyond the window,
  // counted twice, outnumber those inside it by the set count, and the edge
  // count since that balance was last empty has drifted by more than the
  // watchdog's tolerance.
  assign drift = fb_count - slip_start - slip_cycles;
  assign slipping = outside >= count
                 && (drift > $signed(COUNT_WIDTH'(WATCH_TOLERANCE))
                     || drift < -$signed(COUNT_WIDTH'(WATCH_TOLERANCE)));

  // LOCK
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      locked <= 1'b0;
      lost <= 1'b0;
      dwell <= '0;
      outside <= '0;
      slip_start <= '0;
      slip_cycles <= '0;
      watch_cycle <= '0;
      watch_start <= '0;
    end else begin
      lost <= 1'b0;
      if (!arm) begin
        locked <= 1'b0;
        dwell <= '0;
      end else if (!locked) begin
        if (!inside_window) dwell <= '0;
        else if (dwell + 10'd1 >= count) begin
          locked <= 1'b1;
          outside <= '0;
          slip_start <= fb_count;
          slip_cycles <= COUNT_WIDTH'(1);
          watch_cycle <= '0;
          watch_start <= fb_count;
        end else dwell <= dwell + 10'd1;
      end else if (stalled || slipping || (watch_cycle == 5'(WATCH_CYCLES - 1) && miscount)) begin
        locked <= 1'b0;
        lost <= 1'b1;
        dwell <= '0;
      end else begin
        if (!inside_window) begin
          if (outside + 10'd2 < count) outside <= outside + 10'd2;
          else outside <= count;
        end else if (outside != '0) outside <= outside - 10'd1;

        if (outside == '0) begin
          slip_start <= fb_count;
          slip_cycles <= COUNT_WIDTH'(1);
        end else begin
          slip_cycles <= slip_cycles + COUNT_WIDTH'(1);
        end

        if (watch_cycle == 5'(WATCH_CYCLES - 1)) begin
          watch_cycle <= '0;
          watch_start <= fb_count;
        end else begin
          watch_cycle <= watch_cycle + 5'd1;
        end
      end
    end

endmodule
