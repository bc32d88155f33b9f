// ---------------------------------------------------------------------------
// gearbox_tb.sv    bit order of the 4:1 gearbox against PRBS7
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module gearbox_tb;

  localparam int CYCLES = 1200;
  localparam int WORDS  = 64;

  logic        clk2g = 1'b0;
  logic        rst   = 1'b1;
  logic [7:0]  d     = '0;
  logic [3:0]  m     = '0;
  logic        clk_word;
  logic [31:0] data_word;
  logic [15:0] mon_word;

  khafe_gearbox dut (.clk2g, .rst, .d, .m, .clk_word, .data_word, .mon_word);

  // Serial PRBS7, s[n] = s[n-6] ^ s[n-7]
  logic stream [8 * CYCLES];

  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int n = 0; n < 8 * CYCLES; n++) begin
      stream[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
  end

  always #250 clk2g = !clk2g;

  // Lines of cycle c: d0 d4 d1 d5 d2 d6 d3 d7 earliest first, monitor on even UIs
  int cycle = 0;
  always @(posedge clk2g) begin
    #50;
    for (int k = 0; k < 4; k++) begin
      d[k]     = stream[8 * cycle + 2 * k];
      d[4 + k] = stream[8 * cycle + 2 * k + 1];
      m[k]     = stream[8 * cycle + 2 * k];
    end
    cycle = cycle + 1;
  end

  // Words as captured on the word clock
  logic [31:0] data_seen [WORDS];
  logic [15:0] mon_seen  [WORDS];
  int          captured = 0;

  always @(posedge clk_word) begin
    if (!rst && captured < WORDS) begin
      data_seen[captured] = data_word;
      mon_seen[captured]  = mon_word;
      captured = captured + 1;
    end
  end

  initial begin
    int offset;
    int data_errors;
    int mon_errors;
    int tried;

    repeat (5) @(posedge clk2g);
    #100 rst = 1'b0;
    wait (captured == WORDS);

    // The word boundary falls on a line clock edge, so offsets go in steps of 8 UI
    offset = -1;
    for (tried = 0; tried < 8 * 64 && offset < 0; tried += 8) begin
      data_errors = 0;
      for (int i = 0; i < 32; i++) if (data_seen[8][i] !== stream[tried + i]) data_errors++;
      if (data_errors == 0) offset = tried - 8 * 32;
    end

    data_errors = 0;
    mon_errors  = 0;
    if (offset < 0) begin
      data_errors = 1;
    end else begin
      for (int w = 8; w < WORDS; w++) begin
        for (int i = 0; i < 32; i++)
          if (data_seen[w][i] !== stream[offset + 32 * w + i]) data_errors++;
        for (int j = 0; j < 16; j++)
          if (mon_seen[w][j] !== stream[offset + 32 * w + 2 * j]) mon_errors++;
      end
    end

    $display("gearbox_offset_ui = %0d", offset);
    $display("gearbox_words = %0d", WORDS - 8);
    $display("gearbox_data_errors = %0d", data_errors);
    $display("gearbox_mon_errors = %0d", mon_errors);
    if (data_errors == 0 && mon_errors == 0) $display("GEARBOX PASS");
    else                                     $display("GEARBOX FAIL");
    $finish;
  end

  initial begin
    #(CYCLES * 500);
    $display("GEARBOX FAIL: time-out");
    $finish;
  end

endmodule
