// Known-answer stimulus of every model block, printed for the tests to compare with their equations.
`timescale 1ns/1fs

module block_tb;
  import loop_model_pkg::*;

  ModelParams params;
  Pump pump;
  Pfd pfd;
  Plant plant;
  DividerRetimer divider;
  string params_path, out_path;
  int fd;

  initial begin
    real v, t_late;
    bit late;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params= missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out= missing");
    params = new(params_path);
    pump = new(params);
    pfd = new(params);
    plant = new(params);
    divider = new(params, plant.ring);
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out_path);

    // PUMP
    for (int trim = 1; trim < 64; trim++)
      $fwrite(fd, "pump %0d %.17e %.17e %.17e %.17e %.17e %.17e\n", trim,
              pump.current(trim, 1'b1, 1'b0, 1'b0, 1'b0), pump.current(trim, 1'b0, 1'b1, 1'b0, 1'b0),
              pump.current(trim, 1'b1, 1'b1, 1'b0, 1'b0), pump.current(trim, 1'b0, 1'b0, 1'b1, 1'b0),
              pump.current(trim, 1'b0, 1'b0, 1'b0, 1'b1), pump.current(trim, 1'b0, 1'b0, 1'b1, 1'b1));

    // PFD
    // Reference at 0, feedback 100 ps later; then feedback alone 300 ps before the next reference.
    pfd.reference_edge(0.0);
    $fwrite(fd, "pfd_after_reference %0d %0d %0d\n", pfd.up, pfd.down, pfd.reset_pending);
    late = pfd.feedback_edge(100e-12);
    $fwrite(fd, "pfd_after_feedback %0d %0d %0d %.17e %0d\n", pfd.up, pfd.down, pfd.reset_pending,
            pfd.reset_time, late);
    pfd.reset();
    late = pfd.feedback_edge(pfd.period - 300e-12);
    $fwrite(fd, "pfd_early %0d %0d %0d %0d\n", pfd.up, pfd.down, pfd.reset_pending, late);
    pfd.reset();
    for (int step = -10; step <= 10; step++) begin
      t_late = 2.0 * pfd.period + step * 10e-12;
      pfd.reset();
      pfd.reference_edge(2.0 * pfd.period);
      late = pfd.feedback_edge(t_late);
      $fwrite(fd, "sampler %.17e %0d\n", t_late - 2.0 * pfd.period, late);
    end

    // FILTER AND REGULATOR
    // From a known state, with a constant pump current, then with the hold closed.
    plant.ring.band = 5;
    plant.preset(0.8, 0.0);
    plant.s.x[V2] = 0.9;
    plant.s.x[V3] = 0.7;
    plant.s.x[VREG] = 0.95;
    plant.drive(10e-6, 1'b0);
    for (int i = 0; i < 4; i++) begin
      plant.advance(1e-9 * (i + 1));
      $fwrite(fd, "plant_pump %.17e %.17e %.17e %.17e %.17e\n", plant.s.x[V1], plant.s.x[V2],
              plant.s.x[V3], plant.s.x[VREG], plant.theta);
    end
    plant.drive(0.0, 1'b1);
    for (int i = 0; i < 4; i++) begin
      plant.advance(5e-9);
      $fwrite(fd, "plant_hold %.17e %.17e %.17e %.17e %.17e\n", plant.s.x[V1], plant.s.x[V2],
              plant.s.x[V3], plant.s.x[VREG], plant.theta);
    end

    // RING
    for (int band = 0; band < 16; band++) begin
      plant.ring.band = band;
      for (int i = 0; i <= 40; i++) begin
        v = 0.4 + i * 0.025;
        $fwrite(fd, "ring %0d %.17e %.17e\n", band, v, plant.ring.frequency(v * plant.ring.gain));
      end
    end

    // DIVIDER AND RETIMER
    for (int d = 0; d < 36; d++)
      $fwrite(fd, "retimer %0d %.17e %.17e\n", d, divider.retimed_phase(100.0, d), divider.retimed_delay(d));

    $fclose(fd);
    $finish;
  end

endmodule
