// Port-level check of tune_ctrl, run on the RTL and on the mapped netlist.
`timescale 1ns / 1ps

module tune_ctrl_ports_tb;

  // PINS

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       osc = 1'b0;
  logic       test_en = 1'b0;
  logic       test_clk = 1'b0;
  logic       test_in = 1'b0;
  logic       force_en = 1'b0;
  wire  [6:0] code;
  wire        test_out, osc_out, lock;

  tune_ctrl dut (.*);

  always #500 clk_ref = ~clk_ref;

  real osc_half = 0.5e3 / 3.9;              // ns, 3.9 MHz

  always #(osc_half) osc = ~osc;

  // CHECKS

  int failures = 0;
  int readback_errors = 0;

  task automatic expect_state(input string name, input int code_expected, input bit lock_expected);
    if (code !== 7'(code_expected) || lock !== lock_expected) begin
      failures++;
      $display("FAIL at %0.3f us: %s: code %0d lock %b, expected %0d and %b",
               $realtime / 1000.0, name, code, lock, code_expected, lock_expected);
    end
  endtask

  task automatic shift_code(input logic [6:0] data_in, output logic [6:0] data_out);
    for (int i = 6; i >= 0; i--) begin
      test_in = data_in[i];
      #49 data_out[i] = test_out;
      #1 test_clk = 1'b1;
      #50 test_clk = 1'b0;
    end
    test_in = 1'b0;
  endtask

  // SEQUENCE
  // rst_n rises at 3.21 us and the logic leaves reset on the 4.5 us edge, so
  // windows end at 36.5 us and every 32 us after it.

  initial begin
    logic [6:0] first_read, readback;

    #10 rst_n = 1'b0;
    #3200 rst_n = 1'b1;
    #10000 expect_state("after reset", 64, 0);
    if ((^{code, test_out, osc_out, lock}) === 1'bx) begin
      failures++;
      $display("FAIL: unknown output after reset");
    end

    // 3.9 MHz steps up, 4.1 MHz from 98 us reverses and locks
    #40000 expect_state("first window after reset", 64, 0);
    #32000 expect_state("search up", 65, 0);
    #14000 osc_half = 0.5e3 / 4.1;
    #18000 expect_state("search up again", 66, 0);
    #32000 expect_state("reversal sets lock", 65, 1);

    // forced code through the test port
    #1000 test_en = 1'b1;
    #4000 expect_state("test_en clears lock", 65, 0);
    shift_code(7'd42, first_read);
    #250 force_en = 1'b1;
    #3950 shift_code(7'd42, readback);
    if (first_read !== 7'd65 || readback !== 7'd42 || code !== 7'd42) begin
      failures++;
      readback_errors++;
      $display("FAIL: read %0d then %0d with code %0d, expected 65, 42 and 42",
               first_read, readback, code);
    end

    // release and search from the forced code
    #1000 test_en = 1'b0;
    #1000 force_en = 1'b0;
    #30000 expect_state("forced code held until the first window", 42, 0);
    #6000 expect_state("first window after release", 41, 0);

    $display("failures = %0d", failures);
    $display("readback_errors = %0d", readback_errors);
    if (failures == 0) begin
      $display("PASS");
      $finish;
    end
    $fatal(1, "FAIL");
  end

endmodule
