// Real-number loop around the product's fraction logic, advanced from event to event.
`timescale 1ns/1fs

module loop_model #(
  parameter bit WHOLE = 1'b0               // bayfrac_logic in place of its fraction path
);
  import loop_model_pkg::*;

  // LOGIC
  // The fraction path alone, as bayfrac_logic wires it, can hand the retimer
  // the first-order requantizer's word instead of its own. The whole logic
  // adds registers, sequencer and lock detector, which set band, trim, hold
  // and the force modes.
  localparam int D_CENTRE = 20;
  localparam logic [2:0] STATUS = 3'd6;
  localparam int FILL_CYCLES = 7;          // divider cycles at NINT after reset

  logic        fb_clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        late = 1'b0;
  logic [4:0]  n;
  logic [5:0]  d;
  logic [3:0]  band_word;
  logic [5:0]  trim_word;
  logic        hold, force_up, force_down, lock;
  logic [2:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  real         table_entry [8];

  // Fraction path settings
  logic [4:0]  nint = 5'd15;
  logic [19:0] k_word = '0;
  logic        first_order = 1'b0;
  logic        calibrate = 1'b0;
  logic        learn = 1'b0;
  logic        coarse = 1'b0;
  logic [7:0][9:0] table_preset = '0;               // 1/1024 period
  logic [3:0]  band_set = '0;
  logic [5:0]  trim_set = '0;

  if (WHOLE) begin : whole
    bayfrac_logic #(.N(20), .A(3)) logic_top (
      .ref_clk(ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
      .reg_rdata(reg_rdata), .lock(lock), .band(band_word), .trim(trim_word), .hold(hold),
      .force_up(force_up), .force_down(force_down), .fb_clk(fb_clk), .late(late), .n(n), .d(d)
    );

    always_comb
      for (int i = 0; i < 8; i++)
        table_entry[i] = real'(logic_top.fraction.offsets.entry[i])
                         / real'(1 << logic_top.fraction.offsets.FRACTION);
  end else begin : fraction
    logic [4:0]  n_path;
    logic [5:0]  d_path, d_first;
    logic [19:0] k_first;
    logic        saturated_first;
    logic signed [33:0] residue_first;

    fraction_path #(.N(20), .A(3)) path (
      .fb_clk(fb_clk), .rst_n(rst_n), .nint(nint), .k_word(k_word), .run(1'b1), .calibration(1'b0),
      .learn(learn), .coarse(coarse), .late(late), .table_preset(table_preset), .n(n_path), .d(d_path)
    );

    // The first-order requantizer takes the path's own y, so it starts a
    // clock before that y turns valid, as its pipeline fill expects. It has
    // no table.
    assign k_first = path.y_valid || path.y_delay_valid[0] ? k_word : '0;

    requantizer_first #(.N(20), .A(3)) first (
      .clk(fb_clk), .rst_n(rst_n), .k_word(k_first), .y(path.y), .offset('0),
      .d(d_first), .residue(residue_first), .saturated(saturated_first)
    );

    assign n = n_path;
    assign d = first_order ? d_first : d_path;

    assign band_word = band_set;
    assign trim_word = trim_set;
    assign hold = 1'b0;
    assign force_up = 1'b0;
    assign force_down = 1'b0;
    assign lock = 1'b0;
    assign reg_rdata = '0;

    always_comb
      for (int i = 0; i < 8; i++)
        table_entry[i] = real'(path.offsets.entry[i]) / real'(1 << path.offsets.FRACTION);
  end

  // CHECKS
  logic       retimed = 1'b0;
  logic       capture = 1'b0;
  logic       retimer_busy = 1'b0;
  logic [5:0] d_in_use = 6'(D_CENTRE);
  real        v_ctrl_now = 0.0;
  real        vdd = 1.8;

  loop_checks checks (
    .fb_clk(fb_clk),
    .n(n),
    .d(d),
    .capture(capture),
    .retimer_busy(retimer_busy),
    .retimed(retimed),
    .v_ctrl(v_ctrl_now),
    .vdd(vdd)
  );

  // BLOCKS
  ModelParams params;
  Pump pump;
  Pfd pfd;
  Plant plant;
  DividerRetimer divider;

  // RUN SETTINGS
  string params_path, out_path, words_path, writes_path, table_text;
  real preset_value [8];
  int  coarse_cycles;
  int  cycles, trim, band, k_start, k_after, switch_cycle, nint_start, nint_after;
  real v_preset, phase_offset;

  // Faults from their reference cycle, -1 never
  real ring_scale, short_above_hz;
  int  ring_scale_cycle, stall_cycle, reset_cycle;

  // EVENT STATE
  typedef enum int {REFERENCE, SAMPLE, RESET, FEEDBACK, RETIMED} event_kind;
  real t;
  real period, t_reference0, t_reference_next, t_sample_next, t_reference_last;
  real t_feedback, t_retimed, t_retimed_last;
  bit  feedback_pending, retimed_pending, divider_armed, retimed_armed;
  real divider_target, retimed_target, count_start;
  int  reference_count, sample_count;
  int  fd, words_fd, writes_fd;
  int  write_cycle, write_address, write_data;
  bit  write_waiting;
  int  n_captured;

  // The top cell has no pump enable: the PFD drives the pump whenever the
  // code is not zero, in the hold too.
  function automatic void drive_pump();
    plant.ring.band = int'(band_word);
    plant.drive(pump.current(int'(trim_word), pfd.up, pfd.down, force_up, force_down), hold);
  endfunction

  // Register writes, one a reference cycle: "cycle address data" lines.
  function automatic void next_write();
    write_waiting = 1'b0;
    if (writes_fd != 0 && !$feof(writes_fd))
      write_waiting = $fscanf(writes_fd, "%d %d %d\n", write_cycle, write_address, write_data) == 3;
  endfunction

  task automatic wait_until(real when);
    real delay_ns;
    delay_ns = when * 1e9 - $realtime;
    if (delay_ns > 0.0) #(delay_ns);
  endtask

  initial begin : engine
    event_kind kind;
    real t_next, target, phase, dt;
    bit divider_first;

    // SETTINGS
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params= missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out= missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "+cycles= missing");
    if (!$value$plusargs("nint=%d", nint_start)) $fatal(1, "+nint= missing");
    if (!$value$plusargs("k=%d", k_start)) $fatal(1, "+k= missing");
    if (!WHOLE && !$value$plusargs("band=%d", band)) $fatal(1, "+band= missing");
    if (!WHOLE && !$value$plusargs("trim=%d", trim)) $fatal(1, "+trim= missing");
    if (!$value$plusargs("vctrl=%f", v_preset)) $fatal(1, "+vctrl= missing");
    if (!$value$plusargs("phase=%f", phase_offset)) $fatal(1, "+phase= missing");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "+vdd= missing");
    if (!$value$plusargs("k_after=%d", k_after)) k_after = k_start;
    if (!$value$plusargs("nint_after=%d", nint_after)) nint_after = nint_start;
    if (!$value$plusargs("switch=%d", switch_cycle)) switch_cycle = -1;
    first_order = $test$plusargs("first");
    writes_fd = 0;
    if ($value$plusargs("writes=%s", writes_path)) begin
      writes_fd = $fopen(writes_path, "r");
      if (writes_fd == 0) $fatal(1, "cannot read %s", writes_path);
    end
    next_write();
    calibrate = $test$plusargs("calibrate");
    if (!$value$plusargs("ring_scale=%f", ring_scale)) ring_scale = 1.0;
    if (!$value$plusargs("ring_scale_cycle=%d", ring_scale_cycle)) ring_scale_cycle = 0;
    if (!$value$plusargs("stall_cycle=%d", stall_cycle)) stall_cycle = -1;
    if (!$value$plusargs("short_above_hz=%f", short_above_hz)) short_above_hz = -1.0;
    if (!$value$plusargs("reset_cycle=%d", reset_cycle)) reset_cycle = -1;
    if (ring_scale <= 0.0) $fatal(1, "+ring_scale=%f must be positive", ring_scale);

    // TABLE
    // The preset is rounded to whole 1/1024 period. coarse_cycles keeps the
    // coarse step for that many reference cycles.
    if ($value$plusargs("table=%s", table_text)) begin
      if ($sscanf(table_text, "%f,%f,%f,%f,%f,%f,%f,%f", preset_value[0], preset_value[1], preset_value[2],
                  preset_value[3], preset_value[4], preset_value[5], preset_value[6], preset_value[7]) != 8)
        $fatal(1, "+table= needs eight values, not %s", table_text);
      for (int i = 0; i < 8; i++) table_preset[i] = 10'($rtoi(preset_value[i] + (preset_value[i] < 0 ? -0.5 : 0.5)));
    end
    learn = calibrate && !$test$plusargs("freeze");
    if (!$value$plusargs("coarse_cycles=%d", coarse_cycles)) coarse_cycles = 0;
    coarse = coarse_cycles > 0;

    params = new(params_path);
    pump = new(params);
    pfd = new(params);
    plant = new(params);
    divider = new(params, plant.ring);
    band_set = 4'(band);
    trim_set = 6'(trim);
    period = 1.0 / params.get("f_ref_hz");

    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out_path);
    words_fd = 0;
    if ($value$plusargs("words=%s", words_path)) begin
      words_fd = $fopen(words_path, "w");
      if (words_fd == 0) $fatal(1, "cannot write %s", words_path);
    end

    // START
    // The ring starts half a period before the divider's first count ends.
    // The logic's first cycles after reset are its pipeline fill (modulus
    // NINT, D at its centre), so the first reference edge is placed against the
    // last retimed edge of the fill, late by the phase offset, and the PFD
    // ignores the retimed edges before it.
    // Words and controls settle through their assigns and the logic's reset
    // before the ring's frequency is read.
    nint = 5'(nint_start);
    k_word = 20'(k_start);
    // Every flop starts at zero in this two-state simulation, so a domain
    // reset that is low from the start gives no edge. Both clocks therefore
    // run a few edges inside the reset, as the ring and divider do on chip.
    rst_n = 1'b0;
    repeat (4) begin
      #0.001 fb_clk = 1'b1;
      ref_clk = 1'b1;
      #0.001 fb_clk = 1'b0;
      ref_clk = 1'b0;
    end
    #0.001 rst_n = 1'b1;
    #0.001 drive_pump();
    plant.preset(v_preset, -0.5);
    t = 0.0;
    t_reference0 = ((FILL_CYCLES - 1) * nint_start + 0.5 + D_CENTRE / 8.0) / plant.frequency()
                 + divider.retimed_delay(D_CENTRE) - phase_offset;
    t_reference_next = t_reference0;
    t_sample_next = t_reference0 + 0.5 * period;
    t_reference_last = -1.0;
    t_retimed_last = -1.0;
    count_start = 0.0;
    divider_target = 0.0;
    divider_armed = 1'b1;
    retimed_armed = 1'b0;

    while (sample_count < cycles) begin
      // NEXT TIMED EVENT
      t_next = t_reference_next;
      kind = REFERENCE;
      if (t_sample_next < t_next) begin t_next = t_sample_next; kind = SAMPLE; end
      if (pfd.reset_pending && pfd.reset_time < t_next) begin t_next = pfd.reset_time; kind = RESET; end
      if (feedback_pending && t_feedback < t_next) begin t_next = t_feedback; kind = FEEDBACK; end
      if (retimed_pending && t_retimed < t_next) begin t_next = t_retimed; kind = RETIMED; end

      // RING THRESHOLDS BEFORE IT
      target = 1e300;
      divider_first = 1'b0;
      if (retimed_armed) target = retimed_target;
      if (divider_armed && divider_target < target) begin
        target = divider_target;
        divider_first = 1'b1;
      end
      if (target < 1e300) begin
        phase = plant.phase_after(t_next - t);
        if (phase >= target) begin
          dt = plant.crossing(target, t_next - t);
          plant.advance(dt);
          t += dt;
          if (divider_first) begin
            // The divider and the retimer take the words that the logic put
            // out after the previous edge: n sets the cycle that starts here,
            // d moves this edge.
            retimer_busy = retimed_armed || retimed_pending;
            capture = 1'b1;
            n_captured = int'(n);
            d_in_use = d;
            count_start = divider_target;
            divider_target = count_start + n_captured;
            if (short_above_hz > 0.0 && plant.frequency() > short_above_hz) divider_target -= 1.0;
            retimed_target = divider.retimed_phase(count_start, int'(d));
            retimed_armed = 1'b1;
            if (words_fd != 0) $fwrite(words_fd, "%0d %0d\n", n_captured, d);
            feedback_pending = 1'b1;
            t_feedback = t + divider.divider_latency;
            #0.001 capture = 1'b0;
          end else begin
            retimed_armed = 1'b0;
            retimed_pending = 1'b1;
            t_retimed = t + divider.retimed_delay(d_in_use);
          end
          continue;
        end
      end

      plant.advance(t_next - t);
      t = t_next;
      wait_until(t);

      case (kind)
        REFERENCE: begin
          // FAULTS
          // The reset pulse lasts until the middle of its reference cycle.
          if (reference_count == ring_scale_cycle) plant.ring.scale = ring_scale;
          if (reference_count == stall_cycle) divider_armed = 1'b0;
          if (reference_count == reset_cycle) rst_n = 1'b0;

          if (write_waiting && write_cycle == reference_count) begin
            reg_addr = 3'(write_address);
            reg_wdata = 16'(write_data);
            reg_we = 1'b1;
            next_write();
          end
          ref_clk = 1'b1;
          #0.001 reg_we = 1'b0;
          reg_addr = STATUS;
          if (reference_count == coarse_cycles) coarse = 1'b0;
          if (reference_count == switch_cycle) begin
            nint = 5'(nint_after);
            k_word = 20'(k_after);
          end
          pfd.reference_edge(t);
          drive_pump();
          t_reference_last = t;
          reference_count++;
          t_reference_next = t_reference0 + reference_count * period;
        end

        SAMPLE: begin
          ref_clk = 1'b0;
          rst_n = 1'b1;
          v_ctrl_now = plant.v_ctrl();
          $fwrite(fd, "%0d %.17e %.17e %.9e %.9e %.9e %0d %0d %0d", sample_count, t, plant.theta,
                  plant.v_ctrl(), plant.s.x[V1], t_retimed_last - t_reference_last, late, d_in_use,
                  n_captured);
          $fwrite(fd, " %0d %0d %0d %0d %0d", lock, band_word, trim_word, reg_rdata,
                  {force_down, force_up, hold});
          for (int i = 0; i < 8; i++) $fwrite(fd, " %.6f", table_entry[i]);
          $fwrite(fd, "\n");
          sample_count++;
          t_sample_next = t_reference0 + (sample_count + 0.5) * period;
        end

        RESET: begin
          pfd.reset();
          drive_pump();
        end

        FEEDBACK: begin
          feedback_pending = 1'b0;
          fb_clk = 1'b1;
          #0.001 fb_clk = 1'b0;
          if (WHOLE) drive_pump();
        end

        RETIMED: begin
          retimed_pending = 1'b0;
          if (t > t_reference0 - 0.5 * period) begin
            late = pfd.feedback_edge(t);
            drive_pump();
          end
          t_retimed_last = t;
          v_ctrl_now = plant.v_ctrl();
          retimed = 1'b1;
          #0.001 retimed = 1'b0;
        end
      endcase
    end

    $fclose(fd);
    if (words_fd != 0) $fclose(words_fd);
    if (writes_fd != 0) $fclose(writes_fd);
    $finish;
  end

endmodule
