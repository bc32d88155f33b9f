// ---------------------------------------------------------------------------
// khafe_measure.sv    settle, dwell and count for the sequencer
// ---------------------------------------------------------------------------

module khafe_measure #(
    parameter int LOCK_WORDS = 2
) (
    input  logic               clk,
    input  logic               rst,
    input  logic [31:0]        data_word,
    input  logic [15:0]        mon_word,
    input  logic [5:0]         data_errors,
    input  logic [4:0]         even_errors,
    input  logic [4:0]         odd_errors,
    input  logic [4:0]         mon_errors,
    input  logic               data_locked,
    input  logic               mon_locked,
    input  logic signed [6:0]  slip,
    input  logic               start,
    input  logic [2:0]         kind,
    input  logic [15:0]        dwell,
    input  logic [3:0]         latency,
    input  logic               lms_level,
    output logic               done,
    output logic               counting,
    output logic [4:0]         quiet_words,
    output logic [23:0]        count_a,
    output logic [23:0]        count_b,
    output logic [23:0]        count_c,
    output logic [4:0][19:0]   vote
);

  // -------------------------------------------------------------------------
  // Kinds and settling
  // -------------------------------------------------------------------------

  localparam logic [2:0] ONES       = 3'd0;
  localparam logic [2:0] PRBS_DATA  = 3'd1;
  localparam logic [2:0] PRBS_MON   = 3'd2;
  localparam logic [2:0] MISMATCH   = 3'd3;
  localparam logic [2:0] LMS        = 3'd4;
  localparam logic [2:0] PRBS_SPLIT = 3'd5;

  // Words from the code write to the first count, past the analog latency:
  // the code register copy and the input register, one spare word, then the
  // checker history and its lock, or the two-word data delay plus a slip of
  // up to two monitor words and the lock.
  function automatic logic [4:0] settle(input logic [2:0] which, input logic [3:0] words);
    case (which)
      ONES:                settle = 5'(words) + 5'd2;
      PRBS_DATA, PRBS_MON, PRBS_SPLIT: settle = 5'(words) + 5'd3 + 5'(LOCK_WORDS);
      default:             settle = 5'(words) + 5'd6 + 5'(LOCK_WORDS);
    endcase
  endfunction

  // The checker's own counters wait as long after a code write or a clear
  assign quiet_words = settle(PRBS_DATA, latency);

  // -------------------------------------------------------------------------
  // Aligned streams
  // -------------------------------------------------------------------------

  logic [31:0] data_1, data_2;
  logic [2:0]  data_3;
  logic [15:0] mon_1, mon_2, mon_3, mon_4;
  logic [79:0] mon_history;
  logic [15:0] mon_aligned;
  logic [15:0] data_even;
  logic [34:0] data_context;
  logic [6:0]  window;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      data_1 <= '0; data_2 <= '0; data_3 <= '0;
      mon_1  <= '0; mon_2  <= '0; mon_3  <= '0; mon_4 <= '0;
    end else begin
      data_1 <= data_word; data_2 <= data_1; data_3 <= data_2[31:29];
      mon_1  <= mon_word;  mon_2  <= mon_1;  mon_3  <= mon_2;  mon_4 <= mon_3;
    end
  end

  // Monitor bit j pairs with bit 2j of the data word two words back; a
  // positive slip takes older monitor bits. A slip written beyond two words
  // is held at two words.
  assign mon_history  = {mon_word, mon_1, mon_2, mon_3, mon_4};
  assign window       = (slip > 7'sd32)  ? 7'd0  :
                        (slip < -7'sd32) ? 7'd64 : 7'(7'sd32 - slip);
  assign mon_aligned  = mon_history[window +: 16];
  assign data_context = {data_2, data_3};

  always_comb begin
    for (int j = 0; j < 16; j++) data_even[j] = data_2[2*j];
  end

  // -------------------------------------------------------------------------
  // Counts of one word
  // -------------------------------------------------------------------------

  logic [4:0]        ones_even, ones_odd, ones_mon, mismatches, selected;
  logic [4:0]        agree [5];
  logic [15:0]       use_bit;
  logic signed [6:0] word_vote [5];

  always_comb begin
    ones_even  = '0;
    ones_odd   = '0;
    ones_mon   = '0;
    mismatches = '0;
    selected   = '0;
    for (int j = 0; j < 16; j++) begin
      ones_even  = ones_even  + 5'(data_word[2*j]);
      ones_odd   = ones_odd   + 5'(data_word[2*j + 1]);
      ones_mon   = ones_mon   + 5'(mon_word[j]);
      mismatches = mismatches + 5'(mon_aligned[j] ^ data_even[j]);
      use_bit[j] = data_even[j] == lms_level;
      selected   = selected   + 5'(use_bit[j]);
    end
  end

  // Sign-sign products: the error sign is the monitor bit at +dLev (data 1)
  // or -dLev (data 0); tap i sees data bit 2j + 1 - i.
  always_comb begin
    for (int i = 0; i < 5; i++) begin
      agree[i] = '0;
      for (int j = 0; j < 16; j++)
        agree[i] = agree[i] + 5'(use_bit[j] && mon_aligned[j] == data_context[2*j + 4 - i]);
      word_vote[i] = $signed({1'b0, agree[i], 1'b0}) - $signed({2'b00, selected});
    end
  end

  // -------------------------------------------------------------------------
  // Settle, then count
  // -------------------------------------------------------------------------

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;

  logic [1:0]  state;
  logic [15:0] remaining;
  logic [2:0]  active;

  assign counting = state == COUNT;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state     <= IDLE;
      remaining <= '0;
      active    <= ONES;
      done      <= 1'b0;
      count_a   <= '0;
      count_b   <= '0;
      count_c   <= '0;
      vote      <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state     <= SETTLE;
        remaining <= 16'(settle(kind, latency));
        active    <= kind;
        count_a   <= '0;
        count_b   <= '0;
        count_c   <= '0;
        vote      <= '0;
      end else begin
        case (state)
          SETTLE: begin
            if (remaining <= 16'd1) begin
              state     <= COUNT;
              remaining <= (dwell == 16'd0) ? 16'd1 : dwell;
            end else begin
              remaining <= remaining - 16'd1;
            end
          end
          COUNT: begin
            case (active)
              ONES: begin
                count_a <= count_a + 24'(ones_even);
                count_b <= count_b + 24'(ones_odd);
                count_c <= count_c + 24'(ones_mon);
              end
              PRBS_DATA: count_a <= count_a + 24'(data_errors);
              PRBS_MON:  count_a <= count_a + 24'(mon_errors);
              PRBS_SPLIT: begin
                count_a <= count_a + 24'(even_errors);
                count_b <= count_b + 24'(odd_errors);
              end
              MISMATCH:  count_a <= count_a + ((data_locked && mon_locked) ? 24'(mismatches)
                                                                           : 24'd16);
              LMS:
                for (int i = 0; i < 5; i++)
                  vote[i] <= vote[i] + {{13{word_vote[i][6]}}, word_vote[i]};
              default: ;
            endcase
            if (remaining <= 16'd1) begin
              state <= IDLE;
              done  <= 1'b1;
            end else begin
              remaining <= remaining - 16'd1;
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
