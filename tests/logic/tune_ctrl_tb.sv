// Self-checking testbench of tune_ctrl around a behavioural oscillator.
`timescale 1ns / 1ps

module tune_ctrl_tb;

  // PINS

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       osc = 1'b0;
  logic       test_en = 1'b0;
  logic       test_clk = 1'b0;
  logic       test_in = 1'b0;
  logic       force_en = 1'b0;
  logic [6:0] code;
  logic       test_out, osc_out, lock;

  tune_ctrl dut (.*);

  always #500 clk_ref = ~clk_ref;

  // RESULTS

  int failures = 0;
  int readback_errors = 0;
  logic [9:0] unknown_bits = '0;            // output bits seen unknown after reset
  bit reset_seen = 1'b0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  // BEHAVIOURAL OSCILLATOR
  // A phase accumulator on a 2 ns grid, offset by 1 ns from every clk_ref
  // edge. A rate set on a sample edge of the DUT's counter applies to the
  // whole next window, which then holds exactly that many osc edges.

  localparam int OSC_FIXED = 0;
  localparam int OSC_LOOP = 1;

  int  osc_mode = OSC_FIXED;
  real osc_rate = 0.0;                      // cycles per ns in fixed mode
  real osc_phase = 0.0;
  real loop_lock_code = 44.6;               // code where the loop oscillator runs at 4 MHz
  real loop_gain = 0.0075;                  // relative frequency step per code

  initial begin
    #1;
    forever begin
      #2;
      if (osc_mode == OSC_LOOP)
        osc_phase += 2.0 * 128.0 * (1.0 + loop_gain * ($itor(code) - loop_lock_code)) / 32000.0;
      else
        osc_phase += 2.0 * osc_rate;
      osc = (osc_phase - $floor(osc_phase)) >= 0.5;
    end
  end

  function automatic void set_edges(input int edges);
    osc_mode = OSC_FIXED;
    osc_rate = $itor(edges) / 32000.0;
  endfunction

  // WINDOW SEQUENCER
  // The DUT acts on a window two edges after it samples the counter, so
  // window() sets the rate on the sample edge that starts a window and then
  // checks the window before. Called while the DUT is held, it describes the
  // first window after the release and must come 3 us before the release.

  string pending_name;
  bit    pending = 1'b0;
  int    pending_edges, pending_code, pending_lock;

  function automatic bit held();
    return dut.hold || !dut.ref_rst_n || !rst_n;
  endfunction

  task automatic await_sample();
    do @(posedge clk_ref); while (!(dut.window_cycle == 5'd29 && !held()));
  endtask

  task automatic end_window(output int count);
    do @(posedge clk_ref); while (!(dut.window_end && !held()));
    count = dut.window_count;
    #1;
  endtask

  task automatic check_pending();
    int count;
    end_window(count);
    if (pending_edges >= 0 && count != ((pending_edges > 511) ? 511 : pending_edges))
      fail($sformatf("%s: window count %0d for %0d edges", pending_name, count, pending_edges));
    if (pending_code >= 0 && code !== 7'(pending_code))
      fail($sformatf("%s: code %0d, expected %0d", pending_name, code, pending_code));
    if (pending_lock >= 0 && lock !== pending_lock[0])
      fail($sformatf("%s: lock %b, expected %0d", pending_name, lock, pending_lock));
    pending = 1'b0;
  endtask

  // edges, code_expected or lock_expected of -1 are not set or not checked
  task automatic window(input string name, input int edges, input int code_expected,
                        input int lock_expected);
    if (!held()) await_sample();
    if (edges >= 0) set_edges(edges);
    if (pending) check_pending();
    pending_name = name;
    pending_edges = edges;
    pending_code = code_expected;
    pending_lock = lock_expected;
    pending = 1'b1;
  endtask

  task automatic finish_windows();
    if (pending) check_pending();
  endtask

  // TEST PORT HELPERS
  // One shift session at 10 MHz. test_out is read just before each rising
  // edge, and the first rising edge comes 50 ns after the call.

  task automatic shift_code(input logic [6:0] data_in, output logic [6:0] data_out);
    for (int i = 6; i >= 0; i--) begin
      test_in = data_in[i];
      #49 data_out[i] = test_out;
      #1 test_clk = 1'b1;
      #50 test_clk = 1'b0;
    end
    test_in = 1'b0;
  endtask

  // Full protocol, entered with test_en high for 4 us and force_en low.
  // force_en rises at the given offset after a clk_ref edge, and the second
  // shift starts exactly 4 us later.
  task automatic force_code(input logic [6:0] value, input real offset,
                            output logic [6:0] first_read);
    logic [6:0] readback;
    shift_code(value, first_read);
    @(posedge clk_ref);
    #(offset) force_en = 1'b1;
    #3950;
    shift_code(value, readback);
    if (readback !== value || code !== value) begin
      readback_errors++;
      fail($sformatf("forced %0d, read back %0d, code %0d", value, readback, code));
    end
  endtask

  // UNKNOWN OUTPUTS

  always @(code, test_out, osc_out, lock, posedge clk_ref)
    if (reset_seen) unknown_bits |= {$isunknown(code[6]), $isunknown(code[5]), $isunknown(code[4]),
                                     $isunknown(code[3]), $isunknown(code[2]), $isunknown(code[1]),
                                     $isunknown(code[0]), $isunknown(test_out), $isunknown(osc_out),
                                     $isunknown(lock)};

  // OSC_OUT
  // osc_out may run on for the synchroniser delay after test_en falls.

  realtime test_fall_time = 0.0;
  int      divided_edges = 0;

  always @(negedge test_en) test_fall_time = $realtime;

  always @(posedge osc_out) begin
    divided_edges++;
    if (!test_en && $realtime - test_fall_time > 3000.0)
      fail("osc_out pulses while test_en is low");
  end

  // WATCHDOG

  initial begin
    #20ms;
    fail("watchdog: the sequence did not finish in 20 ms");
    $display("failures = %0d", failures);
    $fatal(1, "FAIL");
  end

  // SEQUENCE

  logic [6:0] forced [0:7];
  real        offsets [0:3];
  int         fast_edges [0:4];

  initial begin
    int count;
    logic [6:0] first_read;

    forced = '{7'd42, 7'd85, 7'd0, 7'd127, 7'd1, 7'd126, 7'd64, 7'd19};
    offsets = '{0.001, 250.0, 500.0, 999.5};
    fast_edges = '{640, 1000, 3000, 4000, 4095};

    // reset with osc running
    set_edges(120);
    #10 rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    window("first window after reset", -1, 64, 0);
    #4189 rst_n = 1'b1;
    #100;
    if (code !== 7'd64) fail($sformatf("code %0d after reset, expected 64", code));
    if (lock !== 1'b0 || osc_out !== 1'b0) fail("lock or osc_out high after reset");

    // search up, reversal lock, two steps down clear it
    window("search up 1", 120, 65, 0);
    window("search up 2", 120, 66, 0);
    window("search up 3", 120, 67, 0);
    window("reversal sets lock", 136, 66, 1);
    window("second step down clears lock", 136, 65, 0);
    window("search down 1", 136, 64, 0);
    window("search down 2", 136, 63, 0);

    // lock by count, hold band, steps while locked
    window("hold at 128 sets lock", 128, 63, 1);
    window("hold at 128 locked", 128, 63, 1);
    window("band 127 locked", 127, 63, 1);
    window("band 129 locked", 129, 63, 1);
    window("locked step up at 126", 126, 64, 1);
    window("band breaks the row", 128, 64, 1);
    window("locked step down at 130", 130, 63, 1);
    window("locked step up after a reversal", 126, 64, 1);
    window("second step up clears lock", 126, 65, 0);
    window("count 127 while searching sets lock", 127, 66, 1);
    finish_windows();

    // test_en clears lock and freezes the code
    test_en = 1'b1;
    set_edges(100);
    #4000;
    if (lock !== 1'b0) fail("lock stays high in test mode");
    if (code !== 7'd66) fail($sformatf("code %0d in test mode, expected 66", code));
    repeat (96) @(posedge clk_ref);
    #1;
    if (code !== 7'd66 || lock !== 1'b0)
      fail($sformatf("code %0d lock %b after three windows in test mode", code, lock));

    // osc/4 on osc_out
    divided_edges = 0;
    repeat (400) @(posedge osc);
    if (divided_edges < 99 || divided_edges > 101)
      fail($sformatf("osc_out gave %0d edges for 400 osc edges", divided_edges));

    // forced codes through the test port
    for (int i = 0; i < 8; i++) begin
      force_code(forced[i], offsets[i % 4], first_read);
      if (i == 0 && first_read !== 7'd66)
        fail($sformatf("first shift read %0d, expected the frozen code 66", first_read));
      if (i > 0 && first_read !== forced[i-1])
        fail($sformatf("shift read %0d, expected the last forced code %0d", first_read, forced[i-1]));
      #10 force_en = 1'b0;
      #4000;
      if (code !== forced[i]) fail($sformatf("code %0d after force_en fell in test mode", code));
    end

    // release from a forced code into a loop oscillator
    force_code(7'd40, 0.001, first_read);
    test_en = 1'b0;
    #40000;
    if (code !== 7'd40 || lock !== 1'b0) fail("force_en alone does not hold the forced code");
    osc_mode = OSC_LOOP;
    force_en = 1'b0;
    #3000;
    if (lock !== 1'b0) fail("lock high at release");
    end_window(count);
    if (code !== 7'd41 || lock !== 1'b0)
      fail($sformatf("first window after release: code %0d lock %b, expected 41 and 0", code, lock));
    for (int i = 2; i <= 5 && lock !== 1'b1; i++) end_window(count);
    if (lock !== 1'b1) fail($sformatf("loop not locked five windows after release, code %0d", code));
    for (int i = 0; i < 10; i++) begin
      end_window(count);
      if (lock !== 1'b1 || code < 7'd43 || code > 7'd46)
        fail($sformatf("loop lost hold: count %0d code %0d lock %b", count, code, lock));
    end

    // count saturation at 511
    test_en = 1'b1;
    #4000;
    window("640 edges", fast_edges[0], 99, 0);
    force_code(7'd100, 250.0, first_read);
    test_en = 1'b0;
    force_en = 1'b0;
    for (int i = 1; i < 5; i++)
      window($sformatf("%0d edges", fast_edges[i]), fast_edges[i], 99 - i, 0);
    finish_windows();

    // lock at 129 with a cleared direction, then force_en alone clears it
    test_en = 1'b1;
    #4000;
    window("count 129 after release sets lock", 129, 79, 1);
    force_code(7'd80, 500.0, first_read);
    test_en = 1'b0;
    force_en = 1'b0;
    finish_windows();
    #2000 force_en = 1'b1;
    #4000;
    if (lock !== 1'b0 || code !== 7'd80)
      fail($sformatf("force_en alone: code %0d lock %b, expected 80 and 0", code, lock));

    // saturation at 0
    test_en = 1'b1;
    force_en = 1'b0;
    #4000;
    window("down to 1", 200, 1, 0);
    force_code(7'd2, 999.5, first_read);
    test_en = 1'b0;
    force_en = 1'b0;
    window("down to 0", 200, 0, 0);
    window("held at 0", 200, 0, 0);
    window("still at 0", 200, 0, 0);
    finish_windows();

    // saturation at 127
    test_en = 1'b1;
    #4000;
    window("up to 126", 60, 126, 0);
    force_code(7'd125, 0.001, first_read);
    test_en = 1'b0;
    force_en = 1'b0;
    window("up to 127", 60, 127, 0);
    window("held at 127", 60, 127, 0);
    window("still at 127", 60, 127, 0);
    finish_windows();

    // dead oscillator from reset
    #3210 rst_n = 1'b0;
    set_edges(0);
    window("dead oscillator, first window", 0, 64, 0);
    #3000 rst_n = 1'b1;
    #10;
    if (code !== 7'd64 || lock !== 1'b0) fail("dead oscillator: code or lock wrong after reset");
    for (int i = 65; i <= 132; i++)
      window($sformatf("dead oscillator window %0d", i - 64), 0, (i > 127) ? 127 : i, 0);
    finish_windows();

    // SUMMARY

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", $countones(unknown_bits));
    $display("readback_errors = %0d", readback_errors);
    if (failures == 0 && unknown_bits == '0) begin
      $display("PASS");
      $finish;
    end
    if (unknown_bits != '0) $display("FAIL: output bits unknown after reset %b", unknown_bits);
    $fatal(1, "FAIL");
  end

endmodule
