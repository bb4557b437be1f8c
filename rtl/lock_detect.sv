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

  logic                   late_synced, last_sign;
  logic [5:0]             run;
  logic [9:0]             dwell;              // cycles inside the window
  logic [9:0]             outside;            // cycles beyond the window, while locked
  logic [COUNT_WIDTH-1:0] last_count, watch_start;
  logic [2:0]             still;
  logic [4:0]             watch_cycle;
  logic [COUNT_WIDTH-1:0] edges;
  logic                   inside_window, miscount, slipping;

  sync_bit late_sync (
    .clk(ref_clk),
    .rst_n(rst_n),
    .level(late),
    .synced(late_synced)
  );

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
  // so the sign holds for long runs that still alternate. Cycles beyond the
  // window therefore add up while locked, and only a stretch of the set
  // count inside the window clears them, as it declares lock.
  assign slipping = !inside_window && outside + 10'd1 >= count;

  // LOCK
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      locked <= 1'b0;
      lost <= 1'b0;
      dwell <= '0;
      outside <= '0;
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
          dwell <= '0;
          outside <= '0;
          watch_cycle <= '0;
          watch_start <= fb_count;
        end else dwell <= dwell + 10'd1;
      end else if (stalled || slipping || (watch_cycle == 5'(WATCH_CYCLES - 1) && miscount)) begin
        locked <= 1'b0;
        lost <= 1'b1;
        dwell <= '0;
      end else begin
        if (!inside_window) begin
          dwell <= '0;
          outside <= outside + 10'd1;
        end else if (dwell + 10'd1 >= count) begin
          dwell <= '0;
          outside <= '0;
        end else dwell <= dwell + 10'd1;

        if (watch_cycle == 5'(WATCH_CYCLES - 1)) begin
          watch_cycle <= '0;
          watch_start <= fb_count;
        end else begin
          watch_cycle <= watch_cycle + 5'd1;
        end
      end
    end

endmodule
