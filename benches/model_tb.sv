// Model bench top: lock from reset, then the filter's response to tones at the code it locked at.
`timescale 1ns / 1fs

module model_tb;

  localparam real STEP_NS = 5.0;            // filter step, and the pace of the tones
  localparam real WINDOW_NS = 32000.0;      // 32 cycles of clk_ref
  localparam int  WINDOW_LIMIT = 128;
  localparam real RESET_NS = 2250.0;
  localparam real AMPLITUDE = 0.05;         // 100 mVpp differential
  localparam real SETTLE_NS = 4000.0;
  localparam real MEASURE_NS = 1000.0;      // at least; a slow tone takes one whole period
  localparam real COARSE_HZ = 250.0e3;
  localparam real FINE_HZ = 25.0e3;
  localparam real SPAN_HZ = 6.0e6;
  localparam real FINE_SPAN_HZ = 1.5e6;

  real        in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic       clk_ref = 1'b0, rst_n = 1'b0, test_en = 1'b0, test_clk = 1'b0, test_in = 1'b0, force_en = 1'b0;
  logic       osc, test_out, osc_out, lock;
  logic [6:0] code;

  nelif_model #(
      .FILTER_STEP_NS(STEP_NS)
  ) dut (
      .*
  );

  always #500 clk_ref = ~clk_ref;

  // TONE SOURCE
  // Inputs move half a step away from the filter's own steps, so that the
  // filter never reads an input in the step that writes it. Q lags I for a
  // positive frequency (the wanted channel) and leads it for a negative one.

  localparam real TWO_PI = 6.283185307179586;

  bit  tones_on = 0, measuring = 0;
  real frequency = 0.0, tone_start = 0.0, highest, lowest;

  initial begin
    wait (tones_on);
    #(STEP_NS * (1.5 + $floor($realtime / STEP_NS)) - $realtime);
    forever begin
      in_i = AMPLITUDE * $cos(TWO_PI * frequency * ($realtime - tone_start) * 1.0e-9);
      in_q = AMPLITUDE * $sin(TWO_PI * frequency * ($realtime - tone_start) * 1.0e-9);
      if (measuring) begin
        if (out_i > highest) highest = out_i;
        if (out_i < lowest) lowest = out_i;
      end
      #(STEP_NS);
    end
  end

  task automatic tone_gain(input real hz, output real gain);
    real span;
    frequency = hz;
    tone_start = $realtime;
    #(SETTLE_NS);
    span = 1.0e9 / (hz < 0.0 ? -hz : hz);
    if (span < MEASURE_NS) span = MEASURE_NS;
    highest = -1.0e30;
    lowest = 1.0e30;
    measuring = 1;
    #(span);
    measuring = 0;
    gain = (highest - lowest) / (2.0 * AMPLITUDE);
    $display("tone %.1f %.9e", hz, gain);
  endtask

  // LOCK FROM RESET

  real release_time, lock_time;
  int  windows;

  initial begin : run
    real peak_hz, peak_gain, gain, hz, offset;
    int  locked_code;

    #(RESET_NS);
    rst_n = 1'b1;
    release_time = $realtime;
    fork
      wait (lock === 1'b1);
      #(WINDOW_LIMIT * WINDOW_NS + 3000.0);
    join_any
    disable fork;
    if (lock !== 1'b1) begin
      $display("lock_windows %0d", WINDOW_LIMIT);
      $display("locked 0");
      $display("end");
      $finish(0);
    end
    lock_time = $realtime;
    windows = $rtoi(((lock_time - release_time) / WINDOW_NS));
    #1;
    locked_code = code;
    $display("lock_windows %0d", windows);
    $display("locked 1");
    $display("locked_code %0d", locked_code);

    // Code frozen through the test port
    test_en = 1'b1;
    #(4000.0);
    if (code !== locked_code) $fatal(1, "model_tb: code moved from %0d to %0d before it froze", locked_code, code);

    // Coarse sweep for the peak, then a fine one around it
    tones_on = 1;
    peak_gain = -1.0;
    peak_hz = 0.0;
    for (hz = -SPAN_HZ + COARSE_HZ / 2.0; hz < SPAN_HZ; hz = hz + COARSE_HZ) begin
      tone_gain(hz, gain);
      if (gain > peak_gain) begin
        peak_gain = gain;
        peak_hz = hz;
      end
    end
    for (int step = -$rtoi(FINE_SPAN_HZ / FINE_HZ); step <= $rtoi(FINE_SPAN_HZ / FINE_HZ); step++) begin
      hz = FINE_HZ * $floor(peak_hz / FINE_HZ + 0.5) + step * FINE_HZ;
      offset = hz / COARSE_HZ - 0.5 - $floor(hz / COARSE_HZ);
      if (hz != 0.0 && hz > -SPAN_HZ && hz < SPAN_HZ && offset * offset > 1.0e-12) tone_gain(hz, gain);
    end
    if (code !== locked_code) $fatal(1, "model_tb: code moved from %0d to %0d during the tones", locked_code, code);
    $display("end");
    $finish(0);
  end

endmodule
