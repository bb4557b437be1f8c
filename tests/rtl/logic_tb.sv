// The whole logic against a behavioural stand-in of ring, pump, divider and sampler, one case a run.
`timescale 1ns/1ps

module logic_tb;

  localparam int M = 1048573;
  localparam real F_REF_MHZ = 50.0;
  localparam real V_MID = 0.85;
  localparam real UNIT_V = 1.5e-6 * 8e3;        // Iu R1 per code
  localparam logic [2:0] CTRL = 0, NINT = 1, FRAC_LOW = 2, FRAC_HIGH = 3, BAND = 4, TRIM = 5,
                         STATUS = 6, LOCKCFG = 7;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic [2:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic lock;
  logic [3:0] band;
  logic [5:0] trim;
  logic hold, force_up, force_down, pump_enable, analog_enable;
  logic fb_clk = 1'b0;
  logic late = 1'b0;
  logic [4:0] n;
  logic [5:0] d;

  bayfrac_logic dut (.*);

  // STAND-IN OPTIONS
  real kvco_mhz_per_v = 750.0;
  bit late_stuck = 1'b0;                        // the loop never settles
  bit stall = 1'b0;                             // the divider gives no edge
  int miscount = 0;                             // periods added to every divider cycle
  real top_mhz = 2000.0;                        // above it the divider gives no edge
  int failures = 0;
  int checks = 0;
  string name;

  // REFERENCE
  always #10 ref_clk = !ref_clk;

  // RING AND PUMP
  // Held, the ring sits at its band's frequency moved by the forced pump
  // current through R1. Released, the stand-in loop is at once in lock.
  function automatic real band_mhz(input logic [3:0] code);
    return 820.0 - 22.0 * code;
  endfunction

  function automatic real ring_mhz();
    real forced;
    if (!analog_enable) return 0.0;
    if (hold) begin
      forced = !pump_enable ? 0.0 : force_up ? real'(trim) * UNIT_V : force_down ? -real'(trim) * UNIT_V : 0.0;
      return band_mhz(band) + kvco_mhz_per_v * forced;
    end
    return F_REF_MHZ * (dut.fb_nint + real'(dut.fb_k_word) / M);
  endfunction

  // DIVIDER
  always begin
    real period;
    if (stall || ring_mhz() <= 0.0 || ring_mhz() > top_mhz || !rst_n) #1;
    else begin
      period = (n + miscount) * 1000.0 / ring_mhz();
      fb_clk = 1'b1;
      #(period / 2);
      fb_clk = 1'b0;
      #(period / 2);
    end
  end

  // SAMPLER
  int seed = 7;
  always @(posedge ref_clk) late <= late_stuck ? 1'b1 : 1'($random(seed));

  // REGISTER ACCESS
  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) failures++;
    $display("check %s %s", condition ? "ok" : "FAIL", what);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic reset();
    #1 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic commit_word(input int nint, input int k_word);
    write(NINT, 16'(nint));
    write(FRAC_LOW, k_word[15:0]);
    write(FRAC_HIGH, 16'(k_word[19:16]));
    write(CTRL, {11'd0, 1'b1, 4'd0} | 16'(dut.register_file.enable));
  endtask

  task automatic wait_state(input int state, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ref_clk);
      reached = int'(dut.control.state) == state;
    end
  endtask

  // ACCEPTED WORDS
  // The feedback side may only ever see a word that a commit accepted.
  int accepted_nint [$];
  int accepted_k [$];
  int foreign_words = 0;

  bit known;
  always @(posedge fb_clk) if (rst_n) begin
    known = 1'b0;
    foreach (accepted_nint[i])
      if (dut.fb_nint == accepted_nint[i] && dut.fb_k_word == accepted_k[i]) known = 1'b1;
    if (!known) foreign_words++;
  end

  always @(posedge ref_clk) if (dut.accept) begin
    accepted_nint.push_back(int'(dut.nint));
    accepted_k.push_back(int'(dut.k_word));
  end

  // HELD MODULATOR
  // While the sequencer holds the loop, n must be N_int and d must not move.
  int held_moves = 0;
  logic [5:0] d_before;
  always @(posedge fb_clk) begin
    if ((dut.control.state == dut.control.BAND_COUNT || dut.control.state == dut.control.TRIM_COUNT)
        && (n != dut.fb_nint || d != d_before))
      held_moves++;
    d_before <= d;
  end

  // FORCE ORDER
  int force_sequence [$];
  logic forced_down_before = 1'b0, forced_up_before = 1'b0;
  always @(negedge ref_clk) begin
    if (force_down && !forced_down_before) force_sequence.push_back(-int'(trim));
    if (force_up && !forced_up_before) force_sequence.push_back(int'(trim));
    forced_down_before = force_down;
    forced_up_before = force_up;
  end

  function automatic string forces();
    string text = "";
    foreach (force_sequence[i]) text = {text, $sformatf(" %0d", force_sequence[i])};
    return text;
  endfunction

  int band_searches = 0;
  always @(posedge ref_clk)
    if (dut.control.state == dut.control.BAND_SETTLE && dut.control.timer == 0
        && dut.control.probe == 4'd8 && dut.control.bit_index == 2'd3)
      band_searches++;

  bit trace = 1'b0;
  always @(dut.control.state) if (trace)
    #0 $display("%0t state %0d timer %0d code %0d band %0d", $time, dut.control.state, dut.control.timer,
             dut.control.code, band);

  // CASES
  initial begin
    logic [15:0] value;
    bit reached;
    accepted_nint.push_back(12);
    accepted_k.push_back(0);
    if (!$value$plusargs("case=%s", name)) name = "calibrate";
    trace = $test$plusargs("trace");
    reset();

    if (name == "calibrate") begin
        write(TRIM, 16'd63);                     // the trim starts from 24 whatever was written
        commit_word(15, 1027602);
        write(CTRL, 16'b00111);                  // enable, calibrate, auto_recal
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached, "calibration reaches lock");
        check(lock && !hold && pump_enable && dut.run, "lock, hold released, loop running");
        read(STATUS, value);
        check(value[0] && value[1] && !value[2] && !value[4], "status locked, cal_done");
        // Target 799.0 MHz lies between bands 0 (820) and 1 (798): band 1 is nearest.
        check(band == 4'd1, $sformatf("band %0d is the nearest, 1", band));
        check(force_sequence.size() == 4 && force_sequence[0] == -12 && force_sequence[1] == 12,
              {"forced down then up at half code 12:", forces()});
        // Difference at code 24: 2 * 12 * 12 mV * 750 MHz/V / 15 * 128 / 50 MHz = 36.9 counts,
        // target 40.21 * 15.98 / 15 = 42.84, so the code moves to about 24 * 42.84 / 36.9 = 28.
        check(trim >= 6'd27 && trim <= 6'd29, $sformatf("trim code %0d near 28", trim));
        check(held_moves == 0, $sformatf("modulator held while counting (%0d moves)", held_moves));
        check(band_searches == 1, "one band search");
        cycles(400);
        check(lock && !dut.register_file.lost_lock, "lock holds");
        check(foreign_words == 0, "feedback side saw only accepted words");
    end else if (name == "commit") begin
        // With the ring off there is no fb_clk, so the word waits.
        commit_word(15, 'h0FFFF);
        cycles(20);
        read(STATUS, value);
        check(value[5] && dut.fb_nint == 12 && dut.fb_k_word == 0, "word pending without fb_clk");
        write(CTRL, 16'b00001);
        cycles(300);
        check(dut.fb_nint == 15 && dut.fb_k_word == 'h0FFFF, "word applied once fb_clk runs");

        // FRAC from 0x0FFFF to 0xF0000 and back, in both write orders, with N_int = 15.
        write(FRAC_HIGH, 16'h000F);
        write(FRAC_LOW, 16'h0000);
        write(CTRL, 16'b10001);
        cycles(20);
        check(dut.fb_k_word == 'hF0000 && dut.fb_nint == 15, "high half first, then low");
        write(FRAC_LOW, 16'hFFFF);
        write(FRAC_HIGH, 16'h0000);
        write(CTRL, 16'b10001);
        cycles(20);
        check(dut.fb_k_word == 'h0FFFF, "low half first, then high");
        read(STATUS, value);
        check(!value[3], "no config_error after good commits");

        // Refusals: each leaves the accepted word as it was.
        write(NINT, 16'd9);
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(value[3] && dut.nint == 15, "NINT = 9 refused");
        write(NINT, 16'd17);
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(value[3] && dut.nint == 15, "NINT = 17 refused");
        write(NINT, 16'd16);
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(value[3] && dut.nint == 15 && dut.k_word == 'h0FFFF, "NINT = 16 with K > 0 refused");
        write(NINT, 16'd12);
        write(FRAC_LOW, 16'(M));
        write(FRAC_HIGH, 16'(M >> 16));
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(value[3] && dut.nint == 15 && dut.k_word == 'h0FFFF, "K = M refused");
        write(FRAC_LOW, 16'hFFFF);
        write(FRAC_HIGH, 16'h000F);
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(value[3] && dut.k_word == 'h0FFFF, "K = 2^20 - 1 refused");
        write(FRAC_LOW, 16'(M - 1));
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(!value[3] && dut.nint == 12 && dut.k_word == M - 1, "K = M - 1 at N_int 12 accepted");
        write(NINT, 16'd16);
        write(FRAC_LOW, 16'd0);
        write(FRAC_HIGH, 16'd0);
        write(CTRL, 16'b10001);
        read(STATUS, value);
        check(!value[3] && dut.nint == 16 && dut.k_word == 0, "N = 16.0 accepted");

        read(TRIM, value);
        write(TRIM, 16'd0);
        read(STATUS, value);
        check(value[3] && dut.trim_manual == 6'd24, "TRIM = 0 refused");
        write(STATUS, 16'b01000);
        read(STATUS, value);
        check(!value[3], "config_error cleared by writing 1");
        write(TRIM, 16'd40);
        check(dut.trim_manual == 6'd40, "TRIM = 40 taken");
        read(NINT, value);
        check(value == 16, "NINT reads its shadow");
        write(LOCKCFG, {10'd200, 6'd5});
        read(LOCKCFG, value);
        check(value == {10'd200, 6'd5}, "LOCKCFG reads back");

        // Two commits while fb_clk is slow: the second waits and wins.
        commit_word(10, 3);
        commit_word(13, 500000);
        cycles(40);
        check(dut.fb_nint == 13 && dut.fb_k_word == 500000, "the later of two quick commits applies");
        read(STATUS, value);
        check(!value[5], "no word pending");
        check(foreign_words == 0, $sformatf("feedback side saw only accepted words (%0d others)",
                                            foreign_words));
    end else if (name == "timeout") begin
        late_stuck = 1'b1;
        commit_word(15, 1027602);
        write(CTRL, 16'b00011);
        wait_state(dut.control.FAIL, 20000, reached);
        check(reached, "lock wait gives up");
        check(band_searches == 4, $sformatf("band search ran %0d times, 4", band_searches));
        read(STATUS, value);
        check(value[2] && !value[1] && !value[0], "cal_fail set");
        cycles(100);
        check(hold && !pump_enable && !force_up && !force_down && !dut.run && !lock,
              "quiet hold after the third return");
    end else if (name == "trim_fail") begin
        kvco_mhz_per_v = 40.0;
        commit_word(12, 524287);
        write(CTRL, 16'b00011);
        wait_state(dut.control.FAIL, 5000, reached);
        check(reached, "trim gives up");
        check(force_sequence.size() == 4 && force_sequence[2] == -32,
              {"second measurement at half of code 63:", forces()});
        read(STATUS, value);
        check(value[2], "cal_fail set");
        check(hold && !pump_enable && !dut.run, "quiet hold");
    end else if (name == "stall") begin
        commit_word(15, 1027602);
        write(CTRL, 16'b00111);
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached, "locked before the stall");
        stall = 1'b1;
        wait_state(dut.control.BAND_SETTLE, 200, reached);
        check(reached && hold, "stall: band search again with C1 held");
        stall = 1'b0;
        read(STATUS, value);
        check(value[4] && !value[0], "lost_lock set");
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached, "relock after the stall");
        read(STATUS, value);
        check(value[4], "lost_lock stays set");
        write(STATUS, 16'b10000);
        read(STATUS, value);
        check(!value[4] && value[0], "lost_lock cleared by writing 1");
    end else if (name == "miscount") begin
        commit_word(14, 300000);
        write(CTRL, 16'b00011);                  // no auto_recal
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached, "locked before the miscount");
        miscount = 1;
        wait_state(dut.control.TRACK, 200, reached);
        check(reached && !lock, "miscounting divider: lock lost");
        check(!hold && dut.run, "without auto_recal the loop keeps running");
        read(STATUS, value);
        check(value[4], "lost_lock set");
    end else if (name == "overspeed") begin
        // The divider stalls above 790 MHz, so bands 0 and 1 give no edge.
        // The search probes 8, 4, 2 and 1, and keeps band 2 (776 MHz) for
        // the target of 799 MHz. The forced-up trim then stalls as well and
        // must end in cal_fail, not in a hang.
        top_mhz = 790.0;
        commit_word(15, 1027602);
        write(CTRL, 16'b00011);
        wait_state(dut.control.TRIM_SETTLE, 3000, reached);
        check(reached && dut.control.probed[1] && !dut.control.probed[0], "band 1 probed and stalled");
        check(band == 4'd2, $sformatf("the stalled band 1 is not kept: band %0d", band));
        wait_state(dut.control.FAIL, 5000, reached);
        read(STATUS, value);
        check(reached && value[2] && hold && !pump_enable, "trim into a stall: cal_fail, quiet hold");
    end else if (name == "manual") begin
        write(BAND, 16'd5);
        write(TRIM, 16'd33);
        commit_word(11, 7);
        write(CTRL, 16'b01011);                  // enable, calibrate, manual
        wait_state(dut.control.LOCKED, 3000, reached);
        check(reached, "manual start locks");
        check(band == 5 && trim == 33 && force_sequence.size() == 0 && band_searches == 0,
              "manual band and trim, no search, no forcing");
        read(BAND, value);
        check(value == 5, "BAND reads the band in use");
    end else if (name == "integer") begin
        logic [5:0] held;
        int moves;
        commit_word(15, 943716);                 // 15.9
        write(CTRL, 16'b00111);
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached, "locked at 15.9");
        cycles(100);
        commit_word(16, 0);
        cycles(10);
        @(posedge fb_clk) held = d;
        moves = 0;
        repeat (200) @(posedge fb_clk) if (d != held) moves++;
        check(moves == 0 && n == 16, $sformatf("N = 16.0: d held at %0d (%0d moves)", held, moves));
        commit_word(15, 943716);
        cycles(400);
        read(STATUS, value);
        check(value[0] && !value[4], "15.9, 16.0, 15.9 without lost_lock");
    end else begin
      check(1'b0, {"unknown case ", name});
    end

    $display("case %s checks %0d failures %0d", name, checks, failures);
    $finish;
  end

  // A case that hangs fails.
  initial begin
    #5ms;
    $display("case %s timed out", name);
    $finish;
  end

endmodule
