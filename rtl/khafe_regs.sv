// ---------------------------------------------------------------------------
// khafe_regs.sv    register block of the receive logic
// ---------------------------------------------------------------------------

module khafe_regs (
    input  logic              clk,
    input  logic              rst,

    input  logic [7:0]        addr,
    input  logic [31:0]       wdata,
    input  logic              write,
    input  logic              read,
    output logic [31:0]       rdata,

    // Codes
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

    // Sequencer settings
    output logic              go,
    output logic [2:0]        start_step,
    output logic              single_step,
    output logic [15:0]       dwell_trim,
    output logic [15:0]       dwell_phase,
    output logic [15:0]       dwell_scan,
    output logic [15:0]       dwell_align,
    output logic [15:0]       dwell_lms,
    output logic [15:0]       lms_blocks,
    output logic [15:0]       dwell_rank,
    output logic [15:0]       dwell_skew,
    output logic [4:0]        dlev,
    output logic [4:0][5:0]   preset,
    output logic [4:0]        coarse_step,
    output logic [7:0]        trim_ratio,
    output logic              trim_invert,
    output logic [6:0]        ui_data,
    output logic [6:0]        ui_mon,
    output logic [3:0]        latency,
    output logic [5:0][23:0]  timeout_limit,
    output logic              code_write,

    // Checker
    output logic              prbs15,
    output logic              prbs_invert,
    output logic              prbs_hold,
    output logic              prbs_clear,
    output logic [3:0]        counter_load,
    output logic [31:0]       counter_value,
    input  logic [31:0]       data_bits,
    input  logic [31:0]       data_errors,
    input  logic [31:0]       mon_bits,
    input  logic [31:0]       mon_errors,
    input  logic              data_locked,
    input  logic              mon_locked,
    input  logic              data_lost,
    input  logic              mon_lost,

    // Sequencer
    input  logic              seq_busy,
    input  logic [4:0]        seq_delay,
    input  logic [4:0][5:0]   seq_tap,
    input  logic [5:0]        seq_trim_even,
    input  logic [5:0]        seq_trim_odd,
    input  logic [5:0]        seq_trim_mon,
    input  logic [5:0]        seq_threshold,
    input  logic [5:0]        seq_phase_data,
    input  logic              seq_sel_data,
    input  logic [5:0]        seq_phase_mon,
    input  logic              seq_sel_mon,
    input  logic signed [6:0] seq_slip,
    input  logic [5:0]        seq_skew,
    input  logic              seq_done,
    input  logic              seq_failed,
    input  logic [2:0]        seq_step,
    input  logic [4:0]        seq_procedure,
    input  logic [4:0]        seq_action,
    input  logic [10:0]       seq_flags,
    input  logic [2:0]        seq_timeout_step,
    input  logic [4:0]        seq_timeout_procedure,
    input  logic [4:0]        seq_best_delay,
    input  logic [13:0]       seq_best_figure,
    input  logic [6:0]        seq_data_width,
    input  logic [6:0]        seq_mon_width,
    input  logic [6:0]        seq_mon_height,
    input  logic              contour_clear,
    input  logic              contour_write,
    input  logic [5:0]        contour_index,
    input  logic [12:0]       contour_value
);

  // -------------------------------------------------------------------------
  // Address map
  // -------------------------------------------------------------------------

  localparam logic [7:0] A_CONTROL      = 8'h00;
  localparam logic [7:0] A_STATUS       = 8'h01;
  localparam logic [7:0] A_FLAGS        = 8'h02;
  localparam logic [7:0] A_DELAY        = 8'h03;
  localparam logic [7:0] A_TAP          = 8'h04;   // 0x04 to 0x08
  localparam logic [7:0] A_TRIM_EVEN    = 8'h09;
  localparam logic [7:0] A_TRIM_ODD     = 8'h0A;
  localparam logic [7:0] A_TRIM_MON     = 8'h0B;
  localparam logic [7:0] A_THRESHOLD    = 8'h0C;
  localparam logic [7:0] A_PHASE_DATA   = 8'h0D;
  localparam logic [7:0] A_PHASE_MON    = 8'h0E;
  localparam logic [7:0] A_SLIP         = 8'h0F;
  localparam logic [7:0] A_PRBS         = 8'h10;
  localparam logic [7:0] A_DATA_BITS    = 8'h11;
  localparam logic [7:0] A_DATA_ERRORS  = 8'h12;
  localparam logic [7:0] A_MON_BITS     = 8'h13;
  localparam logic [7:0] A_MON_ERRORS   = 8'h14;
  localparam logic [7:0] A_DWELL_TRIM   = 8'h15;
  localparam logic [7:0] A_DWELL_PHASE  = 8'h16;
  localparam logic [7:0] A_DWELL_SCAN   = 8'h17;
  localparam logic [7:0] A_DWELL_ALIGN  = 8'h18;
  localparam logic [7:0] A_DWELL_LMS    = 8'h19;
  localparam logic [7:0] A_LMS_BLOCKS   = 8'h1A;
  localparam logic [7:0] A_DLEV         = 8'h1B;
  localparam logic [7:0] A_PRESET       = 8'h1C;   // 0x1C to 0x20
  localparam logic [7:0] A_DELAY_SEARCH = 8'h21;
  localparam logic [7:0] A_EYE_WIDTHS   = 8'h22;
  localparam logic [7:0] A_TRIM         = 8'h23;
  localparam logic [7:0] A_LATENCY      = 8'h24;
  localparam logic [7:0] A_TIMEOUT      = 8'h25;   // 0x25 to 0x2A, steps 1 to 6
  localparam logic [7:0] A_UI_CODES     = 8'h2B;
  localparam logic [7:0] A_DWELL_RANK   = 8'h2C;
  localparam logic [7:0] A_SKEW         = 8'h2D;
  localparam logic [7:0] A_DWELL_SKEW   = 8'h2E;
  localparam logic [7:0] A_CONTOUR      = 8'h40;   // 0x40 to 0x7F, one a phase

  // -------------------------------------------------------------------------
  // Reset values
  // -------------------------------------------------------------------------

  localparam logic [29:0]       PRESET_RESET  = {6'd0, 6'd0, 6'b101000, 6'd16, 6'd0};
  localparam logic [143:0]      TIMEOUT_RESET = {24'd1048576, 24'd65536, 24'd131072,
                                                24'd2097152, 24'd65536, 24'd4096};

  logic [12:0] contour [64];
  logic        bus_codes;
  logic        code_address;

  // Codes written over the bus while the sequencer runs are dropped
  assign bus_codes     = write && !seq_busy;
  assign code_address  = (addr >= A_DELAY && addr <= A_SLIP) || addr == A_SKEW;
  assign code_write    = bus_codes && code_address;
  assign counter_value = wdata;

  always_comb begin
    counter_load = '0;
    if (write) begin
      counter_load[0] = addr == A_DATA_BITS;
      counter_load[1] = addr == A_DATA_ERRORS;
      counter_load[2] = addr == A_MON_BITS;
      counter_load[3] = addr == A_MON_ERRORS;
    end
  end

  // -------------------------------------------------------------------------
  // Writes
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      go <= 1'b0;  start_step <= 3'd1;  single_step <= 1'b0;
      delay <= '0;  tap <= '0;
      trim_even <= 6'd32;  trim_odd <= 6'd32;  trim_mon <= 6'd32;  threshold <= 6'd32;
      phase_data <= '0;  sel_data <= 1'b0;  phase_mon <= '0;  sel_mon <= 1'b0;  slip <= '0;
      skew <= 6'd32;
      prbs15 <= 1'b0;  prbs_invert <= 1'b0;  prbs_hold <= 1'b0;  prbs_clear <= 1'b0;
      dwell_trim <= 16'd128;  dwell_phase <= 16'd32;  dwell_scan <= 16'd128;
      dwell_align <= 16'd8;  dwell_lms <= 16'd16;  lms_blocks <= 16'd1024;
      dwell_rank <= 16'd256;  dwell_skew <= 16'd256;  dlev <= 5'd20;  preset <= PRESET_RESET;
      coarse_step <= 5'd4;
      trim_ratio <= 8'd16;  trim_invert <= 1'b0;
      latency <= 4'd2;  timeout_limit <= TIMEOUT_RESET;
      ui_data <= '0;  ui_mon <= '0;
    end else begin
      go <= 1'b0;
      prbs_clear <= 1'b0;

      // The sequencer owns the codes while it runs
      if (seq_busy) begin
        delay <= seq_delay;  tap <= seq_tap;
        trim_even <= seq_trim_even;  trim_odd <= seq_trim_odd;
        trim_mon <= seq_trim_mon;  threshold <= seq_threshold;
        phase_data <= seq_phase_data;  sel_data <= seq_sel_data;
        phase_mon <= seq_phase_mon;  sel_mon <= seq_sel_mon;  slip <= seq_slip;
        skew <= seq_skew;
      end

      if (write) begin
        case (addr)
          A_CONTROL: begin
            go <= wdata[0];
            start_step <= wdata[3:1];
            single_step <= wdata[4];
          end
          A_PRBS: begin
            prbs15 <= wdata[0];  prbs_invert <= wdata[1];
            prbs_hold <= wdata[2];  prbs_clear <= wdata[3];
          end
          A_DWELL_TRIM:   dwell_trim  <= wdata[15:0];
          A_DWELL_PHASE:  dwell_phase <= wdata[15:0];
          A_DWELL_SCAN:   dwell_scan  <= wdata[15:0];
          A_DWELL_ALIGN:  dwell_align <= wdata[15:0];
          A_DWELL_LMS:    dwell_lms   <= wdata[15:0];
          A_LMS_BLOCKS:   lms_blocks  <= wdata[15:0];
          A_DWELL_RANK:   dwell_rank  <= wdata[15:0];
          A_DWELL_SKEW:   dwell_skew  <= wdata[15:0];
          A_DLEV:         dlev        <= (wdata[31:5] != '0) ? 5'd31 : wdata[4:0];
          A_DELAY_SEARCH: coarse_step <= wdata[4:0];
          A_TRIM: begin
            trim_ratio  <= wdata[7:0];
            trim_invert <= wdata[8];
          end
          A_LATENCY:      latency     <= wdata[3:0];
          A_UI_CODES: begin
            ui_data <= wdata[6:0];
            ui_mon  <= wdata[14:8];
          end
          default: ;
        endcase
        for (int i = 0; i < 5; i++)
          if (addr == A_PRESET + 8'(i)) preset[i] <= wdata[5:0];
        for (int i = 0; i < 6; i++)
          if (addr == A_TIMEOUT + 8'(i)) timeout_limit[i] <= wdata[23:0];
      end

      if (bus_codes) begin
        case (addr)
          A_DELAY:      delay <= wdata[4:0];
          A_TRIM_EVEN:  trim_even <= wdata[5:0];
          A_TRIM_ODD:   trim_odd <= wdata[5:0];
          A_TRIM_MON:   trim_mon <= wdata[5:0];
          A_THRESHOLD:  threshold <= wdata[5:0];
          A_PHASE_DATA: begin phase_data <= wdata[5:0];  sel_data <= wdata[8]; end
          A_PHASE_MON:  begin phase_mon  <= wdata[5:0];  sel_mon  <= wdata[8]; end
          A_SLIP:       slip <= wdata[6:0];
          A_SKEW:       skew <= wdata[5:0];
          default: ;
        endcase
        for (int i = 0; i < 5; i++)
          if (addr == A_TAP + 8'(i)) tap[i] <= wdata[5:0];
      end
    end
  end

  // Eye contour, lowest and highest error-free threshold of each phase
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      for (int i = 0; i < 64; i++) contour[i] <= {1'b0, 6'd0, 6'd63};
    end else if (contour_clear) begin
      for (int i = 0; i < 64; i++) contour[i] <= {1'b0, 6'd0, 6'd63};
    end else if (contour_write) begin
      contour[contour_index] <= contour_value;
    end
  end

  // -------------------------------------------------------------------------
  // Reads
  // -------------------------------------------------------------------------

  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    case (addr)
      A_CONTROL:      read_value = {27'd0, single_step, start_step, 1'b0};
      A_STATUS:       read_value = {16'd0, seq_failed, seq_done, seq_busy,
                                    seq_action, seq_procedure, seq_step};
      A_FLAGS:        read_value = {11'd0, seq_timeout_procedure, 1'b0, seq_timeout_step,
                                    1'b0, seq_flags};
      A_DELAY:        read_value = {27'd0, delay};
      A_TRIM_EVEN:    read_value = {26'd0, trim_even};
      A_TRIM_ODD:     read_value = {26'd0, trim_odd};
      A_TRIM_MON:     read_value = {26'd0, trim_mon};
      A_THRESHOLD:    read_value = {26'd0, threshold};
      A_PHASE_DATA:   read_value = {23'd0, sel_data, 2'd0, phase_data};
      A_PHASE_MON:    read_value = {23'd0, sel_mon, 2'd0, phase_mon};
      A_SLIP:         read_value = {{25{slip[6]}}, slip};
      A_PRBS:         read_value = {25'd0, mon_lost, data_lost, mon_locked, data_locked,
                                    prbs_hold, prbs_invert, prbs15};
      A_DATA_BITS:    read_value = data_bits;
      A_DATA_ERRORS:  read_value = data_errors;
      A_MON_BITS:     read_value = mon_bits;
      A_MON_ERRORS:   read_value = mon_errors;
      A_DWELL_TRIM:   read_value = {16'd0, dwell_trim};
      A_DWELL_PHASE:  read_value = {16'd0, dwell_phase};
      A_DWELL_SCAN:   read_value = {16'd0, dwell_scan};
      A_DWELL_ALIGN:  read_value = {16'd0, dwell_align};
      A_DWELL_LMS:    read_value = {16'd0, dwell_lms};
      A_LMS_BLOCKS:   read_value = {16'd0, lms_blocks};
      A_DWELL_RANK:   read_value = {16'd0, dwell_rank};
      A_SKEW:         read_value = {26'd0, skew};
      A_DWELL_SKEW:   read_value = {16'd0, dwell_skew};
      A_DLEV:         read_value = {27'd0, dlev};
      A_DELAY_SEARCH: read_value = {2'd0, seq_best_figure, 3'd0, seq_best_delay, 3'd0, coarse_step};
      A_EYE_WIDTHS:   read_value = {9'd0, seq_mon_height, 1'b0, seq_mon_width, 1'b0, seq_data_width};
      A_TRIM:         read_value = {23'd0, trim_invert, trim_ratio};
      A_LATENCY:      read_value = {28'd0, latency};
      A_UI_CODES:     read_value = {17'd0, ui_mon, 1'b0, ui_data};
      default: begin
        for (int i = 0; i < 5; i++) begin
          if (addr == A_TAP + 8'(i))    read_value = {26'd0, tap[i]};
          if (addr == A_PRESET + 8'(i)) read_value = {26'd0, preset[i]};
        end
        for (int i = 0; i < 6; i++)
          if (addr == A_TIMEOUT + 8'(i)) read_value = {8'd0, timeout_limit[i]};
        if (addr[7:6] == A_CONTOUR[7:6]) read_value = {15'd0, contour[addr[5:0]][12], 2'd0,
                                              contour[addr[5:0]][11:6], 2'd0,
                                              contour[addr[5:0]][5:0]};
      end
    endcase
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst)       rdata <= '0;
    else if (read) rdata <= read_value;
  end

endmodule
