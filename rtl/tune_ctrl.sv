// Frequency-tuning loop of the Nelif filter, with its production test port.
`timescale 1ns / 1ps

module tune_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       osc,
    input  logic       test_en,
    input  logic       test_clk,
    input  logic       test_in,
    input  logic       force_en,
    output logic [6:0] code,
    output logic       test_out,
    output logic       osc_out,
    output logic       lock
);

  localparam int GRAY_BITS = 12;        // aliases above 4095 edges per window (128 MHz)
  localparam int WINDOW_CYCLES = 32;
  localparam int TARGET = 128;
  localparam int BAND_LOW = 127;
  localparam int BAND_HIGH = 129;
  localparam int COUNT_MAX = 511;
  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [6:0] CODE_MAX = 7'd127;

  typedef enum logic [1:0] {
    STEP_NONE = 2'b00,
    STEP_UP   = 2'b01,
    STEP_DOWN = 2'b10
  } step_t;

  function automatic logic [GRAY_BITS-1:0] gray_to_bin(input logic [GRAY_BITS-1:0] gray);
    logic [GRAY_BITS-1:0] bin;
    bin[GRAY_BITS-1] = gray[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--) bin[i] = bin[i+1] ^ gray[i];
    return bin;
  endfunction

  function automatic logic [GRAY_BITS-1:0] bin_to_gray(input logic [GRAY_BITS-1:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  // RESET SYNCHRONISERS
  // The test_clk flops take rst_n unsynchronised, because test_clk is quiet
  // during reset and a synchroniser would swallow the first two shift edges.

  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  logic [1:0] osc_reset_sync;
  logic       osc_rst_n;

  always_ff @(posedge osc or negedge rst_n)
    if (!rst_n) osc_reset_sync <= 2'b00;
    else        osc_reset_sync <= {osc_reset_sync[0], 1'b1};

  assign osc_rst_n = osc_reset_sync[1];

  // OSCILLATOR COUNTER
  // The Gray counter runs freely and clk_ref samples it through two flops.
  // Each window count is the difference of two samples 32 cycles apart, so
  // no handshake is needed and a stopped osc reads 0.

  logic [GRAY_BITS-1:0] osc_gray;

  always_ff @(posedge osc or negedge osc_rst_n)
    if (!osc_rst_n) osc_gray <= '0;
    else            osc_gray <= bin_to_gray(gray_to_bin(osc_gray) + 1'b1);

  logic [GRAY_BITS-1:0] gray_meta, gray_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= osc_gray;
      gray_sync <= gray_meta;
    end

  // TEST CONTROL SYNCHRONISERS
  // A rising test_en or force_en acts on the third clk_ref edge after the
  // pin moves, inside the 4 us quiet time.

  logic [2:0] test_sync, force_sync;
  logic       test_mode, force_mode, test_rise, force_rise, hold;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      test_sync  <= 3'b000;
      force_sync <= 3'b000;
    end else begin
      test_sync  <= {test_sync[1:0], test_en};
      force_sync <= {force_sync[1:0], force_en};
    end

  assign test_mode  = test_sync[1];
  assign force_mode = force_sync[1];
  assign test_rise  = test_sync[1] & ~test_sync[2];
  assign force_rise = force_sync[1] & ~force_sync[2];
  assign hold       = test_mode | force_mode;

  // WINDOW
  // The sample lags the osc counter by two cycles, so each window also counts
  // two cycles at the code before the last step.

  logic [4:0]           window_cycle;
  logic [GRAY_BITS-1:0] window_base;
  logic                 window_valid;       // low for the first window after reset
  logic [GRAY_BITS-1:0] osc_total, window_edges;
  logic [8:0]           window_count;
  logic                 window_end;

  assign osc_total    = gray_to_bin(gray_sync);
  assign window_edges = osc_total - window_base;
  assign window_count = (window_edges > COUNT_MAX) ? 9'(COUNT_MAX) : window_edges[8:0];
  assign window_end   = (window_cycle == 5'(WINDOW_CYCLES - 1));

  // STEP DECISION
  // A search window with a count of 127 or 129 still steps, and sets lock at
  // the same edge.

  step_t step, last_step;
  logic  last_stepped;                      // the previous window stepped
  logic  in_band, reversal, repeated;

  assign in_band = (window_count >= 9'(BAND_LOW)) && (window_count <= 9'(BAND_HIGH));

  always_comb begin
    step = STEP_NONE;
    if (lock) begin
      if (window_count < 9'(BAND_LOW))       step = STEP_UP;
      else if (window_count > 9'(BAND_HIGH)) step = STEP_DOWN;
    end else begin
      if (window_count < 9'(TARGET))         step = STEP_UP;
      else if (window_count > 9'(TARGET))    step = STEP_DOWN;
    end
  end

  assign reversal = (step != STEP_NONE) && (last_step != STEP_NONE) && (step != last_step);
  assign repeated = (step != STEP_NONE) && last_stepped && (step == last_step);

  // SEARCH AND LOCK
  // Steps held at 0 or 127 still count for lock and direction, so a code
  // pinned at a rail with its count out of band never reports lock.

  logic [6:0] force_shift;                  // test_clk domain

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      code         <= CODE_RESET;
      lock         <= 1'b0;
      last_step    <= STEP_NONE;
      last_stepped <= 1'b0;
      window_cycle <= '0;
      window_base  <= '0;
      window_valid <= 1'b0;
    end else if (hold) begin
      // force_shift is stable here because the tester keeps test_clk quiet
      // for 4 us after raising force_en.
      if (force_rise) code <= force_shift;
      lock         <= 1'b0;
      last_step    <= STEP_NONE;
      last_stepped <= 1'b0;
      window_cycle <= '0;
      window_base  <= osc_total;
      window_valid <= 1'b1;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      if (window_end) begin
        window_base  <= osc_total;
        window_valid <= 1'b1;
        if (window_valid) begin
          // code step
          if (step == STEP_UP && code != CODE_MAX) code <= code + 1'b1;
          if (step == STEP_DOWN && code != '0)     code <= code - 1'b1;
          // lock and direction
          if (!lock && (in_band || reversal)) lock <= 1'b1;
          if (lock && repeated)               lock <= 1'b0;
          if (step != STEP_NONE) last_step <= step;
          last_stepped <= (step != STEP_NONE);
        end
      end
    end

  // CAPTURE
  // The capture takes the forced value on the same edge as the code, because
  // a capture one edge later could meet the first shift edge after exactly
  // 4 us. The code freezes one edge before a capture, so none meets a step.

  logic [6:0] capture;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)      capture <= CODE_RESET;
    else if (force_rise) capture <= force_shift;
    else if (test_rise)  capture <= code;

  // TEST SHIFT PORT
  // The capture is static while the tester shifts, so test_out needs no
  // synchroniser. The bit counter is cleared by the test_mode flop, which
  // releases inside the quiet time and, unlike the test_en pin, always sees
  // an edge at reset.

  logic [2:0] shift_bit;

  always_ff @(posedge test_clk or negedge rst_n)
    if (!rst_n) force_shift <= '0;
    else        force_shift <= {force_shift[5:0], test_in};

  always_ff @(posedge test_clk or negedge test_mode)
    if (!test_mode)             shift_bit <= '0;
    else if (shift_bit == 3'd6) shift_bit <= '0;
    else                        shift_bit <= shift_bit + 1'b1;

  assign test_out = capture[3'd6 - shift_bit];

  // OSCILLATOR OUTPUT
  // Gray bit 0 toggles on every second osc edge, so it is osc/4 with even
  // duty. The gate may cut one short pulse when test_mode moves.

  assign osc_out = test_mode & osc_gray[0];

endmodule
