// Complex bandpass biquad of the Nelif model, two integrators a branch with cross-coupling.
`timescale 1ns / 1fs

module nelif_filter_model #(
    // Fourth-order Runge-Kutta at 5 ns turns 0.06 rad a step at 2 MHz, where
    // its frequency error is below 1e-6, and the input taken as linear across
    // a step loses 0.03% of a 2 MHz tone. One code step is 0.75%.
    parameter real STEP_NS = 5.0
) (
    input  real in_i,
    input  real in_q,
    input  real centre_hz,
    input  real f0_hz,
    input  real q,
    input  real gain,
    output real out_i,
    output real out_q
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // Node 1 and node 2 of each branch, and the input at the last step
  real node1_i = 0.0, node1_q = 0.0, node2_i = 0.0, node2_q = 0.0;
  real last_i = 0.0, last_q = 0.0;

  assign out_i = node2_i;
  assign out_q = node2_q;

  // INTEGRATORS
  // The lowpass prototype in each branch (input gm1, damping gmQ, feedback
  // gm2, forward gm3), moved up to centre_hz by the cross terms gmx1 and
  // gmx2: negative into I, positive into Q.

  real omega_0, omega_c, damping, input_scale;

  task automatic slopes(input real x_i, x_q, y1_i, y1_q, y2_i, y2_q,
                        output real d1_i, d1_q, d2_i, d2_q);
    d1_i = input_scale * x_i - damping * y1_i - omega_0 * y2_i - omega_c * y1_q;
    d1_q = input_scale * x_q - damping * y1_q - omega_0 * y2_q + omega_c * y1_i;
    d2_i = omega_0 * y1_i - omega_c * y2_q;
    d2_q = omega_0 * y1_q + omega_c * y2_i;
  endtask

  // One Runge-Kutta step with the input linear from start to end
  task automatic runge_kutta(input real start_i, start_q, end_i, end_q,
                             inout real y1_i, y1_q, y2_i, y2_q);
    real mid_i, mid_q, h;
    real a1_i, a1_q, a2_i, a2_q, b1_i, b1_q, b2_i, b2_q;
    real c1_i, c1_q, c2_i, c2_q, e1_i, e1_q, e2_i, e2_q;
    h = STEP_S;
    mid_i = 0.5 * (start_i + end_i);
    mid_q = 0.5 * (start_q + end_q);
    slopes(start_i, start_q, y1_i, y1_q, y2_i, y2_q, a1_i, a1_q, a2_i, a2_q);
    slopes(mid_i, mid_q, y1_i + 0.5 * h * a1_i, y1_q + 0.5 * h * a1_q,
           y2_i + 0.5 * h * a2_i, y2_q + 0.5 * h * a2_q, b1_i, b1_q, b2_i, b2_q);
    slopes(mid_i, mid_q, y1_i + 0.5 * h * b1_i, y1_q + 0.5 * h * b1_q,
           y2_i + 0.5 * h * b2_i, y2_q + 0.5 * h * b2_q, c1_i, c1_q, c2_i, c2_q);
    slopes(end_i, end_q, y1_i + h * c1_i, y1_q + h * c1_q,
           y2_i + h * c2_i, y2_q + h * c2_q, e1_i, e1_q, e2_i, e2_q);
    y1_i = y1_i + h / 6.0 * (a1_i + 2.0 * b1_i + 2.0 * c1_i + e1_i);
    y1_q = y1_q + h / 6.0 * (a1_q + 2.0 * b1_q + 2.0 * c1_q + e1_q);
    y2_i = y2_i + h / 6.0 * (a2_i + 2.0 * b2_i + 2.0 * c2_i + e2_i);
    y2_q = y2_q + h / 6.0 * (a2_q + 2.0 * b2_q + 2.0 * c2_q + e2_q);
  endtask

  // STEP MAP
  // The step is linear in the nodes and the input, so the Runge-Kutta step
  // is run on unit vectors whenever the code moves, and each time step is
  // then one product with the map. In Icarus that is five times faster than
  // running the stages at every step. Columns: node1_i, node1_q, node2_i,
  // node2_q, input at the last step (i, q), input now (i, q).

  real map[4][8];
  bit  active = 0;

  always @(centre_hz, f0_hz, q, gain) begin : build
    real unit[8], y[4];
    active = f0_hz > 0.0 && q > 0.0 && centre_hz > 0.0;
    if (active) begin
      omega_0 = TWO_PI * f0_hz;
      omega_c = TWO_PI * centre_hz;
      damping = omega_0 / q;
      input_scale = gain * omega_0;
      for (int column = 0; column < 8; column++) begin
        for (int index = 0; index < 8; index++) unit[index] = (index == column) ? 1.0 : 0.0;
        y[0] = unit[0];
        y[1] = unit[1];
        y[2] = unit[2];
        y[3] = unit[3];
        runge_kutta(unit[4], unit[5], unit[6], unit[7], y[0], y[1], y[2], y[3]);
        for (int row = 0; row < 4; row++) map[row][column] = y[row];
      end
    end
  end

  // TIME STEP
  // A filter at rest with no input stays at rest, so it sleeps until the
  // input or the code moves, and then steps again on its own grid.

  function automatic bit at_rest();
    return in_i == 0.0 && in_q == 0.0 && last_i == 0.0 && last_q == 0.0
        && node1_i == 0.0 && node1_q == 0.0 && node2_i == 0.0 && node2_q == 0.0;
  endfunction

  initial forever begin : step
    real next1_i, next1_q, next2_i, next2_q;
    if (!active || at_rest()) begin
      @(in_i, in_q, active);
      #(STEP_NS * (1.0 + $floor($realtime / STEP_NS)) - $realtime);
    end else begin
      #(STEP_NS);
    end
    if (active) begin
      next1_i = map[0][0] * node1_i + map[0][1] * node1_q + map[0][2] * node2_i + map[0][3] * node2_q
              + map[0][4] * last_i + map[0][5] * last_q + map[0][6] * in_i + map[0][7] * in_q;
      next1_q = map[1][0] * node1_i + map[1][1] * node1_q + map[1][2] * node2_i + map[1][3] * node2_q
              + map[1][4] * last_i + map[1][5] * last_q + map[1][6] * in_i + map[1][7] * in_q;
      next2_i = map[2][0] * node1_i + map[2][1] * node1_q + map[2][2] * node2_i + map[2][3] * node2_q
              + map[2][4] * last_i + map[2][5] * last_q + map[2][6] * in_i + map[2][7] * in_q;
      next2_q = map[3][0] * node1_i + map[3][1] * node1_q + map[3][2] * node2_i + map[3][3] * node2_q
              + map[3][4] * last_i + map[3][5] * last_q + map[3][6] * in_i + map[3][7] * in_q;
      node1_i = next1_i;
      node1_q = next1_q;
      node2_i = next2_i;
      node2_q = next2_q;
    end
    last_i = in_i;
    last_q = in_q;
  end

endmodule
