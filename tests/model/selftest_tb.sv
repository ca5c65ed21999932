// Self-test of the Nelif model: codes forced through the test port, tones and the oscillator measured.
`timescale 1ns / 1fs

module selftest_tb;

  localparam real STEP_NS = 5.0;
  localparam real AMPLITUDE = 0.05;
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

  // TONE SOURCE
  // Half a step away from the filter's own steps

  bit  measuring = 0;
  real frequency = 0.0, tone_start = 0.0, highest, lowest;

  initial begin
    #(STEP_NS / 2.0);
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

  task automatic tone(input real hz);
    frequency = hz;
    tone_start = $realtime;
    #(6000.0);
    highest = -1.0e30;
    lowest = 1.0e30;
    measuring = 1;
    #(2000.0);
    measuring = 0;
    $display("gain %0d %.1f %.9e", code, hz, (highest - lowest) / (2.0 * AMPLITUDE));
  endtask

  // OSCILLATOR OVER 100 PERIODS

  task automatic oscillator;
    real first;
    @(posedge osc);
    first = $realtime;
    repeat (100) @(posedge osc);
    $display("osc %0d %.6e", code, 100.0 / (($realtime - first) * 1.0e-9));
  endtask

  // TEST PORT
  // The code is shifted in MSB first while force_en is low, and applied
  // when force_en rises; test_en stays high, so the loop holds it.

  task automatic force_code(input logic [6:0] value);
    force_en = 1'b0;
    test_en = 1'b1;
    #(4000.0);
    for (int bit_index = 6; bit_index >= 0; bit_index--) begin
      test_in = value[bit_index];
      #(50.0) test_clk = 1'b1;
      #(50.0) test_clk = 1'b0;
    end
    force_en = 1'b1;
    #(4000.0);
    if (code !== value) $fatal(1, "selftest_tb: code %0d forced, %0d applied", value, code);
  endtask

  initial begin
    #(2250.0);
    rst_n = 1'b1;

    force_code(7'd64);
    oscillator();
    tone(2.0e6);
    tone(-2.0e6);

    force_code(7'd96);
    oscillator();

    force_code(7'd127);
    tone(4.0e6);

    $display("end");
    $finish(0);
  end

endmodule
