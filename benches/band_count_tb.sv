// Cold start of the whole logic, reporting what it drives into the top cell over its first band count.
`timescale 1ns/1ps

module band_count_tb;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic [2:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic lock;
  logic [3:0] band;
  logic [5:0] trim;
  logic hold, force_up, force_down;
  logic fb_clk = 1'b0;
  logic late = 1'b0;
  logic [4:0] n;
  logic [5:0] d;

  // The top cell has no input for anything else that the logic drives.
  bayfrac_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .lock(lock), .band(band), .trim(trim), .hold(hold), .force_up(force_up),
    .force_down(force_down), .fb_clk(fb_clk), .late(late), .n(n), .d(d)
  );

  // CLOCKS
  // The feedback runs at the reference rate, so the watchdog sees no stall.
  always #10 ref_clk = !ref_clk;
  always #10 fb_clk = !fb_clk;

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  function automatic logic [12:0] controls();
    return {band, trim, hold, force_up, force_down};
  endfunction

  initial begin
    int nint, k_word, cycles;
    logic [12:0] first;
    bit steady;
    if (!$value$plusargs("nint=%d", nint)) $fatal(1, "+nint= missing");
    if (!$value$plusargs("k=%d", k_word)) $fatal(1, "+k= missing");

    // COLD START
    // Reset falls after time 0, because a register whose reset is low from
    // the start sees no edge in Icarus.
    #2 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    write(3'd1, 16'(nint));
    write(3'd2, 16'(k_word & 'hFFFF));
    write(3'd3, 16'(k_word >> 16));
    write(3'd0, 16'h10);                     // commit
    write(3'd0, 16'b00111);                  // auto_recal, calibrate, enable

    // FIRST PROBE
    // The controls are sampled mid-cycle, away from the state's edges.
    cycles = 0;
    while (dut.control.state != dut.control.BAND_SETTLE) begin
      @(negedge ref_clk);
      cycles++;
      if (cycles > 4000) $fatal(1, "no band search within %0d cycles", cycles);
    end
    first = controls();
    steady = 1'b1;
    repeat (dut.control.SETTLE_CYCLES + dut.control.BAND_CYCLES) begin
      if (controls() !== first) steady = 1'b0;
      @(negedge ref_clk);
    end

    $display("controls band %0d trim %0d hold %0d force_up %0d force_down %0d", first[12:9], first[8:3],
             first[2], first[1], first[0]);
    $display("cycles settle %0d count %0d", dut.control.SETTLE_CYCLES, dut.control.BAND_CYCLES);
    $display("steady %0d", steady);
    $finish;
  end

endmodule
