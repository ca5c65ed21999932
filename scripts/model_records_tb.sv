// Long records on the Nelif model: lock from every starting code, and blockers near the channel.
`timescale 1ns / 1fs

module model_records_tb;

  localparam real STEP_NS = 5.0;
  localparam real WINDOW_NS = 32000.0;
  localparam int  WINDOW_LIMIT = 128;
  localparam real QUIET_NS = 4000.0;
  localparam real AMPLITUDE = 0.05;
  localparam real CHANNEL_HZ = 2.0e6;
  localparam real SETTLE_NS = 6000.0;
  localparam real RECORD_NS = 2000.0;       // whole periods of every tone, 1 MHz apart
  localparam real TWO_PI = 6.283185307179586;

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

  // TEST PORT

  task automatic force_code(input logic [6:0] value);
    force_en = 1'b0;
    test_en = 1'b1;
    #(QUIET_NS);
    for (int bit_index = 6; bit_index >= 0; bit_index--) begin
      test_in = value[bit_index];
      #(50.0) test_clk = 1'b1;
      #(50.0) test_clk = 1'b0;
    end
    force_en = 1'b1;
    #(QUIET_NS);
    if (code !== value) $fatal(1, "model_records_tb: code %0d forced, %0d applied", value, code);
  endtask

  // Windows from the release of the search to lock, or the limit
  task automatic windows_to_lock(output int windows);
    real start;
    start = $realtime;
    fork
      wait (lock === 1'b1);
      #(WINDOW_LIMIT * WINDOW_NS + 3000.0);
    join_any
    disable fork;
    windows = (lock === 1'b1) ? $rtoi(($realtime - start) / WINDOW_NS) : WINDOW_LIMIT;
  endtask

  // TWO TONES
  // The channel and a blocker, each read from the complex output over whole
  // periods of both. Inputs move half a step away from the filter's steps.

  real channel_re, channel_im, blocker_re, blocker_im, blocker_hz = 0.0, tone_start = 0.0;
  bit  tones_on = 0, recording = 0;

  initial begin
    wait (tones_on);
    #(STEP_NS * (1.5 + $floor($realtime / STEP_NS)) - $realtime);
    forever begin
      real t, channel_phase, blocker_phase;
      t = ($realtime - tone_start) * 1.0e-9;
      channel_phase = TWO_PI * CHANNEL_HZ * t;
      blocker_phase = TWO_PI * blocker_hz * t;
      in_i = AMPLITUDE * ($cos(channel_phase) + $cos(blocker_phase));
      in_q = AMPLITUDE * ($sin(channel_phase) + $sin(blocker_phase));
      if (recording) begin
        channel_re += out_i * $cos(channel_phase) + out_q * $sin(channel_phase);
        channel_im += out_q * $cos(channel_phase) - out_i * $sin(channel_phase);
        blocker_re += out_i * $cos(blocker_phase) + out_q * $sin(blocker_phase);
        blocker_im += out_q * $cos(blocker_phase) - out_i * $sin(blocker_phase);
      end
      #(STEP_NS);
    end
  end

  task automatic blocker(input real offset_hz);
    real level_db;
    blocker_hz = CHANNEL_HZ + offset_hz;
    tone_start = $realtime;
    #(SETTLE_NS);
    channel_re = 0.0;
    channel_im = 0.0;
    blocker_re = 0.0;
    blocker_im = 0.0;
    recording = 1;
    #(RECORD_NS);
    recording = 0;
    level_db = 10.0 * $log10((blocker_re * blocker_re + blocker_im * blocker_im)
                             / (channel_re * channel_re + channel_im * channel_im));
    $display("blocker %.0f %.4f", offset_hz, level_db);
  endtask

  initial begin
    int windows;

    // Lock from every starting code
    for (int start = 0; start < 128; start++) begin
      rst_n = 1'b0;
      test_en = 1'b0;
      force_en = 1'b0;
      #(2250.0);
      rst_n = 1'b1;
      #(3000.0);
      force_code(start[6:0]);
      force_en = 1'b0;
      test_en = 1'b0;
      windows_to_lock(windows);
      $display("start %0d %0d %0d %0d", start, windows, lock === 1'b1, code);
    end

    // Blockers at the code locked from reset, frozen
    rst_n = 1'b0;
    #(2250.0);
    rst_n = 1'b1;
    windows_to_lock(windows);
    if (lock !== 1'b1) $fatal(1, "model_records_tb: no lock from reset");
    test_en = 1'b1;
    #(QUIET_NS);
    $display("blocker_code %0d", code);
    tones_on = 1;
    for (int offset = -3; offset <= 3; offset++) if (offset != 0) blocker(offset * 1.0e6);
    $display("end");
    $finish(0);
  end

endmodule
