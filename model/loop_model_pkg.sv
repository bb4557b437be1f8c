package loop_model_pkg;
  `include "model_params.svh"
  `include "state_space.svh"
  `include "pump.svh"
  `include "pfd.svh"
  `include "loop_filter.svh"
  `include "regulator.svh"
  `include "ring.svh"
  `include "plant.svh"
  `include "divider_retimer.svh"
endpackage
