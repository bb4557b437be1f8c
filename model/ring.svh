class Ring;
  localparam int BANDS = 16;
  localparam int POINTS = 64;

  real gain;                    // the table is taken against V_ctrl through the regulator
  int  points [BANDS];
  real vctrl [BANDS][POINTS];
  real frequency_hz [BANDS][POINTS];
  real tap_error [8];
  int  band;
  real scale = 1.0;             // fault injection, set by +ring_scale

  function new(ModelParams p);
    gain = p.get("regulator.gain");
    for (int b = 0; b < BANDS; b++) begin
      points[b] = int'(p.get($sformatf("ring.points.%0d", b)));
      if (points[b] < 2 || points[b] > POINTS) $fatal(1, "band %0d has %0d table points", b, points[b]);
      for (int i = 0; i < points[b]; i++) begin
        vctrl[b][i] = p.get($sformatf("ring.vctrl_v.%0d.%0d", b, i));
        frequency_hz[b][i] = p.get($sformatf("ring.f_hz.%0d.%0d", b, i));
        if (i > 0 && vctrl[b][i] <= vctrl[b][i-1]) $fatal(1, "band %0d table not rising in V_ctrl", b);
      end
    end
    for (int i = 0; i < 8; i++) tap_error[i] = p.get($sformatf("ring.tap_error_s.%0d", i));
  endfunction

  // TABLE SEGMENT
  // Beyond the table the end segments are extended.
  function void segment(real v, output real f_at, output real slope, output real v_at);
    int i;
    i = 0;
    while (i < points[band] - 2 && v > vctrl[band][i+1]) i++;
    v_at = vctrl[band][i];
    f_at = frequency_hz[band][i];
    slope = (frequency_hz[band][i+1] - f_at) / (vctrl[band][i+1] - v_at);
  endfunction

  function real frequency(real v_reg);
    real f_at, slope, v_at;
    segment(v_reg / gain, f_at, slope, v_at);
    return scale * (f_at + slope * (v_reg / gain - v_at));
  endfunction

  // Phase gained in dt, in periods. f is linear in V_reg inside a segment, so
  // the integral of V_reg over the interval gives the phase exactly; the
  // segment is that of the interval's mean V_reg.
  function real phase_gain(real dt, real v_reg_integral);
    real f_at, slope, v_at;
    if (dt <= 0.0) return 0.0;
    segment(v_reg_integral / dt / gain, f_at, slope, v_at);
    return scale * ((f_at - slope * v_at) * dt + slope * v_reg_integral / gain);
  endfunction
endclass
