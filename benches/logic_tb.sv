// Self-checking logic bench of tune_ctrl inside the real-number model.
`timescale 1ns / 1ps

module logic_tb;

  localparam int  LOCK_WINDOWS = 100;       // the specification's limit from reset
  localparam real QUIET_NS = 4000.0;
  localparam real SYNC_NS = 3000.0;         // three clk_ref cycles through a synchroniser
  localparam int  RESET_CODE = 64;
  localparam int  FREEZE_CODE = 80;

  // PINS

  real        in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic       clk_ref = 1'b0, rst_n = 1'b1, test_en = 1'b0, test_clk = 1'b0, test_in = 1'b0, force_en = 1'b0;
  logic       osc, test_out, osc_out, lock;
  logic [6:0] code;

  nelif_model dut (.*);

  always #500 clk_ref = ~clk_ref;

  // Exactly 128 edges a window, with no edge on a clk_ref edge
  logic exact_osc = 1'b0;

  always #125 exact_osc = ~exact_osc;

  // RESULTS

  int          failures = 0;
  int          readback_errors = 0;
  logic [10:0] unknown_bits = '0;           // output bits seen unknown after reset
  bit          reset_seen = 1'b0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  function automatic void note(input string message);
    $display("at %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  // UNKNOWN OUTPUTS

  wire [10:0] outputs = {code, test_out, osc_out, lock, osc};

  always @(outputs, posedge clk_ref)
    if (reset_seen)
      for (int index = 0; index < 11; index++)
        if ($isunknown(outputs[index])) unknown_bits[index] = 1'b1;

  // WINDOW CHECKER
  // Every window that may step is checked against the rule from its count:
  // searching, the code steps towards 128 and holds at 128; locked, it steps
  // only on counts of 126 or less and 130 or more. lock rises on a count of
  // 127 to 129 or a reversal, and falls after two steps in one direction.

  typedef enum int {
    NO_STEP,
    STEP_UP,
    STEP_DOWN
  } step_kind;

  step_kind last_step = NO_STEP;
  bit       last_stepped = 1'b0;
  int       last_count = -1;
  int       held_at_target = 0;             // windows that counted 128 and held the code
  int       windows_checked = 0, window_failures = 0;
  event     window_done;

  always @(posedge clk_ref or negedge rst_n) begin : window_check
    int       count, code_before, code_expected;
    bit       lock_before, lock_expected, in_band, reversal, repeated;
    step_kind step;

    if (!rst_n || !dut.control.ref_rst_n || dut.control.hold) begin
      last_step = NO_STEP;
      last_stepped = 1'b0;
    end else if (dut.control.window_end && dut.control.window_valid) begin
      count = dut.control.window_count;
      code_before = code;
      lock_before = lock;
      in_band = count >= 127 && count <= 129;
      if (lock_before) step = (count < 127) ? STEP_UP : (count > 129) ? STEP_DOWN : NO_STEP;
      else             step = (count < 128) ? STEP_UP : (count > 128) ? STEP_DOWN : NO_STEP;
      code_expected = code_before;
      if (step == STEP_UP && code_before < 127) code_expected++;
      if (step == STEP_DOWN && code_before > 0) code_expected--;
      reversal = step != NO_STEP && last_step != NO_STEP && step != last_step;
      repeated = step != NO_STEP && last_stepped && step == last_step;
      lock_expected = lock_before ? !repeated : (in_band || reversal);
      if (step != NO_STEP) last_step = step;
      last_stepped = step != NO_STEP;

      // A faulty rule fails every window, so only the first few are printed
      #1;
      windows_checked++;
      if (code !== 7'(code_expected) || lock !== lock_expected) begin
        window_failures++;
        if (window_failures <= 5)
          fail($sformatf("window count %0d from code %0d lock %b gave code %0d lock %b, expected %0d and %b",
                         count, code_before, lock_before, code, lock, code_expected, lock_expected));
        else failures++;
      end
      if (count == 128 && code === 7'(code_before)) held_at_target++;
      last_count = count;
      ->window_done;
    end
  end

  // Every wait is bounded, so that a faulty design still reaches the summary
  task automatic await_windows(input int windows);
    fork
      repeat (windows) @(window_done);
      #((windows + 1) * 32000.0 + 2 * SYNC_NS) fail($sformatf("%0d checked windows did not pass in time", windows));
    join_any
    disable fork;
  endtask

  task automatic await_code(input int value, input int windows);
    fork
      wait (code === 7'(value));
      #(windows * 32000.0) fail($sformatf("code %0d not reached in %0d windows, code %0d", value, windows, code));
    join_any
    disable fork;
  endtask

  // OSC_OUT
  // osc_out carries osc/4 in test mode and must stay low once test_en has
  // been low for the synchroniser's delay.

  realtime test_fall_time = 0.0;
  bit      osc_out_flagged = 1'b0;
  int      osc_edges = 0, divided_edges = 0;

  always @(negedge test_en) test_fall_time = $realtime;
  always @(posedge test_en) osc_out_flagged = 1'b0;
  always @(posedge osc) osc_edges++;
  always @(posedge osc_out) divided_edges++;

  always @(posedge osc_out, posedge clk_ref)
    if (reset_seen && !test_en && $realtime - test_fall_time > SYNC_NS && osc_out !== 1'b0
        && !osc_out_flagged) begin
      osc_out_flagged = 1'b1;
      fail("osc_out high while test_en is low");
    end

  // DEAD OSCILLATOR

  bit osc_dead = 1'b0;

  always @(posedge lock) if (osc_dead) fail("lock rose with the oscillator stopped");

  // TEST PORT
  // One session at 10 MHz, test_out read just before each rising edge

  task automatic shift_code(input logic [6:0] data_in, output logic [6:0] data_out);
    for (int index = 6; index >= 0; index--) begin
      test_in = data_in[index];
      #49 data_out[index] = test_out;
      #1 test_clk = 1'b1;
      #50 test_clk = 1'b0;
    end
    test_in = 1'b0;
  endtask

  // Entered in test mode with force_en low and the capture holding previous
  task automatic force_code(input logic [6:0] value, input logic [6:0] previous);
    logic [6:0] first_read, readback;
    shift_code(value, first_read);
    if (first_read !== previous)
      fail($sformatf("shift read %0d, expected the capture %0d", first_read, previous));
    force_en = 1'b1;
    #(QUIET_NS);
    if (lock !== 1'b0) fail("lock high with force_en");
    shift_code(value, readback);
    if (readback !== value || code !== value) begin
      readback_errors++;
      fail($sformatf("forced %0d, read back %0d with code %0d", value, readback, code));
    end
  endtask

  // Lock within the limit, counted in windows from the release of rst_n
  task automatic await_lock(input string name, input realtime start, output int windows);
    fork
      wait (lock === 1'b1);
      #(LOCK_WINDOWS * 32000.0 - ($realtime - start));
    join_any
    disable fork;
    #1;
    windows = $rtoi(($realtime - start) / 32000.0) + 1;
    if (lock !== 1'b1) fail($sformatf("%s: no lock within %0d windows, code %0d", name, LOCK_WINDOWS, code));
    else note($sformatf("%s: lock at code %0d in window %0d", name, code, windows));
  endtask

  // WATCHDOG

  initial begin
    #50ms;
    fail("watchdog: the sequence did not end within 50 ms");
    $fatal(1, "logic_tb: stopped by the watchdog");
  end

  // SEQUENCE

  initial begin
    int         windows, lock_code, settled_code, frozen, resume_code;
    realtime    release_time;
    logic [6:0] read, previous;
    logic [6:0] forced[6];

    forced = '{7'd0, 7'd127, 7'd42, 7'd85, 7'd1, 7'd126};

    // reset
    #100 rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    if (code !== 7'(RESET_CODE) || lock !== 1'b0 || osc_out !== 1'b0)
      fail($sformatf("in reset: code %0d lock %b osc_out %b", code, lock, osc_out));
    #2149 rst_n = 1'b1;
    release_time = $realtime;

    // lock from reset, settled within four windows and held for four more
    await_lock("from reset", release_time, windows);
    lock_code = code;
    await_windows(4);
    settled_code = code;
    await_windows(4);
    if (lock !== 1'b1 || code !== 7'(settled_code))
      fail($sformatf("hold after lock: code %0d lock %b, settled at %0d", code, lock, settled_code));
    else note($sformatf("settled at code %0d, lock rose at %0d", settled_code, lock_code));

    // a count of 128 holds the code while locked
    force dut.osc = exact_osc;
    await_windows(1);
    held_at_target = 0;
    frozen = code;
    await_windows(3);
    if (held_at_target != 3 || code !== 7'(frozen) || lock !== 1'b1)
      fail($sformatf("locked at 128 edges: %0d of 3 windows held, code %0d from %0d, lock %b",
                     held_at_target, code, frozen, lock));

    // test_en clears lock, and the frozen code shifts out
    test_en = 1'b1;
    #(QUIET_NS);
    if (lock !== 1'b0) fail("lock stays high in test mode");
    shift_code(7'd0, read);
    if (read !== 7'(frozen)) fail($sformatf("shifted out %0d, code frozen at %0d", read, frozen));
    test_en = 1'b0;

    // reset in mid-window; searching, a count of 128 holds the code and locks
    fork
      wait (dut.control.window_cycle == 5'd16);
      #32000;
    join_any
    disable fork;
    #(317) rst_n = 1'b0;
    #1;
    if (code !== 7'(RESET_CODE) || lock !== 1'b0 || osc_out !== 1'b0)
      fail($sformatf("reset in mid-window: code %0d lock %b osc_out %b", code, lock, osc_out));
    #2900 rst_n = 1'b1;
    held_at_target = 0;
    await_windows(1);
    if (held_at_target != 1 || code !== 7'(RESET_CODE) || lock !== 1'b1 || last_count != 128)
      fail($sformatf("first window of 128 edges after reset: count %0d code %0d lock %b",
                     last_count, code, lock));
    release dut.osc;

    // dead oscillator from reset, frozen on its way up
    rst_n = 1'b0;
    force dut.osc = 1'b0;
    osc_dead = 1'b1;
    #3000 rst_n = 1'b1;
    await_code(FREEZE_CODE, FREEZE_CODE - RESET_CODE + 2);
    #7300 test_en = 1'b1;
    #(QUIET_NS);
    frozen = code;
    if (lock !== 1'b0) fail("lock high in test mode");
    shift_code(7'd0, read);
    if (read !== 7'(frozen)) fail($sformatf("shifted out %0d, code frozen at %0d", read, frozen));
    #(3 * 32000.0);
    if (code !== 7'(frozen)) fail($sformatf("code moved from %0d to %0d in test mode", frozen, code));
    test_en = 1'b0;
    #(SYNC_NS + 32000.0);
    if (code !== 7'(frozen + 1))
      fail($sformatf("code %0d one window after test_en fell, expected %0d", code, frozen + 1));
    await_code(127, 127 - FREEZE_CODE + 2);
    await_windows(3);
    if (code !== 7'd127 || lock !== 1'b0)
      fail($sformatf("dead oscillator: code %0d lock %b, expected 127 and 0", code, lock));
    else note("dead oscillator: code held at 127, lock low");

    // osc/4 in test mode
    release dut.osc;
    osc_dead = 1'b0;
    test_en = 1'b1;
    #(QUIET_NS);
    divided_edges = 0;
    osc_edges = 0;
    fork
      wait (osc_edges == 400);
      #(400 * 1000.0);
    join_any
    disable fork;
    if (osc_edges != 400 || divided_edges < 99 || divided_edges > 101)
      fail($sformatf("osc_out gave %0d edges for %0d osc edges", divided_edges, osc_edges));

    // forced codes read back
    previous = code;
    foreach (forced[index]) begin
      force_code(forced[index], previous);
      force_en = 1'b0;
      #(QUIET_NS);
      if (code !== forced[index])
        fail($sformatf("code %0d after force_en fell in test mode, forced %0d", code, forced[index]));
      previous = forced[index];
    end
    note($sformatf("%0d forced codes, %0d read back wrong", $size(forced), readback_errors));

    // the search resumes from a forced code below lock
    resume_code = (settled_code >= 4) ? settled_code - 4 : 0;
    force_code(7'(resume_code), previous);
    test_en = 1'b0;
    #(QUIET_NS);
    if (code !== 7'(resume_code)) fail("force_en alone does not hold the forced code");
    force_en = 1'b0;
    release_time = $realtime;
    #(SYNC_NS);
    if (code !== 7'(resume_code) || lock !== 1'b0)
      fail($sformatf("at release: code %0d lock %b, forced %0d", code, lock, resume_code));
    await_windows(1);
    if (resume_code < settled_code && code !== 7'(resume_code + 1))
      fail($sformatf("first window after release: code %0d, expected %0d", code, resume_code + 1));
    await_lock("from a forced code", release_time, windows);

    // force_en alone clears lock and loads the shift register
    force_en = 1'b1;
    #(QUIET_NS);
    if (lock !== 1'b0 || code !== 7'(resume_code))
      fail($sformatf("force_en alone: code %0d lock %b, expected %0d and 0", code, lock, resume_code));
    force_en = 1'b0;

    // SUMMARY

    note($sformatf("%0d windows checked against the step rule, %0d failed", windows_checked, window_failures));
    if (unknown_bits != '0) fail($sformatf("output bits unknown after reset: %b", unknown_bits));
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", $countones(unknown_bits));
    $display("readback_errors = %0d", readback_errors);
    $display("logic_tb: end");
    $finish;
  end

endmodule
