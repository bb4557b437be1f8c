// Reset test of the whole logic in Icarus: outputs watched from reset through a calibration.
`timescale 1ns/1ps

module logic_reset_tb;

  localparam int OUTPUTS = 11;
  localparam int M = 1048573;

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

  bayfrac_logic dut (.*);

  // REFERENCE AND STAND-IN
  // The ring runs at its band's frequency moved by the forced pump, and at
  // the programmed rate once the loop is released. The sampler gives a
  // seeded random sign.
  always #10 ref_clk = !ref_clk;

  function automatic real ring_mhz();
    real forced;
    if (hold !== 1'b0) begin
      forced = force_up === 1'b1 ? real'(trim) : force_down === 1'b1 ? -real'(trim) : 0.0;
      return 820.0 - 22.0 * band + 9.0 * forced;
    end
    return 50.0 * (15.0 + 1027602.0 / M);
  endfunction

  always begin
    real period;
    if (rst_n !== 1'b1 || ring_mhz() <= 0.0 || $isunknown(n)) #1;
    else begin
      period = n * 1000.0 / ring_mhz();
      fb_clk = 1'b1;
      #(period / 2);
      fb_clk = 1'b0;
      #(period / 2);
    end
  end

  int seed = 3;
  always @(posedge ref_clk) late <= 1'($random(seed));

  // WATCH
  // Every output is sampled every 250 ps and after every change, from the
  // moment reset is asserted.
  logic [OUTPUTS-1:0] seen = '0;
  bit watching = 1'b0;
  string names [OUTPUTS] = '{"reg_rdata", "lock", "band", "trim", "hold", "force_up", "force_down", "n", "d",
                             "reg_rdata_all_addresses", "lock_during_search"};
  logic [OUTPUTS-1:0] unknown;

  always_comb begin
    unknown = '0;
    unknown[0] = $isunknown(reg_rdata);
    unknown[1] = $isunknown(lock);
    unknown[2] = $isunknown(band);
    unknown[3] = $isunknown(trim);
    unknown[4] = $isunknown(hold);
    unknown[5] = $isunknown(force_up);
    unknown[6] = $isunknown(force_down);
    unknown[7] = $isunknown(n);
    unknown[8] = $isunknown(d);
  end

  always #0.25 if (watching) seen = seen | unknown;
  always @(unknown) if (watching) #0 seen = seen | unknown;

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // Every address is read, so an unknown bit of any register reaches reg_rdata.
  task automatic read_all();
    for (int address = 0; address < 8; address++) begin
      @(negedge ref_clk);
      reg_addr = 3'(address);
      #1 if ($isunknown(reg_rdata)) seen[9] = 1'b1;
    end
  endtask

  bit searched = 1'b0;
  bit locked_once = 1'b0;
  always @(posedge ref_clk) if (watching) begin
    if (dut.control.state == dut.control.BAND_COUNT) begin
      searched = 1'b1;
      if (lock !== 1'b0) seen[10] = 1'b1;
    end
    if (lock === 1'b1) locked_once = 1'b1;
  end

  initial begin
    // RESET
    // Reset falls after time 0, because a register whose reset is low from
    // the start sees no edge in Icarus.
    #2 rst_n = 1'b0;
    #0.1 watching = 1'b1;
    #40 rst_n = 1'b1;
    read_all();

    // CALIBRATION START
    write(3'd1, 16'd15);
    write(3'd2, 16'(1027602 & 'hFFFF));
    write(3'd3, 16'(1027602 >> 16));
    write(3'd0, 16'h10);                     // commit
    write(3'd0, 16'b00111);                  // auto_recal, calibrate, enable
    repeat (3000 + dut.control.LEARN_COARSE_CYCLES + dut.control.LEARN_FINE_CYCLES) @(posedge ref_clk);
    read_all();

    // RESET AGAIN WHILE RUNNING
    rst_n = 1'b0;
    #35 rst_n = 1'b1;
    read_all();
    write(3'd0, 16'b00011);
    repeat (600) @(posedge ref_clk);
    read_all();

    for (int i = 0; i < OUTPUTS; i++) if (seen[i]) $display("unknown %s", names[i]);
    $display("searched %0d", searched);
    $display("locked_once %0d", locked_once);
    $display("unknown_outputs %0d", $countones(seen));
    $finish;
  end

endmodule
