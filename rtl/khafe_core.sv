// ---------------------------------------------------------------------------
// khafe_core.sv    word-clock core: checker, registers, sequencer
// ---------------------------------------------------------------------------

module khafe_core (
    input  logic             clk,
    input  logic             rst,

    input  logic [31:0]      data_word,
    input  logic [15:0]      mon_word,

    input  logic [7:0]       addr,
    input  logic [31:0]      wdata,
    input  logic             write,
    input  logic             read,
    output logic [31:0]      rdata,

    output logic [4:0]       delay,
    output logic [4:0][4:0]  tap_mag,
    output logic [4:0]       tap_sign,
    output logic [5:0]       trim_even,
    output logic [5:0]       trim_odd,
    output logic [5:0]       trim_mon,
    output logic [5:0]       threshold,
    output logic [5:0]       phase_data,
    output logic             sel_data,
    output logic [5:0]       phase_mon,
    output logic             sel_mon,
    output logic [5:0]       skew
);

  localparam int LOCK_WORDS = 2;

  // -------------------------------------------------------------------------
  // Input words
  // -------------------------------------------------------------------------

  logic [31:0] data_q;
  logic [15:0] mon_q;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      data_q <= '0;
      mon_q  <= '0;
    end else begin
      data_q <= data_word;
      mon_q  <= mon_word;
    end
  end

  // -------------------------------------------------------------------------
  // Interconnect
  // -------------------------------------------------------------------------

  logic [4:0][5:0]   tap;
  logic signed [6:0] slip;
  logic              go, single_step;
  logic [2:0]        start_step;
  logic [15:0]       dwell_trim, dwell_phase, dwell_scan, dwell_align, dwell_lms, lms_blocks;
  logic [15:0]       dwell_rank, dwell_skew;
  logic [4:0]        dlev;
  logic [4:0][5:0]   preset;
  logic [4:0]        coarse_step;
  logic [7:0]        trim_ratio;
  logic              trim_invert;
  logic [6:0]        ui_data, ui_mon;
  logic [3:0]        latency;
  logic [5:0][23:0]  timeout_limit;

  logic              prbs15, prbs_invert, prbs_hold, prbs_clear;
  logic              check_hold, check_clear;
  logic [5:0]        data_word_errors;
  logic [4:0]        even_word_errors, odd_word_errors;
  logic [4:0]        mon_word_errors;
  logic [31:0]       data_bits, data_errors, mon_bits, mon_errors;
  logic              data_locked, mon_locked, data_lost, mon_lost;
  logic [3:0]        counter_load;
  logic [31:0]       counter_value;
  logic              code_write;
  logic [4:0]        quiet_words;
  logic [4:0]        quiet;
  logic [87:0]       code_now, code_last;

  logic              measure_start, measure_done, measure_counting, lms_level;
  logic [2:0]        measure_kind;
  logic [15:0]       measure_dwell;
  logic [23:0]       count_a, count_b, count_c;
  logic [4:0][19:0]  vote;

  logic              seq_busy, seq_done, seq_failed, seq_keep_lock;
  logic [2:0]        seq_step, seq_timeout_step;
  logic [4:0]        seq_procedure, seq_action, seq_timeout_procedure;
  logic [10:0]       seq_flags;
  logic [4:0]        seq_best_delay;
  logic [13:0]       seq_best_figure;
  logic [6:0]        seq_data_width, seq_mon_width, seq_mon_height;
  logic [4:0]        seq_delay;
  logic [4:0][5:0]   seq_tap;
  logic [5:0]        seq_trim_even, seq_trim_odd, seq_trim_mon, seq_threshold;
  logic [5:0]        seq_phase_data, seq_phase_mon;
  logic              seq_sel_data, seq_sel_mon;
  logic signed [6:0] seq_slip;
  logic [5:0]        seq_skew;
  logic              contour_clear, contour_write;
  logic [5:0]        contour_index;
  logic [12:0]       contour_value;

  for (genvar i = 0; i < 5; i++) begin : g_tap
    assign tap_mag[i]  = tap[i][4:0];
    assign tap_sign[i] = tap[i][5];
  end

  // Every code change, bus code write or clear holds the counters until the
  // new code's words have reached the checker and it has locked again
  assign code_now = {delay, tap, trim_even, trim_odd, trim_mon, threshold, phase_data, sel_data,
                     phase_mon, sel_mon, slip, skew, prbs15, prbs_invert};

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code_last <= '0;
      quiet     <= '0;
    end else begin
      code_last <= code_now;
      if (code_now != code_last || code_write || check_clear) quiet <= quiet_words;
      else if (quiet != '0)                                   quiet <= quiet - 5'd1;
    end
  end

  // While the sequencer runs, the checker counts only the dwell of each point
  assign check_hold  = quiet != '0 || (seq_busy ? !measure_counting : prbs_hold);
  assign check_clear = seq_busy ? measure_start : prbs_clear;

  // -------------------------------------------------------------------------
  // Checkers
  // -------------------------------------------------------------------------

  khafe_prbs_check #(.WIDTH(32), .LOCK_WORDS(LOCK_WORDS)) data_check (
    .clk, .rst, .word(data_q), .prbs15, .invert(prbs_invert),
    .clear(check_clear), .hold(check_hold), .keep_lock(seq_keep_lock),
    .load_bits(counter_load[0]), .load_errors(counter_load[1]), .load_value(counter_value),
    .word_errors(data_word_errors), .even_errors(even_word_errors),
    .odd_errors(odd_word_errors), .locked(data_locked), .lost(data_lost),
    .bits(data_bits), .errors(data_errors)
  );

  khafe_prbs_check #(.WIDTH(16), .LOCK_WORDS(LOCK_WORDS)) mon_check (
    .clk, .rst, .word(mon_q), .prbs15, .invert(prbs_invert),
    .clear(check_clear), .hold(check_hold), .keep_lock(1'b0),
    .load_bits(counter_load[2]), .load_errors(counter_load[3]), .load_value(counter_value),
    .word_errors(mon_word_errors), .even_errors(), .odd_errors(),
    .locked(mon_locked), .lost(mon_lost),
    .bits(mon_bits), .errors(mon_errors)
  );

  // -------------------------------------------------------------------------
  // Measurement, sequencer and registers
  // -------------------------------------------------------------------------

  khafe_measure #(.LOCK_WORDS(LOCK_WORDS)) measure (
    .clk, .rst, .data_word(data_q), .mon_word(mon_q),
    .data_errors(data_word_errors), .even_errors(even_word_errors),
    .odd_errors(odd_word_errors), .mon_errors(mon_word_errors), .data_locked, .mon_locked,
    .slip, .quiet_words,
    .start(measure_start), .kind(measure_kind), .dwell(measure_dwell), .latency,
    .lms_level, .done(measure_done), .counting(measure_counting),
    .count_a, .count_b, .count_c, .vote
  );

  khafe_seq seq (
    .clk, .rst,
    .go, .start_step, .single_step,
    .dwell_trim, .dwell_phase, .dwell_scan, .dwell_align, .dwell_lms, .lms_blocks, .dwell_rank,
    .dwell_skew,
    .dlev, .preset, .coarse_step, .trim_ratio, .trim_invert, .ui_data, .ui_mon, .timeout_limit,
    .load_delay(delay), .load_tap(tap), .load_trim_even(trim_even), .load_trim_odd(trim_odd),
    .load_trim_mon(trim_mon), .load_threshold(threshold), .load_phase_data(phase_data),
    .load_sel_data(sel_data), .load_phase_mon(phase_mon), .load_sel_mon(sel_mon),
    .load_slip(slip), .load_skew(skew),
    .delay(seq_delay), .tap(seq_tap), .trim_even(seq_trim_even), .trim_odd(seq_trim_odd),
    .trim_mon(seq_trim_mon), .threshold(seq_threshold), .phase_data(seq_phase_data),
    .sel_data(seq_sel_data), .phase_mon(seq_phase_mon), .sel_mon(seq_sel_mon), .slip(seq_slip),
    .skew(seq_skew),
    .measure_start, .measure_kind, .measure_dwell, .lms_level,
    .measure_done, .count_a, .count_b, .count_c, .vote, .keep_lock(seq_keep_lock),
    .busy(seq_busy), .done(seq_done), .failed(seq_failed), .step(seq_step),
    .procedure(seq_procedure), .action(seq_action), .flags(seq_flags),
    .timeout_step(seq_timeout_step), .timeout_procedure(seq_timeout_procedure),
    .best_delay(seq_best_delay), .best_figure(seq_best_figure),
    .data_width(seq_data_width), .mon_width(seq_mon_width), .mon_height(seq_mon_height),
    .contour_clear, .contour_write, .contour_index, .contour_value
  );

  khafe_regs regs (
    .clk, .rst, .addr, .wdata, .write, .read, .rdata,
    .delay, .tap, .trim_even, .trim_odd, .trim_mon, .threshold,
    .phase_data, .sel_data, .phase_mon, .sel_mon, .slip, .skew,
    .go, .start_step, .single_step,
    .dwell_trim, .dwell_phase, .dwell_scan, .dwell_align, .dwell_lms, .lms_blocks, .dwell_rank,
    .dwell_skew, .dlev, .preset, .coarse_step, .trim_ratio, .trim_invert, .ui_data, .ui_mon,
    .latency,
    .timeout_limit, .code_write,
    .prbs15, .prbs_invert, .prbs_hold, .prbs_clear, .counter_load, .counter_value,
    .data_bits, .data_errors, .mon_bits, .mon_errors,
    .data_locked, .mon_locked, .data_lost, .mon_lost,
    .seq_busy, .seq_delay, .seq_tap, .seq_trim_even, .seq_trim_odd, .seq_trim_mon,
    .seq_threshold, .seq_phase_data, .seq_sel_data, .seq_phase_mon, .seq_sel_mon, .seq_slip,
    .seq_skew,
    .seq_done, .seq_failed, .seq_step, .seq_procedure, .seq_action, .seq_flags,
    .seq_timeout_step, .seq_timeout_procedure, .seq_best_delay, .seq_best_figure,
    .seq_data_width, .seq_mon_width, .seq_mon_height,
    .contour_clear, .contour_write, .contour_index, .contour_value
  );

endmodule
