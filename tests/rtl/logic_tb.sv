// The whole logic against a behavioural stand-in of ring, pump, divider and sampler, one case a run.
`timescale 1ns/1ps

module logic_tb;

  localparam int M = 1048573;
  localparam real F_REF_MHZ = 50.0;
  localparam real V_MID = 0.85;
  localparam real UNIT_V = 1.5e-6 * 8e3;        // Iu R1 per code
  localparam int K_CAL = 474270;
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
  logic hold, force_up, force_down;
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
  real slip = 0.0;                              // frequency error of the released ring
  int failures = 0;
  int checks = 0;
  string name;

  // REFERENCE
  always #10 ref_clk = !ref_clk;

  // RING AND PUMP
  // Held, the ring sits at its band's frequency moved by the forced pump
  // current through R1. A pump that runs from the PFD while held pulls the
  // ring onto n f_ref, as far as the code's current through R1 reaches.
  // Released, the stand-in loop is at once in lock at the running word,
  // unless a slip is set.
  function automatic real band_mhz(input logic [3:0] code);
    return 820.0 - 22.0 * code;
  endfunction

  function automatic real ring_mhz();
    real forced, reach, pull;
    if (hold) begin
      forced = force_up ? real'(trim) * UNIT_V : force_down ? -real'(trim) * UNIT_V : 0.0;
      if (!force_up && !force_down && trim != 0) begin
        reach = kvco_mhz_per_v * real'(trim) * UNIT_V;
        pull = F_REF_MHZ * n - band_mhz(band);
        forced = (pull > reach ? reach : pull < -reach ? -reach : pull) / kvco_mhz_per_v;
      end
      return band_mhz(band) + kvco_mhz_per_v * forced;
    end
    return F_REF_MHZ * (dut.fb_nint + real'(dut.fb_calibration ? K_CAL : dut.fb_k_word) / M) * (1.0 + slip);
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
  // A slipping ring gives the sign of its phase error, which holds for half
  // a slip period at a time. At an integer word the released loop sits at a
  // static phase offset, so the sign holds late. Otherwise the sign is
  // random, as the residue makes it in lock.
  int seed = 7;
  real slip_phase = 0.0;
  always @(posedge ref_clk) begin
    slip_phase = slip_phase - slip;
    slip_phase = slip_phase - $floor(slip_phase);
    if (late_stuck) late <= 1'b1;
    else if (slip != 0.0) late <= slip_phase >= 0.5;
    else if (!hold && !dut.fb_calibration && dut.fb_k_word == 0) late <= 1'b1;
    else late <= 1'($random(seed));
  end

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

  // The word is committed alone, or with a calibration by control = 0x12.
  task automatic commit_word(input int nint, input int k_word, input logic [15:0] control = 16'h10);
    write(NINT, 16'(nint));
    write(FRAC_LOW, k_word[15:0]);
    write(FRAC_HIGH, 16'(k_word[19:16]));
    write(CTRL, control);
  endtask

  // Commits K at N_int 15 and checks whether the user's word learns.
  task automatic learn_at(input int k_word, input bit learns, input string what);
    commit_word(15, k_word);
    cycles(8);
    check(dut.learn == learns && dut.fb_learn == learns, what);
  endtask

  // Entries of the offset table that move over the given cycles.
  task automatic table_moves(input int count, output int moved);
    int entries [8];
    foreach (entries[i]) entries[i] = dut.fraction.offsets.entry[i];
    cycles(count);
    moved = 0;
    foreach (entries[i]) if (dut.fraction.offsets.entry[i] != entries[i]) moved++;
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

  // LEARNING PHASES
  // Every stretch of one {calibration, learn, coarse} value and its length
  // in reference cycles, and the detector's arming during calibration.
  logic [2:0] phase_words [$];
  int phase_lengths [$];
  logic [2:0] phase_now = '0;
  int phase_length = 0;
  int armed_in_calibration = 0;
  int calibration_starts = 0;
  always @(negedge ref_clk) begin
    if ({dut.calibration, dut.learn, dut.coarse} != phase_now) begin
      if (dut.calibration && !phase_now[2]) calibration_starts++;
      phase_words.push_back(phase_now);
      phase_lengths.push_back(phase_length);
      phase_now = {dut.calibration, dut.learn, dut.coarse};
      phase_length = 0;
    end
    phase_length++;
    if (dut.calibration && (dut.arm || hold || !dut.run)) armed_in_calibration++;
  end

  // Index of the first stretch of the given value, -1 if none.
  function automatic int first_stretch(input logic [2:0] word);
    int index = -1;
    foreach (phase_words[i])
      if (phase_words[i] == word && index < 0) index = i;
    return index;
  endfunction

  // PUMP CODE
  // Cycles of the foreground learning whose pump code is not a quarter of
  // the trimmed code (at least 1), and cycles of a manual start whose code
  // is not TRIM.
  int learn_codes = 0, learn_code_misses = 0, manual_code_misses = 0;
  always @(negedge ref_clk) begin
    if (dut.calibration) begin
      learn_codes++;
      if (int'(trim) != (dut.control.code < 4 ? 1 : int'(dut.control.code) / 4)) learn_code_misses++;
    end
    if (dut.manual && dut.control.pump_enable && trim != dut.trim_manual) manual_code_misses++;
  end

  int now = 0;
  always @(posedge ref_clk) now++;

  int since_calibration = 0;
  always @(negedge ref_clk) since_calibration = dut.calibration ? 0 : since_calibration + 1;

  int band_counts = 0;
  always @(posedge ref_clk)
    if (dut.control.state == dut.control.BAND_SETTLE && dut.control.timer == 0) band_counts++;

  // Causes of a loss of lock, taken in the cycle before the detector drops it.
  int losses_by_slip = 0, losses_by_watchdog = 0;
  always @(negedge ref_clk) if (dut.arm && dut.detector.locked) begin
    if (dut.detector.slipping) losses_by_slip++;
    if (dut.detector.stalled || (dut.detector.watch_cycle == 31 && dut.detector.miscount)) losses_by_watchdog++;
  end

  // TRIM RECORD
  // Every trim's inputs and result, for a check of its arithmetic.
  int trim_half, trim_down, trim_up, trim_second;
  logic dividing = 1'b0;
  always @(posedge ref_clk) begin
    if (dut.control.state == dut.control.TRIM_PRODUCT) begin
      trim_half = int'(dut.control.half);
      trim_down = int'(dut.control.count_down);
      trim_up = trim_down + int'(dut.control.measured);
      trim_second = int'(dut.control.second);
    end
    #1;
    if (dividing && dut.control.state != dut.control.TRIM_DIVIDE)
      $display("trim nint %0d k %0d half %0d down %0d up %0d second %0d code %0d fail %0d", dut.nint, dut.k_word,
               trim_half, trim_down, trim_up, trim_second, dut.control.code, dut.control.state == dut.control.FAIL);
    dividing = dut.control.state == dut.control.TRIM_DIVIDE;
  end

  int locks_by_static = 0;
  always @(negedge ref_clk) if (dut.arm && !dut.detector.locked && dut.detector.static_phase) locks_by_static++;

  int integer_words [2] = '{12, 16};
  int sweep_nint [6] = '{10, 10, 12, 13, 15, 16};
  int sweep_k [6] = '{0, 524287, 0, 314572, 734001, 0};
  real sweep_gain [9] = '{-300.0, 0.0, 40.0, 150.0, 400.0, 750.0, 1100.0, 1600.0, 2400.0};

  bit trace = 1'b0;
  always @(dut.control.state) if (trace)
    #0 $display("%0t state %0d timer %0d code %0d band %0d", $time, dut.control.state, dut.control.timer,
             dut.control.code, band);

  // CASES
  initial begin
    logic [15:0] value;
    bit reached;
    int learning, index;
    learning = dut.control.LEARN_COARSE_CYCLES + dut.control.LEARN_FINE_CYCLES;
    accepted_nint.push_back(12);
    accepted_k.push_back(0);
    if (!$value$plusargs("case=%s", name)) name = "calibrate";
    trace = $test$plusargs("trace");
    reset();

    if (name == "calibrate") begin
        write(TRIM, 16'd63);                     // the trim starts from 24 whatever was written
        commit_word(15, 1027602);
        write(CTRL, 16'b00111);                  // enable, calibrate, auto_recal
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "calibration reaches lock");
        check(lock && !hold && trim != 0 && dut.run, "lock, hold released, loop running");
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
        // With the divider stalled there is no fb_clk, so the word waits.
        stall = 1'b1;
        commit_word(15, 'h0FFFF);
        cycles(20);
        read(STATUS, value);
        check(value[5] && dut.fb_nint == 12 && dut.fb_k_word == 0, "word pending without fb_clk");
        stall = 1'b0;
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
        // A held sign with an exact edge count is a static phase, which
        // locks, so the ring runs 2% fast as well.
        late_stuck = 1'b1;
        slip = 0.02;
        commit_word(15, 1027602);
        write(CTRL, 16'b00011);
        wait_state(dut.control.FAIL, 20000 + learning, reached);
        check(reached, "lock wait gives up");
        check(band_searches == 4, $sformatf("band search ran %0d times, 4", band_searches));
        check(calibration_starts == 1, $sformatf("the table learnt once (%0d times)", calibration_starts));
        read(STATUS, value);
        check(value[2] && !value[1] && !value[0], "cal_fail set");
        cycles(100);
        check(hold && trim == 0 && !force_up && !force_down && !dut.run && !lock,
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
        check(hold && trim == 0 && !dut.run, "quiet hold");
    end else if (name == "stall") begin
        commit_word(15, 1027602);
        write(CTRL, 16'b00111);
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "locked before the stall");
        stall = 1'b1;
        wait_state(dut.control.BAND_SETTLE, 200, reached);
        check(reached && hold, "stall: band search again with C1 held");
        stall = 1'b0;
        read(STATUS, value);
        check(value[4] && !value[0], "lost_lock set");
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached, "relock after the stall");
        check(calibration_starts == 1, "the table is kept through the recalibration");
        read(STATUS, value);
        check(value[4], "lost_lock stays set");
        write(STATUS, 16'b10000);
        read(STATUS, value);
        check(!value[4] && value[0], "lost_lock cleared by writing 1");
    end else if (name == "miscount") begin
        commit_word(14, 300000);
        write(CTRL, 16'b00011);                  // no auto_recal
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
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
        check(reached && value[2] && hold && trim == 0, "trim into a stall: cal_fail, quiet hold");
    end else if (name == "manual") begin
        write(BAND, 16'd5);
        write(TRIM, 16'd33);
        commit_word(11, 7);
        write(CTRL, 16'b01011);                  // enable, calibrate, manual
        wait_state(dut.control.LOCKED, 3000 + learning, reached);
        check(reached, "manual start locks");
        check(band == 5 && trim == 33 && force_sequence.size() == 0 && band_searches == 0,
              "manual band and trim, no search, no forcing");
        check(calibration_starts == 0 && manual_code_misses == 0,
              $sformatf("no learning, code 33 throughout (%0d cycles off)", manual_code_misses));
        check(now < 3000, $sformatf("locked %0d cycles after reset, with no learning", now));
        read(BAND, value);
        check(value == 5, "BAND reads the band in use");
    end else if (name == "integer") begin
        logic [5:0] held;
        int moves;
        commit_word(15, 943716);                 // 15.9
        write(CTRL, 16'b00111);
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "locked at 15.9");
        cycles(100);
        commit_word(16, 0);
        cycles(20);                              // crossing and the 7-edge pipeline
        @(posedge fb_clk) held = d;
        moves = 0;
        repeat (200) @(posedge fb_clk) if (d != held) moves++;
        check(moves == 0 && n == 16, $sformatf("N = 16.0: d held at %0d (%0d moves)", held, moves));
        check(!dut.learn && dut.control.state == dut.control.LOCKED, "K = 0: table held");
        cycles(1000);
        check(lock && late && dut.control.state == dut.control.LOCKED && losses_by_slip == 0,
              "N = 16.0, sign held late for 1000 cycles: lock holds");
        commit_word(15, 943716);
        cycles(400);
        read(STATUS, value);
        check(value[0] && !value[4], "15.9, 16.0, 15.9 without lost_lock");
    end else if (name == "integer_start") begin
        int start, static_locks;
        foreach (integer_words[i]) begin
          if (i > 0) reset();
          static_locks = locks_by_static;
          commit_word(integer_words[i], 0);
          write(CTRL, 16'b00111);
          start = now;
          wait_state(dut.control.LOCKED, 5000 + learning, reached);
          check(reached && locks_by_static == static_locks + 1,
                $sformatf("cold start at %0d.0 locks on the static phase after %0d cycles", integer_words[i],
                          now - start));
          cycles(2000);
          read(STATUS, value);
          check(value[0] && value[1] && !value[4] && late, $sformatf("%0d.0: lock holds with the sign held late",
                                                                     integer_words[i]));
        end

        // A slip at an integer word: the ring 1.5% slow from lock.
        slip = -0.015;
        start = now;
        wait_state(dut.control.BAND_SETTLE, 1000, reached);
        check(reached && hold && losses_by_slip == 1 && losses_by_watchdog == 0,
              $sformatf("16.0, ring 1.5%% slow: lost by the sign after %0d cycles, recalibrating", now - start));
        slip = 0.0;
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached && locks_by_static == 3, "relock at 16.0 on the static phase");
        check(foreign_words == 0, "feedback side saw only accepted words");
    end else if (name == "trim_sweep") begin
        // Cold starts at every sweep word and ring gain, each up to the end
        // of its second trim. A negative gain makes the difference negative.
        int starts, ends;
        starts = 0;
        ends = 0;
        foreach (sweep_nint[i]) foreach (sweep_gain[j]) begin
          reset();
          kvco_mhz_per_v = sweep_gain[j];
          commit_word(sweep_nint[i], sweep_k[i]);
          write(CTRL, 16'b00011);
          starts++;
          reached = 1'b0;
          for (int cycle = 0; cycle < 5000 && !reached; cycle++) begin
            @(posedge ref_clk);
            reached = dut.control.state == dut.control.LEARN_COARSE || dut.control.state == dut.control.FAIL;
          end
          if (reached) ends++;
        end
        check(ends == starts, $sformatf("%0d of %0d starts ended their trim", ends, starts));
    end else if (name == "strobe") begin
        int counts;
        commit_word(14, 300000);
        write(CTRL, 16'b00111);
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "locked at 14.29");
        counts = band_counts;

        // A small step committed alone.
        commit_word(14, 310000);
        cycles(20);
        read(CTRL, value);
        check(value[0] && value[2] && !value[3], $sformatf("CTRL = 0x10 keeps enable and auto_recal (%b)",
                                                             value[3:0]));
        check(dut.fb_nint == 14 && dut.fb_k_word == 310000, "CTRL = 0x10 commits the word");
        cycles(300);
        check(dut.control.state == dut.control.LOCKED && lock && band_counts == counts,
              "no calibration, lock holds");

        // A rate change committed with a calibration.
        commit_word(15, 500000, 16'h12);
        cycles(2);
        check(dut.control.state != dut.control.LOCKED && !lock, "CTRL = 0x12 starts a calibration");
        check(dut.nint == 15 && dut.k_word == 500000, "CTRL = 0x12 commits the word");
        wait_state(dut.control.LOCKED, 5000, reached);
        read(CTRL, value);
        check(reached && value[0] && value[2], "relocked, enable and auto_recal kept");

        // A refused word starts no calibration either.
        counts = band_counts;
        write(NINT, 16'd9);
        write(CTRL, 16'h12);
        cycles(200);
        read(STATUS, value);
        check(value[3] && dut.nint == 15 && dut.control.state == dut.control.LOCKED && band_counts == counts,
              "refused word with calibrate: config_error, nothing changes");
        check(foreign_words == 0, "feedback side saw only accepted words");
    end else if (name == "slip") begin
        int start;
        commit_word(14, 300000);
        write(CTRL, 16'b00011);                  // no auto_recal
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "locked before the slip");
        cycles(300);
        check(lock && losses_by_slip == 0, "random signs keep lock");

        slip = -0.015;
        start = now;
        wait_state(dut.control.TRACK, 1000, reached);
        $display("lost %0d cycles after the ring fell 1.5%% slow", now - start);
        check(reached && !lock, "ring 1.5% slow: lock lost");
        check(losses_by_slip == 1 && losses_by_watchdog == 0,
              $sformatf("lost by the held sign (%0d), not by the watchdog (%0d)", losses_by_slip,
                        losses_by_watchdog));
        read(STATUS, value);
        check(value[4] && !value[0], "lost_lock set");

        slip = 0.0;
        wait_state(dut.control.LOCKED, 1000, reached);
        check(reached, "lock again once the ring is back");
        write(CTRL, 16'b00101);                  // enable, auto_recal
        cycles(200);
        slip = -0.015;
        wait_state(dut.control.BAND_SETTLE, 1000, reached);
        check(reached && hold && losses_by_slip == 2, "with auto_recal the loss starts a calibration, C1 held");
        slip = 0.0;
        wait_state(dut.control.LOCKED, 5000, reached);
        check(reached && calibration_starts == 1, "relock, table kept");
    end else if (name == "learning") begin
        int coarse_index, fine_index;
        commit_word(12, 100000);
        write(CTRL, 16'b00011);
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "cold start reaches lock");
        coarse_index = first_stretch(3'b111);
        fine_index = first_stretch(3'b110);
        check(coarse_index > 0 && phase_lengths[coarse_index] == dut.control.LEARN_COARSE_CYCLES
              && phase_words[coarse_index - 1] == 3'b000,
              $sformatf("coarse learning for %0d cycles", coarse_index > 0 ? phase_lengths[coarse_index] : 0));
        check(fine_index == coarse_index + 1 && phase_lengths[fine_index] == dut.control.LEARN_FINE_CYCLES,
              $sformatf("then fine learning for %0d cycles", fine_index > 0 ? phase_lengths[fine_index] : 0));
        check(phase_words.size() == fine_index + 1 && phase_now == 3'b000,
              "then the user's word, K = 0.095 M, table held");
        check(armed_in_calibration == 0, "during learning: C1 released, loop running, detector not armed");
        check(since_calibration >= 128 + 1, $sformatf("lock declared %0d cycles after the user's word",
                                                      since_calibration));
        check(calibration_starts == 1 && force_sequence.size() == 4, "one learning, after two trim measurements");
        check(learn_codes == learning && learn_code_misses == 0 && dut.control.code >= 8,
              $sformatf("pump at a quarter of code %0d while learning (%0d of %0d cycles off)", dut.control.code,
                        learn_code_misses, learn_codes));
        check(trim == dut.control.code, $sformatf("pump at code %0d after the learning", trim));

        // A calibration while locked keeps the table.
        write(CTRL, 16'b00011);
        cycles(2);
        check(dut.control.state != dut.control.LOCKED, "CTRL calibrate restarts");
        wait_state(dut.control.LOCKED, 3000, reached);
        check(reached && calibration_starts == 1 && phase_words.size() == fine_index + 1,
              "recalibration without learning");
    end else if (name == "learn_gate") begin
        int moved;
        commit_word(15, 104857);                 // K = 0.1 M
        write(CTRL, 16'b00011);
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        check(reached, "locked at K = 0.1 M");
        table_moves(1000, moved);
        check(!dut.learn && !dut.fb_learn && moved == 0, $sformatf("K = 0.1 M: table held (%0d moved)", moved));

        learn_at(324000, 1'b1, "K = 0.309 M: table learns");
        table_moves(2000, moved);
        check(moved > 0, $sformatf("K = 0.309 M: %0d entries moved", moved));
        learn_at(524287, 1'b1, "K = 0.5 M: table learns");

        // Edges of 0.2 M and 0.8 M.
        learn_at(209714, 1'b0, "K = 209714, below 0.2 M: held");
        learn_at(209715, 1'b1, "K = 209715, above 0.2 M: learns");
        learn_at(838858, 1'b1, "K = 838858, below 0.8 M: learns");
        learn_at(838859, 1'b0, "K = 838859, above 0.8 M: held");
    end else if (name == "relock") begin
        int start, searches, counts, forced, code_before, predicted;
        commit_word(10, 524287);                 // 10.5
        write(CTRL, 16'b00111);
        wait_state(dut.control.LOCKED, 5000 + learning, reached);
        // 525 MHz: band 13 (534 MHz) is the nearest.
        check(reached && band == 13, $sformatf("locked at 10.5 in band %0d, 13", band));
        cycles(100);
        searches = band_searches;
        counts = band_counts;
        forced = force_sequence.size();
        code_before = int'(trim);

        commit_word(15, 734001, 16'h12);        // 15.7
        start = now;
        wait_state(dut.control.BAND_SETTLE, 100, reached);
        predicted = int'(dut.control.probe);
        wait_state(dut.control.LOCKED, 3000, reached);
        $display("relock in %0d reference cycles: %0d band counts, predicted band %0d, band %0d, trim %0d to %0d",
                 now - start, band_counts - counts, predicted, band, code_before, trim);
        check(reached, "relock at 15.7");
        // 785 MHz: band 2 (776 MHz) is the nearest.
        check(band == 2, $sformatf("band %0d, 2", band));
        check(band_searches == searches && predicted >= 1 && predicted <= 3,
              $sformatf("search from the predicted band %0d, not from 8", predicted));
        check(band_counts - counts <= 3, $sformatf("%0d band counts", band_counts - counts));
        check(force_sequence.size() == forced + 2 && force_sequence[forced] == -((code_before + 1) / 2)
              && force_sequence[forced + 1] == (code_before + 1) / 2,
              {"one trim measurement at half the code in use:", forces()});
        // The code scales with N: about 1.5 times the code at 10.5.
        check(trim >= 6'((code_before * 3 + 1) / 2 - 2) && trim <= 6'((code_before * 3 + 1) / 2 + 2),
              $sformatf("trim %0d from %0d", trim, code_before));
        check(calibration_starts == 1, "table kept");
        check(now - start < 1000, "relock within 1000 reference cycles (20 us)");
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
