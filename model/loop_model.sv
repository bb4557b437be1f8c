// Real-number loop around the product's fraction logic, advanced from event to event.
`timescale 1ns/1fs

module loop_model;
  import loop_model_pkg::*;

  // LOGIC
  logic        fb_clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  nint = 5'd15;
  logic [19:0] k_word = '0;
  logic signed [9:0] offset = '0;
  logic [4:0]  n;
  logic [5:0]  d;
  logic        saturated;
  logic signed [24:0] e_units;

  retimer_word #(.N(20), .A(3)) word (
    .fb_clk(fb_clk),
    .rst_n(rst_n),
    .nint(nint),
    .k_word(k_word),
    .offset(offset),
    .n(n),
    .d(d),
    .saturated(saturated),
    .e_units(e_units)
  );

  // CHECKS
  logic       retimed = 1'b0;
  logic       capture = 1'b0;
  logic       retimer_busy = 1'b0;
  logic [5:0] d_in_use = 6'd16;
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
  string params_path, out_path, words_path;
  int  cycles, trim, band, k_start, k_after, switch_cycle, nint_start, nint_after;
  real v_preset, phase_offset;

  // EVENT STATE
  typedef enum int {REFERENCE, SAMPLE, RESET, FEEDBACK, RETIMED} event_kind;
  real t;
  real period, t_reference0, t_reference_next, t_sample_next, t_reference_last;
  real t_feedback, t_retimed, t_retimed_last;
  bit  feedback_pending, retimed_pending, divider_armed, retimed_armed;
  real divider_target, retimed_target, count_start;
  int  reference_count, sample_count;
  int  fd, words_fd;
  bit  late;
  int  n_captured;

  function automatic void drive_pump();
    plant.drive(pump.current(trim, pfd.up, pfd.down, 1'b0, 1'b0), 1'b0);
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
    if (!$value$plusargs("band=%d", band)) $fatal(1, "+band= missing");
    if (!$value$plusargs("trim=%d", trim)) $fatal(1, "+trim= missing");
    if (!$value$plusargs("vctrl=%f", v_preset)) $fatal(1, "+vctrl= missing");
    if (!$value$plusargs("phase=%f", phase_offset)) $fatal(1, "+phase= missing");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "+vdd= missing");
    if (!$value$plusargs("k_after=%d", k_after)) k_after = k_start;
    if (!$value$plusargs("nint_after=%d", nint_after)) nint_after = nint_start;
    if (!$value$plusargs("switch=%d", switch_cycle)) switch_cycle = -1;

    params = new(params_path);
    pump = new(params);
    pfd = new(params);
    plant = new(params);
    divider = new(params, plant.ring);
    plant.ring.band = band;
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
    // The logic's first cycle after reset is its pipeline fill (modulus
    // NINT, D = 16), so the first reference edge is placed against the
    // second retimed edge, late by the phase offset, and the PFD ignores
    // the retimed edge before it.
    nint = 5'(nint_start);
    k_word = 20'(k_start);
    plant.preset(v_preset, -0.5);
    t = 0.0;
    t_reference0 = (nint_start + 2.5) / plant.frequency() + divider.retimed_delay(16) - phase_offset;
    t_reference_next = t_reference0;
    t_sample_next = t_reference0 + 0.5 * period;
    t_reference_last = -1.0;
    t_retimed_last = -1.0;
    count_start = 0.0;
    divider_target = 0.0;
    divider_armed = 1'b1;
    retimed_armed = 1'b0;
    drive_pump();
    rst_n = 1'b0;
    #0.001 rst_n = 1'b1;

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
          ref_clk = 1'b1;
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
          v_ctrl_now = plant.v_ctrl();
          $fwrite(fd, "%0d %.17e %.17e %.9e %.9e %.9e %0d %0d %0d\n", sample_count, t, plant.theta,
                  plant.v_ctrl(), plant.s.x[V1], t_retimed_last - t_reference_last, late, d_in_use,
                  n_captured);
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
    $finish;
  end

endmodule
