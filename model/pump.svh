class Pump;
  real unit_a;                  // Icp = T unit_a
  real up_scale;
  real down_scale;

  function new(ModelParams p);
    unit_a = p.get("pump.unit_a");
    up_scale = p.get("pump.up_scale");
    down_scale = p.get("pump.down_scale");
  endfunction

  // A force mode steers the code's whole current, and force down wins, as
  // in the circuit. The sequencer sets the half code itself.
  function real current(int trim, bit up, bit down, bit force_up, bit force_down);
    real icp;
    icp = trim * unit_a;
    if (force_down) return -icp * down_scale;
    if (force_up) return icp * up_scale;
    return icp * ((up ? up_scale : 0.0) - (down ? down_scale : 0.0));
  endfunction
endclass
