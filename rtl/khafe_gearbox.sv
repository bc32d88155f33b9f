// ---------------------------------------------------------------------------
// khafe_gearbox.sv    4:1 gearbox from clk2g lines to words
// ---------------------------------------------------------------------------

module khafe_gearbox (
    input  logic        clk2g,
    input  logic        rst,
    input  logic [7:0]  d,
    input  logic [3:0]  m,
    output logic        clk_word,
    output logic [31:0] data_word,
    output logic [15:0] mon_word
);

  logic        rst_line;
  logic [1:0]  slot;
  logic [23:0] data_slots;
  logic [11:0] mon_slots;
  logic [7:0]  data_ui;

  khafe_reset_sync line_reset (.clk(clk2g), .rst_in(rst), .rst_out(rst_line));

  // Serial order d0 d4 d1 d5 d2 d6 d3 d7
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      data_ui[2*k]     = d[k];
      data_ui[2*k + 1] = d[4 + k];
    end
  end

  // Slot counter and word clock
  always_ff @(posedge clk2g or posedge rst_line) begin
    if (rst_line) slot <= 2'd0;
    else          slot <= slot + 2'd1;
  end

  // The word clock is the slot counter's MSB, a flop output. It rises two
  // line clocks after a word is loaded and falls as the next one loads.
  assign clk_word = slot[1];

  // Slots 0 to 2, then the whole word
  always_ff @(posedge clk2g or posedge rst_line) begin
    if (rst_line) begin
      data_slots <= '0;
      mon_slots  <= '0;
      data_word  <= '0;
      mon_word   <= '0;
    end else begin
      case (slot)
        2'd0: begin data_slots[7:0]   <= data_ui; mon_slots[3:0]  <= m; end
        2'd1: begin data_slots[15:8]  <= data_ui; mon_slots[7:4]  <= m; end
        2'd2: begin data_slots[23:16] <= data_ui; mon_slots[11:8] <= m; end
        default: begin
          data_word <= {data_ui, data_slots};
          mon_word  <= {m, mon_slots};
        end
      endcase
    end
  end

endmodule
