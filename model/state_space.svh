// STATE INDICES
localparam int V1 = 0;          // C1 node
localparam int V2 = 1;          // V_ctrl, the pump node
localparam int V3 = 2;          // C3, the regulator's reference
localparam int VREG = 3;
localparam int Q = 4;           // integral of V_reg since the last event
localparam int ONE = 5;         // constant input
localparam int SIZE = 6;

class StateSpace;
  real a [SIZE][SIZE];
  real x [SIZE];
  real y [SIZE];                // x propagated by the last call
  real e [SIZE][SIZE];
  real term [SIZE][SIZE];
  real product [SIZE][SIZE];

  function new();
    foreach (a[i, j]) a[i][j] = 0.0;
    foreach (x[i]) x[i] = 0.0;
    x[ONE] = 1.0;
  endfunction

  // y = exp(A dt) x, by scaling and squaring of a Taylor series of order 12.
  // The input sits in the augmented column, so the step is exact for a
  // constant pump current.
  function void propagate(real dt);
    real norm, row, scale;
    int squarings;

    norm = 0.0;
    for (int i = 0; i < SIZE; i++) begin
      row = 0.0;
      for (int j = 0; j < SIZE; j++) row += (a[i][j] < 0.0 ? -a[i][j] : a[i][j]);
      if (row > norm) norm = row;
    end
    norm *= dt;
    squarings = 0;
    scale = dt;
    while (norm > 0.25) begin
      norm /= 2.0;
      scale /= 2.0;
      squarings++;
    end

    foreach (e[i, j]) e[i][j] = (i == j) ? 1.0 : 0.0;
    for (int order = 12; order >= 1; order--) begin
      foreach (term[i, j]) begin
        term[i][j] = 0.0;
        for (int k = 0; k < SIZE; k++) term[i][j] += a[i][k] * e[k][j];
        term[i][j] *= scale / order;
      end
      foreach (e[i, j]) e[i][j] = term[i][j] + ((i == j) ? 1.0 : 0.0);
    end

    repeat (squarings) begin
      foreach (product[i, j]) begin
        product[i][j] = 0.0;
        for (int k = 0; k < SIZE; k++) product[i][j] += e[i][k] * e[k][j];
      end
      e = product;
    end

    for (int i = 0; i < SIZE; i++) begin
      y[i] = 0.0;
      for (int j = 0; j < SIZE; j++) y[i] += e[i][j] * x[j];
    end
  endfunction
endclass
