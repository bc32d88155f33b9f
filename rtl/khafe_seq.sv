// ---------------------------------------------------------------------------
// khafe_seq.sv    bring-up sequencer on the word clock
// ---------------------------------------------------------------------------

module khafe_seq (
    input  logic              clk,
    input  logic              rst,

    input  logic              go,
    input  logic [2:0]        start_step,
    input  logic              single_step,

    input  logic [15:0]       dwell_trim,
    input  logic [15:0]       dwell_phase,
    input  logic [15:0]       dwell_scan,
    input  logic [15:0]       dwell_align,
    input  logic [15:0]       dwell_lms,
    input  logic [15:0]       lms_blocks,
    input  logic [15:0]       dwell_rank,
    input  logic [15:0]       dwell_skew,
    input  logic [4:0]        dlev,
    input  logic [4:0][5:0]   preset,
    input  logic [4:0]        coarse_step,
    input  logic [7:0]        trim_ratio,
    input  logic              trim_invert,
    input  logic [6:0]        ui_data,
    input  logic [6:0]        ui_mon,
    input  logic [5:0][23:0]  timeout_limit,

    input  logic [4:0]        load_delay,
    input  logic [4:0][5:0]   load_tap,
    input  logic [5:0]        load_trim_even,
    input  logic [5:0]        load_trim_odd,
    input  logic [5:0]        load_trim_mon,
    input  logic [5:0]        load_threshold,
    input  logic [5:0]        load_phase_data,
    input  logic              load_sel_data,
    input  logic [5:0]        load_phase_mon,
    input  logic              load_sel_mon,
    input  logic signed [6:0] load_slip,
    input  logic [5:0]        load_skew,

    output logic [4:0]        delay,
    output logic [4:0][5:0]   tap,
    output logic [5:0]        trim_even,
    output logic [5:0]        trim_odd,
    output logic [5:0]        trim_mon,
    output logic [5:0]        threshold,
    output logic [5:0]        phase_data,
    output logic              sel_data,
    output logic [5:0]        phase_mon,
    output logic              sel_mon,
    output logic signed [6:0] slip,
    output logic [5:0]        skew,

    output logic              measure_start,
    output logic [2:0]        measure_kind,
    output logic [15:0]       measure_dwell,
    output logic              lms_level,
    input  logic              measure_done,
    input  logic [23:0]       count_a,
    input  logic [23:0]       count_b,
    input  logic [23:0]       count_c,
    input  logic [4:0][19:0]  vote,
    output logic              keep_lock,

    output logic              busy,
    output logic              done,
    output logic              failed,
    output logic [2:0]        step,
    output logic [4:0]        procedure,
    output logic [4:0]        action,
    output logic [10:0]       flags,
    output logic [2:0]        timeout_step,
    output logic [4:0]        timeout_procedure,
    output logic [4:0]        best_delay,
    output logic [13:0]       best_figure,
    output logic [6:0]        data_width,
    output logic [6:0]        mon_width,
    output logic [6:0]        mon_height,

    output logic              contour_clear,
    output logic              contour_write,
    output logic [5:0]        contour_index,
    output logic [12:0]       contour_value
);

  // -------------------------------------------------------------------------
  // Steps, procedures and actions
  // -------------------------------------------------------------------------

  localparam logic [2:0] S_IDLE        = 3'd0,
                         S_OFFSET      = 3'd1,
                         S_PHASE       = 3'd2,
                         S_DELAY       = 3'd3,
                         S_LMS         = 3'd4,
                         S_RECENTRE    = 3'd5,
                         S_SCAN        = 3'd6,
                         S_DONE        = 3'd7;

  localparam logic [4:0] P_END         = 5'd0,
                         P_TRIM        = 5'd1,
                         P_PRESET      = 5'd2,
                         P_DATA_SWEEP  = 5'd3,
                         P_MON_SWEEP   = 5'd4,
                         P_ALIGN       = 5'd5,
                         P_MON_TRIM    = 5'd6,
                         P_LMS         = 5'd7,
                         P_EVEN_TRIM   = 5'd8,
                         P_ODD_TRIM    = 5'd9,
                         P_EYE         = 5'd10,
                         P_DELAY_FIRST = 5'd11,
                         P_DELAY_SET   = 5'd12,
                         P_DELAY_NEXT  = 5'd13,
                         P_DELAY_BEST  = 5'd14,
                         P_MON_HEIGHT  = 5'd15,
                         P_SKEW        = 5'd16;

  localparam logic [4:0] F_ENTRY       = 5'd0,
                         F_TRIM        = 5'd1,
                         F_VERIFY      = 5'd2,
                         F_WALK_START  = 5'd3,
                         F_SWEEP       = 5'd4,
                         F_SWEEP_END   = 5'd5,
                         F_WALK_BACK   = 5'd6,
                         F_ALIGN       = 5'd7,
                         F_ALIGN_END   = 5'd8,
                         F_LEVEL       = 5'd9,
                         F_LEVEL_END   = 5'd10,
                         F_LMS         = 5'd11,
                         F_EYE_START   = 5'd12,
                         F_EYE         = 5'd13,
                         F_EYE_BACK    = 5'd14,
                         F_PICK        = 5'd15,
                         F_SKEW_WALK   = 5'd16,
                         F_SKEW        = 5'd17;

  localparam logic [2:0] K_ONES        = 3'd0,
                         K_PRBS_DATA   = 3'd1,
                         K_PRBS_MON    = 3'd2,
                         K_MISMATCH    = 3'd3,
                         K_LMS         = 3'd4,
                         K_PRBS_SPLIT  = 3'd5;

  // Fail flags
  localparam int TRIM_EVEN_RAIL = 0,
                 TRIM_ODD_RAIL  = 1,
                 TRIM_MON_RAIL  = 2,
                 NO_DATA_EYE    = 3,
                 NO_MON_EYE     = 4,
                 MON_ALIGN      = 5,
                 NO_LEVEL_EYE   = 6,
                 MAIN_TAP_FULL  = 7,
                 TIMEOUT        = 8,
                 SKEW_RAIL      = 9,
                 NO_SKEW_EDGE   = 10;

  // Delay search program counters
  localparam logic [3:0] PC_DELAY_SET  = 4'd1,
                         PC_RANK_WIDTH = 4'd7,
                         PC_RANK_LEVEL = 4'd8,
                         PC_DELAY_NEXT = 4'd9,
                         PC_DELAY_BEST = 4'd10;

  logic [3:0] pc;

  function automatic logic [4:0] program_step(input logic [2:0] s, input logic [3:0] p);
    program_step = P_END;
    case (s)
      S_OFFSET:
        if (p == 4'd0) program_step = P_TRIM;
      S_PHASE:
        case (p)
          4'd0: program_step = P_PRESET;
          4'd1: program_step = P_DATA_SWEEP;
          4'd2: program_step = P_SKEW;
          4'd3: program_step = P_DATA_SWEEP;
          4'd4: program_step = P_MON_SWEEP;
          4'd5: program_step = P_ALIGN;
          4'd6: program_step = P_MON_TRIM;
          default: program_step = P_END;
        endcase
      S_DELAY:
        case (p)
          4'd0:  program_step = P_DELAY_FIRST;
          4'd1:  program_step = P_DELAY_SET;
          4'd2:  program_step = P_DATA_SWEEP;
          4'd3:  program_step = P_MON_SWEEP;
          4'd4:  program_step = P_ALIGN;
          4'd5:  program_step = P_LMS;
          4'd6:  program_step = P_MON_TRIM;
          4'd7:  program_step = P_MON_SWEEP;
          4'd8:  program_step = P_MON_HEIGHT;
          4'd9:  program_step = P_DELAY_NEXT;
          4'd10: program_step = P_DELAY_BEST;
          4'd11: program_step = P_DATA_SWEEP;
          4'd12: program_step = P_MON_SWEEP;
          4'd13: program_step = P_ALIGN;
          default: program_step = P_END;
        endcase
      S_LMS:
        case (p)
          4'd0: program_step = P_LMS;
          4'd1: program_step = P_DATA_SWEEP;
          4'd2: program_step = P_SKEW;
          4'd3: program_step = P_DATA_SWEEP;
          4'd4: program_step = P_ALIGN;
          4'd5: program_step = P_MON_TRIM;
          default: program_step = P_END;
        endcase
      S_RECENTRE:
        case (p)
          4'd0: program_step = P_EVEN_TRIM;
          4'd1: program_step = P_ODD_TRIM;
          default: program_step = P_END;
        endcase
      S_SCAN:
        case (p)
          4'd0: program_step = P_MON_SWEEP;
          4'd1: program_step = P_EYE;
          default: program_step = P_END;
        endcase
      default: program_step = P_END;
    endcase
  endfunction

  assign procedure = program_step(step, pc);

  // -------------------------------------------------------------------------
  // Code arithmetic
  // -------------------------------------------------------------------------

  function automatic logic [5:0] toward(input logic [5:0] code, input logic [5:0] goal);
    if (code > goal)      toward = code - 6'd1;
    else if (code < goal) toward = code + 6'd1;
    else                  toward = code;
  endfunction

  // Successive approximation: the trial bit is kept when it moves the trip
  // point towards half ones, and the next bit down is tried. A higher code
  // raises the trip point unless trim_invert is set.
  function automatic logic [5:0] approximate(input logic [5:0] code, input logic [2:0] position,
                                             input logic drop);
    approximate = code;
    if (drop) approximate[position] = 1'b0;
    if (position != 3'd0) approximate[position - 3'd1] = 1'b1;
  endfunction

  // A rail code that still misses half ones by an eighth of the samples
  function automatic logic rail_miss(input logic [5:0] code, input logic [23:0] ones,
                                     input logic [23:0] half, input logic [23:0] margin,
                                     input logic invert);
    logic few, many;
    few  = ones + margin < half;
    many = ones > half + margin;
    if (code == 6'd63)     rail_miss = invert ? few : many;
    else if (code == 6'd0) rail_miss = invert ? many : few;
    else                   rail_miss = 1'b0;
  endfunction

  // Sign-magnitude taps as signed values and back
  function automatic logic signed [6:0] tap_value(input logic [5:0] code);
    tap_value = code[5] ? -$signed({2'b00, code[4:0]}) : $signed({2'b00, code[4:0]});
  endfunction

  function automatic logic [5:0] tap_code(input logic signed [6:0] value);
    tap_code = value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  // Sign-sign update of a sign-magnitude tap, one code against the vote
  function automatic logic [5:0] adapt(input logic [5:0] code, input logic [19:0] tally);
    logic signed [6:0] value;
    value = tap_value(code);
    if (!tally[19] && tally != 20'd0 && value > -7'sd31) value = value - 7'sd1;
    else if (tally[19] && value < 7'sd31)                 value = value + 7'sd1;
    adapt = tap_code(value);
  endfunction

  // Rounded mean of the taps over the last AVERAGE_BLOCKS blocks
  localparam int AVERAGE_BLOCKS = 64;

  function automatic logic [5:0] tap_mean(input logic signed [13:0] total);
    logic signed [6:0] mean;
    mean = 7'((total + $signed(14'(AVERAGE_BLOCKS / 2))) >>> $clog2(AVERAGE_BLOCKS));
    tap_mean = tap_code(mean);
  endfunction

  function automatic logic [5:0] clamp_code(input logic signed [12:0] value);
    if (value < 0)        clamp_code = 6'd0;
    else if (value > 63)  clamp_code = 6'd63;
    else                  clamp_code = 6'(value);
  endfunction

  // -------------------------------------------------------------------------
  // Working state
  // -------------------------------------------------------------------------

  logic [23:0] step_timer;
  logic [2:0]  bit_position;
  logic        target_mon;
  logic        tried_select;
  logic        in_run;
  logic [5:0]  run_start;
  logic [5:0]  best_start;
  logic [6:0]  best_length;
  logic [1:0]  level_target;
  logic [5:0]  saved_trim;
  logic [5:0]  walk_goal;
  logic signed [6:0] best_slip;
  logic [23:0] best_count;
  logic [15:0] block;
  logic [5:0]  eye_low;
  logic [5:0]  eye_high;
  logic        eye_found;
  logic [5:0]  mon_centre;
  logic [5:0]  delay_code;
  logic        delay_fine;
  logic [5:0]  fine_last;
  logic [6:0]  last_width;
  logic        low_rail_clean;
  logic [13:0] figure [32];
  logic [31:0] visited;
  logic [4:0][5:0] warm_taps;
  logic [4:0][5:0] best_taps;
  logic [4:0][13:0] tap_total;
  logic signed [7:0] scan_virtual;
  logic [6:0]  scan_left;
  logic        pick_final;
  logic        pick_second;
  logic [5:0]  pick_index;
  logic        pick_in_run;
  logic [4:0]  pick_start;
  logic [5:0]  pick_length;
  logic [4:0]  run_first;
  logic [5:0]  run_length;
  logic [5:0]  pick_seen;
  logic        head_valid;
  logic [5:0]  head_end;
  logic        tail_valid;
  logic [5:0]  tail_start;
  logic [5:0]  skew_hold;
  logic [5:0]  skew_origin;
  logic        skew_high;
  logic        skew_started;
  logic        skew_up;
  logic        mon_resweep;
  logic        mon_reswept;
  logic [5:0]  anchor;
  logic        anchor_held;

  // Error counts of the codes that bound the runs, saturated
  localparam int EDGE_BITS = 12;

  logic [EDGE_BITS-1:0] edge_count;
  logic [EDGE_BITS-1:0] last_count;
  logic [EDGE_BITS-1:0] run_left;
  logic [EDGE_BITS-1:0] best_left;
  logic [EDGE_BITS-1:0] best_right;
  logic [EDGE_BITS-1:0] tail_left;
  logic [EDGE_BITS-1:0] head_right;

  localparam logic [1:0] L_MON = 2'd0, L_EVEN = 2'd1, L_ODD = 2'd2;

  // Codes under sweep
  logic [5:0]  sweep_code;
  logic [5:0]  level_code;
  logic [23:0] half_count;
  logic [23:0] rail_margin;
  logic        in_delay_loop;
  logic        ranking;
  logic        averaging;
  logic [23:0] step_limit;
  logic        raises;

  assign sweep_code    = target_mon ? phase_mon : phase_data;
  assign level_code    = (level_target == L_EVEN) ? trim_even :
                         (level_target == L_ODD)  ? trim_odd  : threshold;
  assign half_count    = {5'd0, dwell_trim, 3'd0};
  assign rail_margin   = {7'd0, dwell_trim, 1'b0};
  assign in_delay_loop = step == S_DELAY && pc >= 4'd2 && pc <= PC_RANK_LEVEL;
  assign ranking       = step == S_DELAY && (pc == PC_RANK_WIDTH || pc == PC_RANK_LEVEL);
  assign averaging     = lms_blocks >= 16'(AVERAGE_BLOCKS) &&
                         block + 16'(AVERAGE_BLOCKS) >= lms_blocks;
  assign step_limit    = (step >= S_OFFSET && step <= S_SCAN) ? timeout_limit[step - 3'd1]
                                                              : 24'hFFFFFF;
  assign busy          = step != S_IDLE && step != S_DONE && !failed;
  assign raises        = !trim_invert;

  // Physical code of a scan code that runs past an end, one UI of codes back
  logic [5:0]  scan_code;

  assign scan_code = (scan_virtual < 0)    ? 6'(scan_virtual + $signed({1'b0, ui_mon})) :
                     (scan_virtual > 8'sd63) ? 6'(scan_virtual - $signed({1'b0, ui_mon})) :
                                             6'(scan_virtual);

  // Runs of clean points
  logic [6:0]  closed_length;
  logic [5:0]  closed_start;
  logic        closes_run;
  logic        clean_point;
  logic [5:0]  here;

  assign here        = (action == F_SWEEP) ? sweep_code : level_code;
  assign clean_point = count_a == 24'd0;
  assign edge_count  = (count_a >> EDGE_BITS) != 24'd0 ? '1 : count_a[EDGE_BITS-1:0];

  always_comb begin
    closes_run    = 1'b0;
    closed_start  = in_run ? run_start : here;
    closed_length = 7'd0;
    if (action == F_SWEEP) begin
      // Phase eyes must be bounded by errors on both sides
      if (!clean_point && in_run && run_start != 6'd0) begin
        closes_run    = 1'b1;
        closed_length = 7'(here) - 7'(run_start);
      end
    end else begin
      // Level runs may end at a rail of the DAC
      if (!clean_point && in_run) begin
        closes_run    = 1'b1;
        closed_length = 7'(here) - 7'(run_start);
      end else if (clean_point && here == 6'd63) begin
        closes_run    = 1'b1;
        closed_length = 7'd64 - 7'(closed_start);
      end
    end
  end

  // A run of an even number of codes has two middle codes. The centre takes
  // the one on the side whose bounding code read fewer errors, because the eye
  // reaches further there; equal counts keep the lower one.
  logic [5:0] run_centre;

  // The skew trim holds at the window edge with more codes beyond it, because
  // its hold moves outward as the window widens
  logic [5:0] high_edge;
  logic       high_room;

  assign high_edge = best_start + 6'(best_length);
  assign high_room = 6'd63 - high_edge > best_start - 6'd1;

  assign run_centre = best_start + 6'((best_length - 7'd1) >> 1)
                      + 6'(!best_length[0] && best_right < best_left);

  // An eye cut by both ends of the span is one eye, a UI apart
  logic [6:0] ui_codes;
  logic [7:0] joined_twice;
  logic [7:0] joined_half;
  logic [5:0] joined_centre;
  logic [7:0] joined_width;

  assign ui_codes      = target_mon ? ui_mon : ui_data;
  assign joined_twice  = {2'b00, tail_start} + {2'b00, head_end} + {1'b0, ui_codes};
  assign joined_half   = (joined_twice >> 1) + 8'(joined_twice[0] && head_right < tail_left);
  assign joined_centre = 6'(joined_half > 8'd63 ? joined_half - {1'b0, ui_codes} : joined_half);
  assign joined_width  = {2'b00, head_end} + {1'b0, ui_codes} + 8'd1 - {2'b00, tail_start};

  // A monitor swept again after its select changed keeps the eye that holds
  // the phase it was aligned at, because the eyes of the other UIs pair it
  // with the odd bits
  logic anchored;
  logic anchor_joined;

  assign anchored      = mon_resweep && closed_start <= anchor &&
                         7'(anchor) < 7'(closed_start) + closed_length;
  assign anchor_joined = mon_resweep && !anchor_held && ui_codes != 7'd0 && head_valid &&
                         tail_valid && joined_width <= {1'b0, ui_codes} &&
                         (anchor <= head_end || anchor >= tail_start);

  // The joined centre in the anchor's own part of the codes; where that part
  // ends short of the centre, its end code is the nearest reachable instant
  logic [5:0] anchor_centre;

  assign anchor_centre = (anchor <= head_end) ?
                           (joined_half >= {1'b0, ui_codes} ? 6'(joined_half - {1'b0, ui_codes})
                                                            : 6'd0) :
                           (joined_half > 8'd63 ? 6'd63 : 6'(joined_half));

  // Monitor trim move from the eye's vertical centre
  logic signed [7:0]  centre_twice;
  logic signed [16:0] trim_product;
  logic signed [11:0] trim_move;

  assign centre_twice = $signed({2'b00, best_start} + {2'b00, best_start})
                        + $signed({1'b0, best_length}) - 8'sd65;
  assign trim_product = centre_twice * $signed({1'b0, trim_ratio});
  assign trim_move    = 12'((trim_product + 17'sd16) >>> 5);

  // Delay search bookkeeping
  logic [5:0]  stride;
  logic        railed;
  logic [13:0] code_figure;
  logic [5:0]  leader_low;
  logic [5:0]  leader_high;
  logic [4:0]  pick_code;
  logic        pick_best;
  logic [4:0]  run_from;
  logic [5:0]  run_size;
  logic        longer;

  assign stride      = (coarse_step == 5'd0) ? 6'd1 : {1'b0, coarse_step};
  assign pick_code   = pick_index[4:0];
  assign pick_best   = visited[pick_code] && figure[pick_code] == best_figure;
  assign run_from    = pick_in_run ? run_first : pick_code;
  assign run_size    = pick_in_run ? run_length + 6'd1 : 6'd1;
  assign longer      = pick_best && run_size > pick_length;
  assign leader_low  = ({1'b0, pick_code} + 6'd1 > stride) ? {1'b0, pick_code} + 6'd1 - stride
                                                           : 6'd0;
  assign leader_high = ({1'b0, pick_code} + stride - 6'd1 > 6'd31) ? 6'd31
                                                                   : {1'b0, pick_code} + stride - 6'd1;

  // A code whose taps rail ranks last, with one that opens no eye
  assign railed      = tap[0][4:0] == 5'd31 || tap[1][4:0] == 5'd31 || tap[2][4:0] == 5'd31 ||
                       tap[3][4:0] == 5'd31 || tap[4][4:0] == 5'd31;
  assign code_figure = (railed || last_width == 7'd0 || mon_height == 7'd0) ? 14'd0
                       : 14'(last_width) * 14'(mon_height);

  // Skew trim: the even (count_a) against the odd (count_b) errors at an edge
  // of the window. The slicer with more errors samples early at the low edge
  // and late at the high one, and a higher code delays the even instant at
  // select 0 and the odd one at select 1.
  logic [24:0] skew_total;
  logic        skew_wants_up;
  logic        skew_at_rail;
  logic        skew_resweep;

  assign skew_total      = {1'b0, count_a} + {1'b0, count_b};
  assign skew_wants_up   = (count_a > count_b) ^ sel_data ^ skew_high;
  assign skew_at_rail    = skew_wants_up ? skew == 6'd63 : skew == 6'd0;

  // The trim moves the midpoint of the two instants by at most half its own
  // move, which a sweep in whole phase codes resolves only beyond about half
  // a code. The data window is swept again after a move of SKEW_RESWEEP codes
  // or more (2.4 ps at 0.6 ps a code, so a midpoint move of 1.2 ps at most).
  localparam logic [5:0] SKEW_RESWEEP = 6'd4;

  assign skew_resweep    = (skew > skew_origin ? skew - skew_origin : skew_origin - skew)
                           >= SKEW_RESWEEP;
  assign keep_lock       = busy && action == F_SKEW;

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      step <= S_IDLE;  pc <= '0;  action <= F_ENTRY;
      done <= 1'b0;  failed <= 1'b0;  flags <= '0;
      timeout_step <= '0;  timeout_procedure <= '0;  step_timer <= '0;
      delay <= '0;  tap <= '0;
      trim_even <= 6'd32;  trim_odd <= 6'd32;  trim_mon <= 6'd32;  threshold <= 6'd32;
      phase_data <= '0;  sel_data <= 1'b0;  phase_mon <= '0;  sel_mon <= 1'b0;  slip <= '0;
      skew <= 6'd32;
      measure_start <= 1'b0;  measure_kind <= K_ONES;  measure_dwell <= '0;  lms_level <= 1'b1;
      bit_position <= '0;  target_mon <= 1'b0;  tried_select <= 1'b0;
      in_run <= 1'b0;  run_start <= '0;  best_start <= '0;  best_length <= '0;
      level_target <= L_MON;  saved_trim <= '0;  walk_goal <= '0;
      best_slip <= '0;  best_count <= '0;  block <= '0;
      eye_low <= '0;  eye_high <= '0;  eye_found <= 1'b0;  mon_centre <= '0;
      delay_code <= '0;  delay_fine <= 1'b0;  fine_last <= '0;
      last_width <= '0;  best_delay <= '0;  best_figure <= '0;
      data_width <= '0;  mon_width <= '0;  mon_height <= '0;  low_rail_clean <= 1'b0;
      for (int i = 0; i < 32; i++) figure[i] <= '0;
      visited <= '0;  warm_taps <= '0;  best_taps <= '0;
      pick_final <= 1'b0;  pick_second <= 1'b0;  pick_index <= '0;  pick_in_run <= 1'b0;
      pick_start <= '0;  pick_length <= '0;  run_first <= '0;  run_length <= '0;
      pick_seen <= '0;  tap_total <= '0;
      head_valid <= 1'b0;  head_end <= '0;  tail_valid <= 1'b0;  tail_start <= '0;
      last_count <= '1;  run_left <= '1;  best_left <= '1;  best_right <= '1;
      tail_left <= '1;  head_right <= '1;
      contour_clear <= 1'b0;  contour_write <= 1'b0;  contour_index <= '0;  contour_value <= '0;
      scan_virtual <= '0;  scan_left <= '0;
      skew_hold <= '0;  skew_origin <= '0;  skew_high <= 1'b0;
      skew_started <= 1'b0;  skew_up <= 1'b0;
      mon_resweep <= 1'b0;  mon_reswept <= 1'b0;  anchor <= '0;  anchor_held <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      contour_clear <= 1'b0;
      contour_write <= 1'b0;

      if (go) begin
        // Start any step from the codes in the registers
        done <= 1'b0;  failed <= 1'b0;  flags <= '0;
        timeout_step <= '0;  timeout_procedure <= '0;  step_timer <= '0;
        pc <= '0;  action <= F_ENTRY;
        step <= (start_step == S_IDLE || start_step == S_DONE) ? S_IDLE : start_step;
        delay <= load_delay;  tap <= load_tap;
        trim_even <= load_trim_even;  trim_odd <= load_trim_odd;  trim_mon <= load_trim_mon;
        threshold <= load_threshold;  slip <= load_slip;
        phase_data <= load_phase_data;  sel_data <= load_sel_data;
        phase_mon <= load_phase_mon;  sel_mon <= load_sel_mon;
        skew <= load_skew;
        mon_resweep <= 1'b0;  mon_reswept <= 1'b0;
      end else if (busy && step_timer >= step_limit) begin
        failed <= 1'b1;
        flags[TIMEOUT] <= 1'b1;
        timeout_step <= step;
        timeout_procedure <= procedure;
      end else if (busy) begin
        step_timer <= step_timer + 24'd1;

        case (action)

          // -----------------------------------------------------------------
          // Procedure entry
          // -----------------------------------------------------------------
          F_ENTRY: begin
            case (procedure)
              P_TRIM: begin
                tap <= '0;  threshold <= 6'd32;
                trim_even <= 6'd32;  trim_odd <= 6'd32;  trim_mon <= 6'd32;
                bit_position <= 3'd5;
                measure_start <= 1'b1;  measure_kind <= K_ONES;  measure_dwell <= dwell_trim;
                action <= F_TRIM;
              end
              P_PRESET: begin
                tap <= preset;  threshold <= 6'd32;
                pc <= pc + 4'd1;
              end
              P_DATA_SWEEP, P_MON_SWEEP: begin
                target_mon <= procedure == P_MON_SWEEP;
                tried_select <= 1'b0;
                threshold <= 6'd32;
                action <= F_WALK_START;
              end
              P_ALIGN: begin
                threshold <= 6'd32;  tried_select <= 1'b0;
                slip <= -7'sd32;  best_count <= '1;
                measure_start <= 1'b1;  measure_kind <= K_MISMATCH;  measure_dwell <= dwell_align;
                action <= F_ALIGN;
              end
              P_SKEW: begin
                skew_started <= 1'b0;
                skew_origin  <= skew;
                threshold <= 6'd32;
                action <= F_SKEW_WALK;
              end
              P_MON_TRIM, P_MON_HEIGHT, P_EVEN_TRIM, P_ODD_TRIM: begin
                in_run <= 1'b0;  best_length <= '0;  low_rail_clean <= 1'b0;
                measure_start <= 1'b1;  measure_dwell <= dwell_scan;
                if (procedure == P_MON_TRIM) begin
                  level_target <= L_MON;  threshold <= 6'd0;  measure_kind <= K_MISMATCH;
                end else if (procedure == P_MON_HEIGHT) begin
                  level_target <= L_MON;  threshold <= 6'd0;  measure_kind <= K_PRBS_MON;
                  measure_dwell <= dwell_rank;
                end else if (procedure == P_EVEN_TRIM) begin
                  level_target <= L_EVEN;  saved_trim <= trim_even;  trim_even <= 6'd0;
                  measure_kind <= K_PRBS_DATA;
                end else begin
                  level_target <= L_ODD;  saved_trim <= trim_odd;  trim_odd <= 6'd0;
                  measure_kind <= K_PRBS_DATA;
                end
                action <= F_LEVEL;
              end
              P_LMS: begin
                block <= '0;  lms_level <= 1'b1;  threshold <= 6'd32 + 6'(dlev);
                tap_total <= '0;
                measure_start <= 1'b1;  measure_kind <= K_LMS;  measure_dwell <= dwell_lms;
                action <= F_LMS;
              end
              // One UI of codes centred on the monitor, joined across the
              // ends of the codes, or every code when joining is off
              P_EYE: begin
                mon_centre <= phase_mon;
                contour_clear <= 1'b1;
                if (ui_mon != 7'd0 && ui_mon < 7'd64) begin
                  scan_virtual <= $signed({2'b00, phase_mon}) - $signed({2'b00, ui_mon[6:1]});
                  scan_left    <= ui_mon;
                end else begin
                  scan_virtual <= '0;
                  scan_left    <= 7'd64;
                end
                action <= F_EYE_START;
              end

              // Coarse codes from 0, warm-started from the last code that
              // trained, then the unvisited codes within one stride of the
              // leader, warm-started from the best code's taps
              P_DELAY_FIRST: begin
                delay_code <= '0;  delay_fine <= 1'b0;  visited <= '0;
                best_delay <= '0;  best_figure <= '0;
                warm_taps <= preset;  best_taps <= preset;
                pc <= pc + 4'd1;
              end
              P_DELAY_SET: begin
                if (delay_fine && delay_code > fine_last) begin
                  pick_final <= 1'b1;  pick_second <= 1'b0;  pick_index <= '0;
                  pick_in_run <= 1'b0;  pick_length <= '0;
                  action <= F_PICK;
                end else if (delay_fine && visited[delay_code[4:0]]) begin
                  delay_code <= delay_code + 6'd1;
                end else begin
                  delay <= delay_code[4:0];  tap <= warm_taps;  threshold <= 6'd32;
                  pc <= pc + 4'd1;
                end
              end
              P_DELAY_NEXT: begin
                figure[delay_code[4:0]]  <= code_figure;
                visited[delay_code[4:0]] <= 1'b1;
                if (code_figure != 14'd0) warm_taps <= tap;
                if (code_figure > best_figure) begin
                  best_figure <= code_figure;
                  best_taps   <= tap;
                end
                pc <= PC_DELAY_SET;
                if (delay_fine) begin
                  delay_code <= delay_code + 6'd1;
                end else if (delay_code + stride <= 6'd31) begin
                  delay_code <= delay_code + stride;
                end else begin
                  pick_final <= stride == 6'd1;  pick_second <= 1'b0;  pick_index <= '0;
                  pick_in_run <= 1'b0;  pick_length <= '0;
                  action <= F_PICK;
                end
              end
              P_DELAY_BEST: begin
                delay <= best_delay;  tap <= best_taps;  threshold <= 6'd32;
                pc <= pc + 4'd1;
              end
              default: begin
                // End of a step
                pc <= '0;
                step_timer <= '0;
                if (single_step || step == S_SCAN) begin
                  step <= S_DONE;
                  done <= 1'b1;
                end else begin
                  step <= step + 3'd1;
                end
              end
            endcase
          end

          // -----------------------------------------------------------------
          // Offset calibration of the three slicers together
          // -----------------------------------------------------------------
          F_TRIM: if (measure_done) begin
            trim_even <= approximate(trim_even, bit_position, (count_a > half_count) ^ raises);
            trim_odd  <= approximate(trim_odd,  bit_position, (count_b > half_count) ^ raises);
            trim_mon  <= approximate(trim_mon,  bit_position, (count_c > half_count) ^ raises);
            measure_start <= 1'b1;
            if (bit_position == 3'd0) action <= F_VERIFY;
            else                      bit_position <= bit_position - 3'd1;
          end

          F_VERIFY: if (measure_done) begin
            if (rail_miss(trim_even, count_a, half_count, rail_margin, trim_invert)) begin
              flags[TRIM_EVEN_RAIL] <= 1'b1;  failed <= 1'b1;
            end
            if (rail_miss(trim_odd, count_b, half_count, rail_margin, trim_invert)) begin
              flags[TRIM_ODD_RAIL] <= 1'b1;  failed <= 1'b1;
            end
            if (rail_miss(trim_mon, count_c, half_count, rail_margin, trim_invert)) begin
              flags[TRIM_MON_RAIL] <= 1'b1;  failed <= 1'b1;
            end
            action <= F_ENTRY;
            pc <= pc + 4'd1;
          end

          // -----------------------------------------------------------------
          // Phase sweep, one code a word, PRBS errors at each code
          // -----------------------------------------------------------------
          F_WALK_START: begin
            if (sweep_code != 6'd0) begin
              if (target_mon) phase_mon  <= sweep_code - 6'd1;
              else            phase_data <= sweep_code - 6'd1;
            end else begin
              in_run <= 1'b0;  best_length <= '0;  anchor_held <= 1'b0;
              head_valid <= 1'b0;  tail_valid <= 1'b0;
              last_count <= '1;
              measure_start <= 1'b1;
              measure_kind  <= target_mon ? K_PRBS_MON : K_PRBS_DATA;
              measure_dwell <= ranking ? dwell_rank : dwell_phase;
              action <= F_SWEEP;
            end
          end

          F_SWEEP: if (measure_done) begin
            last_count <= edge_count;
            if (clean_point && !in_run) begin
              in_run <= 1'b1;
              run_start <= sweep_code;
              run_left  <= last_count;
            end
            if (!clean_point) in_run <= 1'b0;
            if (closes_run && !anchor_held && (anchored || closed_length > best_length)) begin
              best_length <= closed_length;
              best_start  <= closed_start;
              best_left   <= run_left;
              best_right  <= edge_count;
              anchor_held <= anchored;
            end
            if (!clean_point && in_run && run_start == 6'd0) begin
              head_valid <= 1'b1;
              head_end   <= sweep_code - 6'd1;
              head_right <= edge_count;
            end
            if (clean_point && sweep_code == 6'd63 && !(in_run && run_start == 6'd0)) begin
              tail_valid <= 1'b1;
              tail_start <= in_run ? run_start : sweep_code;
              tail_left  <= in_run ? run_left : last_count;
            end
            if (sweep_code == 6'd63) begin
              action <= F_SWEEP_END;
            end else begin
              if (target_mon) phase_mon  <= sweep_code + 6'd1;
              else            phase_data <= sweep_code + 6'd1;
              measure_start <= 1'b1;
            end
          end

          // The select swaps the clock phases while no count is taken. It
          // moves the instant by one UI plus the line's even-against-odd error
          // and so shows nearly the same eyes; an eye cut at both ends is
          // joined only with the UI in codes.
          F_SWEEP_END: begin
            if (best_length != 7'd0 && !anchor_joined) begin
              walk_goal <= run_centre;
              skew_hold <= high_room ? high_edge : best_start - 6'd1;
              skew_high <= high_room;
              if (target_mon) mon_width  <= best_length;
              else            data_width <= best_length;
              action <= F_WALK_BACK;
            end else if (ui_codes != 7'd0 && head_valid && tail_valid &&
                         joined_width <= {1'b0, ui_codes}) begin
              walk_goal <= anchor_joined ? anchor_centre : joined_centre;
              // The skew hold is reached from the centre without crossing the
              // closed part, where the sampled bit changes and the checker's
              // generator would run one bit off
              skew_hold <= (joined_half > 8'd63) ? head_end + 6'd1 : tail_start - 6'd1;
              skew_high <= joined_half > 8'd63;
              best_length <= joined_width[6:0];
              if (target_mon) mon_width  <= joined_width[6:0];
              else            data_width <= joined_width[6:0];
              action <= F_WALK_BACK;
            end else if (!tried_select) begin
              tried_select <= 1'b1;
              if (target_mon) sel_mon  <= !sel_mon;
              else            sel_data <= !sel_data;
              action <= F_WALK_START;
            end else begin
              if (target_mon) begin mon_width <= '0;  flags[NO_MON_EYE] <= !in_delay_loop; end
              else            begin data_width <= '0; flags[NO_DATA_EYE] <= !in_delay_loop; end
              mon_resweep <= 1'b0;  mon_reswept <= 1'b0;
              if (in_delay_loop) begin
                last_width <= '0;
                pc <= PC_DELAY_NEXT;
                action <= F_ENTRY;
              end else begin
                failed <= 1'b1;
              end
            end
          end

          F_WALK_BACK: begin
            if (sweep_code != walk_goal) begin
              if (target_mon) phase_mon  <= toward(sweep_code, walk_goal);
              else            phase_data <= toward(sweep_code, walk_goal);
            end else begin
              if (target_mon) last_width <= best_length;
              mon_resweep <= 1'b0;
              if (!mon_resweep) pc <= pc + ((procedure == P_SKEW && !skew_resweep) ? 4'd2 : 4'd1);
              action <= F_ENTRY;
            end
          end

          // -----------------------------------------------------------------
          // Monitor against data, lags of +-32 monitor bits
          // -----------------------------------------------------------------
          F_ALIGN: if (measure_done) begin
            if (count_a < best_count) begin
              best_count <= count_a;
              best_slip  <= slip;
            end
            if (slip == 7'sd32) begin
              action <= F_ALIGN_END;
            end else begin
              slip <= slip + 7'sd1;
              measure_start <= 1'b1;
            end
          end

          // An odd lag is made even by the monitor select. The select moves the
          // monitor's instant by one UI plus its own line's even-against-odd
          // error, so the monitor is swept again at the new select and aligned
          // once more; a second select change after that is a failure.
          F_ALIGN_END: begin
            slip <= best_slip;
            if (best_count == 24'd0 && !tried_select) begin
              mon_reswept <= 1'b0;
              pc <= pc + 4'd1;
              action <= F_ENTRY;
            end else if (best_count == 24'd0 && !mon_reswept) begin
              mon_resweep <= 1'b1;  mon_reswept <= 1'b1;  anchor <= phase_mon;
              target_mon <= 1'b1;  tried_select <= 1'b0;
              threshold <= 6'd32;
              action <= F_WALK_START;
            end else if (best_count != 24'd0 && !tried_select) begin
              tried_select <= 1'b1;
              sel_mon <= !sel_mon;
              slip <= -7'sd32;  best_count <= '1;
              measure_start <= 1'b1;
              action <= F_ALIGN;
            end else if (in_delay_loop) begin
              mon_reswept <= 1'b0;
              last_width <= '0;
              pc <= PC_DELAY_NEXT;
              action <= F_ENTRY;
            end else begin
              flags[MON_ALIGN] <= 1'b1;
              failed <= 1'b1;
            end
          end

          // -----------------------------------------------------------------
          // Skew trim at an edge of the data window
          // -----------------------------------------------------------------
          F_SKEW_WALK: begin
            if (phase_data != skew_hold) begin
              phase_data <= toward(phase_data, skew_hold);
            end else begin
              measure_start <= 1'b1;  measure_kind <= K_PRBS_SPLIT;  measure_dwell <= dwell_skew;
              action <= F_SKEW;
            end
          end

          // A point read clean moves the hold one code further out, because a
          // trim that narrows the spacing widens the window. Errors in 7/16 of
          // the bits or more come from a checker that never locked or runs a
          // bit off the stream, which count about half.
          F_SKEW: if (measure_done) begin
            if (count_a == 24'd0 && count_b == 24'd0) begin
              if (phase_data == (skew_high ? 6'd63 : 6'd0)) begin
                flags[NO_SKEW_EDGE] <= 1'b1;  failed <= 1'b1;
              end else begin
                phase_data <= skew_high ? phase_data + 6'd1 : phase_data - 6'd1;
                skew_hold  <= skew_high ? skew_hold + 6'd1 : skew_hold - 6'd1;
                skew_started <= 1'b0;
                measure_start <= 1'b1;
              end
            end else if (skew_total >= 25'(measure_dwell) * 25'd14) begin
              flags[NO_SKEW_EDGE] <= 1'b1;  failed <= 1'b1;
            end else if (count_a == count_b) begin
              action <= F_WALK_BACK;
            end else if (!skew_started || skew_wants_up == skew_up) begin
              skew_started  <= 1'b1;
              skew_up       <= skew_wants_up;
              if (skew_at_rail) begin
                flags[SKEW_RAIL] <= 1'b1;  failed <= 1'b1;
              end else begin
                skew <= skew_wants_up ? skew + 6'd1 : skew - 6'd1;
                measure_start <= 1'b1;
              end
            end else begin
              // The counts crossed between the last two codes, a step apart
              action <= F_WALK_BACK;
            end
          end

          // -----------------------------------------------------------------
          // Level scans: monitor threshold, or a data slicer trim
          // -----------------------------------------------------------------
          F_LEVEL: if (measure_done) begin
            if (clean_point && !in_run) begin
              in_run <= 1'b1;
              run_start <= level_code;
            end
            if (!clean_point) in_run <= 1'b0;
            if (closes_run && closed_length > best_length) begin
              best_length <= closed_length;
              best_start  <= closed_start;
            end
            // A centring scan clean at both rails has no edge to centre on; a
            // ranking height clean at both rails is as tall as the threshold reach
            if (level_code == 6'd0) low_rail_clean <= clean_point;
            if (level_code == 6'd63 && clean_point && low_rail_clean && procedure != P_MON_HEIGHT)
              best_length <= '0;
            if (level_code == 6'd63) begin
              action <= F_LEVEL_END;
            end else begin
              case (level_target)
                L_EVEN:  trim_even <= level_code + 6'd1;
                L_ODD:   trim_odd  <= level_code + 6'd1;
                default: threshold <= level_code + 6'd1;
              endcase
              measure_start <= 1'b1;
            end
          end

          F_LEVEL_END: begin
            action <= F_ENTRY;
            pc <= pc + 4'd1;
            if (procedure == P_MON_HEIGHT) begin
              threshold  <= 6'd32;
              mon_height <= best_length;
            end else if (level_target == L_MON) begin
              threshold <= 6'd32;
              if (best_length != 7'd0)
                trim_mon <= clamp_code(trim_invert ? $signed({7'd0, trim_mon}) - 13'(trim_move)
                                                   : $signed({7'd0, trim_mon}) + 13'(trim_move));
            end else if (best_length != 7'd0) begin
              if (level_target == L_EVEN) trim_even <= best_start + 6'((best_length - 7'd1) >> 1);
              else                        trim_odd  <= best_start + 6'((best_length - 7'd1) >> 1);
            end else begin
              if (level_target == L_EVEN) trim_even <= saved_trim;
              else                        trim_odd  <= saved_trim;
            end
            if (best_length == 7'd0 && !in_delay_loop) begin
              flags[NO_LEVEL_EYE] <= 1'b1;
              failed <= 1'b1;
            end
          end

          // -----------------------------------------------------------------
          // Sign-sign LMS, blocks alternating between +dLev and -dLev
          // -----------------------------------------------------------------
          // Each tap dithers by a code or two about its optimum, so the taps
          // kept are the rounded mean over the last blocks
          F_LMS: if (measure_done) begin
            for (int i = 0; i < 5; i++) tap[i] <= adapt(tap[i], vote[i]);
            if (step == S_LMS && adapt(tap[1], vote[1]) ==? 6'b?11111) flags[MAIN_TAP_FULL] <= 1'b1;
            if (averaging)
              for (int i = 0; i < 5; i++)
                tap_total[i] <= tap_total[i] + 14'(tap_value(adapt(tap[i], vote[i])));
            if (block + 16'd1 >= lms_blocks) begin
              if (averaging)
                for (int i = 0; i < 5; i++)
                  tap[i] <= tap_mean(tap_total[i] + 14'(tap_value(adapt(tap[i], vote[i]))));
              threshold <= 6'd32;
              pc <= pc + 4'd1;
              action <= F_ENTRY;
            end else begin
              block <= block + 16'd1;
              lms_level <= !lms_level;
              threshold <= lms_level ? 6'd32 - 6'(dlev) : 6'd32 + 6'(dlev);
              measure_start <= 1'b1;
            end
          end

          // -----------------------------------------------------------------
          // Eye scan: monitor threshold at each phase, monitor's own PRBS
          // -----------------------------------------------------------------
          F_EYE_START: begin
            if (phase_mon != scan_code) begin
              phase_mon <= toward(phase_mon, scan_code);
            end else begin
              threshold <= 6'd0;  eye_found <= 1'b0;
              measure_start <= 1'b1;  measure_kind <= K_PRBS_MON;  measure_dwell <= dwell_scan;
              action <= F_EYE;
            end
          end

          F_EYE: if (measure_done) begin
            if (clean_point) begin
              if (!eye_found) eye_low <= threshold;
              eye_high  <= threshold;
              eye_found <= 1'b1;
            end
            if (threshold == 6'd63) begin
              contour_write <= 1'b1;
              contour_index <= phase_mon;
              if (clean_point && eye_found && eye_low == 6'd0)
                contour_value <= {1'b0, 6'd0, 6'd63};
              else if (eye_found || clean_point)
                contour_value <= {1'b1, clean_point ? threshold : eye_high,
                                  eye_found ? eye_low : threshold};
              else
                contour_value <= {1'b0, 6'd0, 6'd63};
              threshold <= 6'd32;
              if (scan_left == 7'd1) begin
                action <= F_EYE_BACK;
              end else begin
                scan_virtual <= scan_virtual + 8'sd1;
                scan_left    <= scan_left - 7'd1;
                action <= F_EYE_START;
              end
            end else begin
              threshold <= threshold + 6'd1;
              measure_start <= 1'b1;
            end
          end

          F_EYE_BACK: begin
            if (phase_mon != mon_centre) begin
              phase_mon <= toward(phase_mon, mon_centre);
            end else begin
              pc <= pc + 4'd1;
              action <= F_ENTRY;
            end
          end

          // -----------------------------------------------------------------
          // Delay pick: the longest run of visited codes at the best figure,
          // then its middle member; unvisited codes do not break a run
          // -----------------------------------------------------------------
          F_PICK: begin
            if (!pick_second) begin
              if (visited[pick_code]) begin
                pick_in_run <= pick_best;
                run_first   <= run_from;
                run_length  <= run_size;
              end
              if (longer) begin
                pick_start  <= run_from;
                pick_length <= run_size;
              end
              if (pick_index == 6'd31) begin
                if (best_figure == 14'd0) begin
                  failed <= 1'b1;
                  flags[NO_MON_EYE] <= 1'b1;
                end
                pick_second <= 1'b1;
                pick_seen   <= '0;
                pick_index  <= {1'b0, longer ? run_from : pick_start};
              end else begin
                pick_index <= pick_index + 6'd1;
              end
            end else if (!visited[pick_code] || pick_seen != (pick_length - 6'd1) >> 1) begin
              if (visited[pick_code]) pick_seen <= pick_seen + 6'd1;
              pick_index <= pick_index + 6'd1;
            end else if (pick_final) begin
              best_delay <= pick_code;
              pc <= PC_DELAY_BEST;
              action <= F_ENTRY;
            end else begin
              delay_fine <= 1'b1;
              delay_code <= leader_low;
              fine_last  <= leader_high;
              warm_taps  <= best_taps;
              pc <= PC_DELAY_SET;
              action <= F_ENTRY;
            end
          end

          default: action <= F_ENTRY;
        endcase
      end
    end
  end

endmodule
