class Regulator;
  real gain;                    // V_reg / V_ctrl at V_mid
  real pole_hz;

  function new(ModelParams p);
    gain = p.get("regulator.gain");
    pole_hz = p.get("regulator.pole_hz");
  endfunction

  // dV_reg/dt = 2 pi f_p (gain v3 - V_reg), and q integrates V_reg for the ring's phase
  function void stamp(StateSpace s);
    real w;
    w = 2.0 * 3.141592653589793 * pole_hz;
    s.a[VREG][V3] = w * gain;
    s.a[VREG][VREG] = -w;
    s.a[Q][VREG] = 1.0;
  endfunction
endclass
