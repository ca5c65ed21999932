// Real-number model of the Nelif macro: filter, oscillator and the tune_ctrl RTL.
`timescale 1ns / 1fs

module nelif_model #(
    parameter real FILTER_STEP_NS = 5.0
) (
    input  real        in_i,
    input  real        in_q,
    output real        out_i,
    output real        out_q,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       test_clk,
    input  logic       test_in,
    input  logic       force_en,
    output logic       osc,
    output logic       test_out,
    output logic       osc_out,
    output logic       lock,
    output logic [6:0] code
);

  real osc_hz, centre_hz, f0_hz, q, gain;

  nelif_table lookup (
      .code     (code),
      .osc_hz   (osc_hz),
      .centre_hz(centre_hz),
      .f0_hz    (f0_hz),
      .q        (q),
      .gain     (gain)
  );

  nelif_osc_model oscillator (
      .osc_hz(osc_hz),
      .osc   (osc)
  );

  nelif_filter_model #(
      .STEP_NS(FILTER_STEP_NS)
  ) filter (
      .in_i     (in_i),
      .in_q     (in_q),
      .centre_hz(centre_hz),
      .f0_hz    (f0_hz),
      .q        (q),
      .gain     (gain),
      .out_i    (out_i),
      .out_q    (out_q)
  );

  tune_ctrl control (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .osc     (osc),
      .test_en (test_en),
      .test_clk(test_clk),
      .test_in (test_in),
      .force_en(force_en),
      .code    (code),
      .test_out(test_out),
      .osc_out (osc_out),
      .lock    (lock)
  );

endmodule
