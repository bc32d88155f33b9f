// ---------------------------------------------------------------------------
// core_smoke_tb.sv    bring-up of khafe_core on a behavioural lane
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module core_smoke_tb;

  // -------------------------------------------------------------------------
  // Lane of the testbench
  // -------------------------------------------------------------------------

  localparam int  UI_CODES    = 40;      // phase codes per UI
  localparam int  BEST_DELAY  = 13;
  localparam real TAP_GAIN    = 0.05;    // per coefficient code
  localparam real TRIM_MV     = 1.75;    // per trim code
  localparam real THRESH_MV   = 2.0;     // per threshold code
  localparam int  DEPTH       = 8;

  real pulse [5] = '{0.08, 1.0, 0.45, 0.15, 0.05};   // h[-1] to h[3]

  real offset_even, offset_odd, offset_mon, offset_ffe;
  int  mon_lag_bits;
  real trim_sign;
  int  data_centre, mon_centre;
  real cursor_mv;
  int  latency;
  int  word_index = 0;
  int  stop_words;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic [31:0] data_word = '0;
  logic [15:0] mon_word  = '0;
  logic [7:0]  addr  = '0;
  logic [31:0] wdata = '0;
  logic        write = 1'b0;
  logic        read  = 1'b0;
  logic [31:0] rdata;
  logic [4:0]       delay;
  logic [4:0][4:0]  tap_mag;
  logic [4:0]       tap_sign;
  logic [5:0]  trim_even, trim_odd, trim_mon, threshold, phase_data, phase_mon;
  logic        sel_data, sel_mon;
  logic [5:0]  skew;

  khafe_core dut (.*);

  always #1000 clk = !clk;

  bit  prbs [127];
  real received [127];
  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int n = 0; n < 127; n++) begin
      prbs[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
  end

  function automatic real symbol(longint n);
    longint i;
    i = n % 127;
    if (i < 0) i += 127;
    return prbs[i] ? 1.0 : -1.0;
  endfunction

  function automatic real channel(longint n);
    real r = 0.0;
    for (int k = -1; k <= 3; k++) r += pulse[k + 1] * symbol(n - k);
    return cursor_mv * r;
  endfunction

  typedef struct packed {
    logic [4:0]      delay;
    logic [4:0][4:0] mag;
    logic [4:0]      sign;
    logic [5:0]      trim_even, trim_odd, trim_mon, threshold, phase_data;
    logic            sel_data;
    logic [5:0]      phase_mon;
    logic            sel_mon;
  } codes_t;

  function automatic int tap_magnitude(codes_t c, int i);
    logic [24:0] all;
    all = c.mag;
    return int'(all[5 * i +: 5]);
  endfunction

  function automatic int tap_value(codes_t c, int i);
    logic [4:0] signs;
    signs = c.sign;
    return signs[i] ? -tap_magnitude(c, i) : tap_magnitude(c, i);
  endfunction

  codes_t history [DEPTH];

  function automatic real equalised(longint n, codes_t c);
    real y = 0.0;
    real sum = 0.0;
    for (int i = 0; i < 5; i++) begin
      y += TAP_GAIN * tap_value(c, i) * received[int'((n + 1 - i + 127 * 64) % 127)];
      sum += tap_magnitude(c, i);
    end
    return y + offset_ffe * sum / 20.0;
  endfunction

  function automatic int eye_half(int code);
    int distance = (code > BEST_DELAY) ? code - BEST_DELAY : BEST_DELAY - code;
    return 12 - distance / 2;
  endfunction

  function automatic real noise();
    return ($urandom % 2001) / 1000.0 - 1.0;
  endfunction

  function automatic int unit_shift(int codes);
    return (codes + UI_CODES / 2 + 10 * UI_CODES) / UI_CODES - 10;
  endfunction

  function automatic bit near_centre(int codes);
    int tau;
    tau = codes - unit_shift(codes) * UI_CODES;
    return tau >= -1 && tau <= 1;
  endfunction

  function automatic real total_taps(codes_t c);
    real sum = 0.0;
    for (int i = 0; i < 5; i++) sum += tap_magnitude(c, i);
    return sum;
  endfunction

  // Sample at UI n of a slicer whose instant sits `codes` from its eye centre
  function automatic real sample(longint n, int codes, codes_t c);
    int  shift, tau, half;
    int  delay_code;
    real value, scale;
    shift = unit_shift(codes);
    tau   = codes - shift * UI_CODES;
    delay_code = c.delay;
    half  = eye_half(delay_code);
    // Outside the eye a sample takes either neighbour at random
    if (((tau < 0) ? -tau : tau) > half) return equalised(n + shift + longint'($urandom % 2), c);
    value = equalised(n + shift, c);
    scale = 1.0 - 0.5 * (real'(tau) / real'(half + 1)) ** 2;
    return value * scale;
  endfunction

  task automatic lane_word(input codes_t c, output logic [31:0] dw, output logic [15:0] mw);
    longint base;
    real    v;
    int     data_instant, mon_instant;
    real    even_shift, odd_shift, mon_shift;
    base = longint'(word_index) * 32;
    even_shift = offset_even - trim_sign * TRIM_MV * real'(int'(c.trim_even) - 32);
    odd_shift  = offset_odd  - trim_sign * TRIM_MV * real'(int'(c.trim_odd) - 32);
    mon_shift  = offset_mon  - trim_sign * TRIM_MV * real'(int'(c.trim_mon) - 32)
                 - THRESH_MV * real'(int'(c.threshold) - 32);
    data_instant = int'(c.phase_data) + UI_CODES * int'(c.sel_data) - data_centre;
    mon_instant  = int'(c.phase_mon) + UI_CODES * int'(c.sel_mon) - mon_centre;
    for (int i = 0; i < 32; i++) begin
      v = sample(base + i, data_instant, c);
      v = v + noise();
      v = v + ((i % 2 == 0) ? even_shift : odd_shift);
      dw[i] = v > 0.0;
    end
    for (int j = 0; j < 16; j++) begin
      v = sample(base + 2 * j - mon_lag_bits, mon_instant, c);
      v = v + noise() + mon_shift;
      mw[j] = v > 0.0;
    end
  endtask

  function automatic codes_t read_codes();
    codes_t c;
    c.delay = delay;
    c.mag = tap_mag;
    c.sign = tap_sign;
    c.trim_even = trim_even;  c.trim_odd = trim_odd;  c.trim_mon = trim_mon;
    c.threshold = threshold;
    c.phase_data = phase_data;  c.sel_data = sel_data;
    c.phase_mon = phase_mon;  c.sel_mon = sel_mon;
    return c;
  endfunction

  // One word a clock: codes of word k shape the decisions of word k + latency
  always @(posedge clk) begin
    logic [31:0] dw;
    logic [15:0] mw;
    #10;
    for (int i = DEPTH - 1; i > 0; i--) history[i] = history[i - 1];
    history[0] = read_codes();
    lane_word(history[latency], dw, mw);
    data_word <= dw;
    mon_word  <= mw;
    word_index++;
  end

  // Words spent in each step
  logic [2:0] last_step = '0;
  int         step_start = 0;
  always @(posedge clk) begin
    if (dut.seq_step != last_step) begin
      if (last_step != 3'd0) $display("step %0d words = %0d", last_step, word_index - step_start);
      last_step  = dut.seq_step;
      step_start = word_index;
    end
  end

  // Phase codes move one step a word; selects change only while nothing counts
  logic [5:0] last_phase_data = '0, last_phase_mon = '0;
  logic       last_sel_data = 1'b0, last_sel_mon = 1'b0;
  int         phase_jumps = 0, select_while_counting = 0;
  always @(posedge clk) begin
    #20;
    if (dut.seq_busy) begin
      if (phase_data > last_phase_data + 1 || last_phase_data > phase_data + 1) phase_jumps++;
      if (phase_mon > last_phase_mon + 1 || last_phase_mon > phase_mon + 1) phase_jumps++;
      if ((sel_data != last_sel_data || sel_mon != last_sel_mon) && dut.measure_counting)
        select_while_counting++;
    end
    last_phase_data = phase_data;  last_phase_mon = phase_mon;
    last_sel_data = sel_data;  last_sel_mon = sel_mon;
  end

  // -------------------------------------------------------------------------
  // Bus
  // -------------------------------------------------------------------------

  task automatic bus_write(input logic [7:0] a, input logic [31:0] v);
    @(negedge clk);
    addr = a;  wdata = v;  write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic bus_read(input logic [7:0] a, output logic [31:0] v);
    @(negedge clk);
    addr = a;  read = 1'b1;
    @(negedge clk);
    read = 1'b0;
    v = rdata;
  endtask

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  initial begin
    logic [31:0] status, flags, value, widths, search, slip_value;
    int          start_word, valid_phases, first_step, failures, expected_flags, lag;
    real         residual, ffe_shift;
    codes_t      final_codes;

    if (!$value$plusargs("offset_even=%f", offset_even)) offset_even = 8.0;
    offset_odd = -5.0;  offset_mon = 12.0;  offset_ffe = 6.0;
    if (!$value$plusargs("mon_lag_bits=%d", mon_lag_bits)) mon_lag_bits = 4;
    if (!$value$plusargs("stop_words=%d", stop_words)) stop_words = 3000000;
    if (!$value$plusargs("latency=%d", latency)) latency = 2;
    if (!$value$plusargs("data_centre=%d", data_centre)) data_centre = 58;
    if (!$value$plusargs("mon_centre=%d", mon_centre)) mon_centre = 54;
    if (!$value$plusargs("cursor_mv=%f", cursor_mv)) cursor_mv = 100.0;
    trim_sign = $test$plusargs("trim_invert") ? -1.0 : 1.0;
    #1;
    for (int n = 0; n < 127; n++) received[n] = channel(n);
    for (int i = 0; i < DEPTH; i++) history[i] = read_codes();

    repeat (3) @(posedge clk);
    rst = 1'b0;
    repeat (3) @(posedge clk);

    // Short dwells unless the reset values are asked for
    if (!$test$plusargs("default_dwells")) begin
      bus_write(8'h15, 32);    // trim
      bus_write(8'h16, 8);     // phase
      bus_write(8'h17, 8);     // scan
      bus_write(8'h18, 4);     // align
      bus_write(8'h19, 8);     // lms
      bus_write(8'h1A, 300);   // lms blocks
      bus_write(8'h2C, 8);     // rank
      bus_write(8'h21, 8);     // coarse step
    end
    if ($value$plusargs("coarse_step=%d", value)) bus_write(8'h21, value);
    if ($value$plusargs("timeout_phase=%d", value)) bus_write(8'h26, value);
    if ($value$plusargs("dlev=%d", value)) bus_write(8'h1B, value);
    if ($test$plusargs("trim_invert")) bus_write(8'h23, 32'h110);
    if ($test$plusargs("ui_codes")) bus_write(8'h2B, {17'd0, 7'(UI_CODES), 1'b0, 7'(UI_CODES)});

    // A later step starts from codes loaded over the bus
    if (!$value$plusargs("start_step=%d", first_step)) first_step = 1;
    if (first_step > 1) begin
      bus_write(8'h03, 12);
      bus_write(8'h04, 0);
      bus_write(8'h05, 8);
      bus_write(8'h06, 6'b100100);
      bus_write(8'h09, 39);
      bus_write(8'h0A, 31);
      bus_write(8'h0B, 41);
      bus_write(8'h0D, 18);
      bus_write(8'h0E, 14);
      bus_write(8'h0F, -2);
    end
    start_word = word_index;
    bus_write(8'h00, {27'd0, 1'($test$plusargs("single")), 3'(first_step), 1'b1});

    do begin
      repeat (64) @(posedge clk);
      bus_read(8'h01, status);
    end while (!status[14] && !status[15] && word_index - start_word < stop_words);

    bus_read(8'h02, flags);
    bus_read(8'h22, widths);
    bus_read(8'h21, search);
    $display("words = %0d", word_index - start_word);
    $display("status = 0x%08h flags = 0x%08h", status, flags);
    $display("delay = %0d (best %0d, figure %0d)", delay, search[12:8], search[29:16]);
    $display("taps = %0d %0d %0d %0d %0d",
             tap_sign[0] ? -int'(tap_mag[0]) : int'(tap_mag[0]),
             tap_sign[1] ? -int'(tap_mag[1]) : int'(tap_mag[1]),
             tap_sign[2] ? -int'(tap_mag[2]) : int'(tap_mag[2]),
             tap_sign[3] ? -int'(tap_mag[3]) : int'(tap_mag[3]),
             tap_sign[4] ? -int'(tap_mag[4]) : int'(tap_mag[4]));
    $display("trims = %0d %0d %0d threshold = %0d", trim_even, trim_odd, trim_mon, threshold);
    $display("phase_data = %0d sel %0d, phase_mon = %0d sel %0d, widths data %0d mon %0d",
             phase_data, sel_data, phase_mon, sel_mon, widths[6:0], widths[14:8]);
    bus_read(8'h0F, slip_value);
    $display("slip = %0d", $signed(slip_value));
    valid_phases = 0;
    for (int p = 0; p < 64; p++) begin
      bus_read(8'h40 + 8'(p), value);
      if (value[16]) begin
        valid_phases++;
        $display("contour %2d: %2d .. %2d", p, value[5:0], value[13:8]);
      end
    end
    $display("contour_phases = %0d", valid_phases);
    $display("phase_jumps = %0d", phase_jumps);
    $display("select_while_counting = %0d", select_while_counting);

    // Checks against the lane's own truth
    failures = 0;
    if (!$value$plusargs("expect_flags=%d", expected_flags)) expected_flags = 0;
    if (flags[10:0] != 11'(expected_flags)) failures++;
    if (phase_jumps != 0 || select_while_counting != 0) failures++;
    if (expected_flags == 0) begin
      if (!status[14] || status[15]) failures++;
      if (first_step == 1) begin
        final_codes = read_codes();
        if (!near_centre(int'(phase_data) + UI_CODES * int'(sel_data) - data_centre)) failures++;
        if (!near_centre(int'(phase_mon) + UI_CODES * int'(sel_mon) - mon_centre)) failures++;
        lag = unit_shift(int'(phase_mon) + UI_CODES * int'(sel_mon) - mon_centre) - mon_lag_bits
              - unit_shift(int'(phase_data) + UI_CODES * int'(sel_data) - data_centre);
        if (lag != 2 * $signed(slip_value)) failures++;
        if (delay < BEST_DELAY - 1 || delay > BEST_DELAY + 1) failures++;
        ffe_shift = total_taps(final_codes);
        ffe_shift = offset_ffe * ffe_shift / 20.0;
        residual = offset_even + ffe_shift - trim_sign * TRIM_MV * real'(int'(trim_even) - 32);
        if (residual > 2 * TRIM_MV || residual < -2 * TRIM_MV) failures++;
        residual = offset_odd + ffe_shift - trim_sign * TRIM_MV * real'(int'(trim_odd) - 32);
        if (residual > 2 * TRIM_MV || residual < -2 * TRIM_MV) failures++;
        residual = offset_mon + ffe_shift - trim_sign * TRIM_MV * real'(int'(trim_mon) - 32);
        if (residual > 2 * TRIM_MV || residual < -2 * TRIM_MV) failures++;
        if (valid_phases < 20) failures++;
      end
    end
    $display("failures = %0d", failures);
    if (failures == 0) $display("SMOKE PASS");
    else               $display("SMOKE FAIL");
    $finish;
  end

endmodule
