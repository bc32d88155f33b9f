// ---------------------------------------------------------------------------
// khafe_prbs_check.sv    self-synchronising PRBS7/15 checker
// ---------------------------------------------------------------------------

module khafe_prbs_check #(
    parameter int WIDTH = 32,
    parameter int COUNT = $clog2(WIDTH + 1)
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [WIDTH-1:0] word,
    input  logic             prbs15,
    input  logic             invert,
    input  logic             clear,
    input  logic             hold,
    output logic [COUNT-1:0] word_errors,
    output logic [31:0]      bits,
    output logic [31:0]      errors
);

  logic [14:0]       history;
  logic [WIDTH+14:0] stream;
  logic [WIDTH-1:0]  error_bits;
  logic [32:0]       bits_sum;
  logic [32:0]       errors_sum;

  assign stream = {word, history};

  // Bit n is checked against bits n-6 and n-7 (PRBS7) or n-14 and n-15 (PRBS15)
  always_comb begin
    for (int i = 0; i < WIDTH; i++) begin
      if (prbs15) error_bits[i] = stream[i + 15] ^ stream[i + 1] ^ stream[i]     ^ invert;
      else        error_bits[i] = stream[i + 15] ^ stream[i + 9] ^ stream[i + 8] ^ invert;
    end
  end

  always_comb begin
    word_errors = '0;
    for (int i = 0; i < WIDTH; i++) word_errors = word_errors + COUNT'(error_bits[i]);
  end

  // Saturating counters
  assign bits_sum   = {1'b0, bits} + 33'(WIDTH);
  assign errors_sum = {1'b0, errors} + 33'(word_errors);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      history <= '0;
      bits    <= '0;
      errors  <= '0;
    end else begin
      history <= word[WIDTH-1 -: 15];
      if (clear) begin
        bits   <= '0;
        errors <= '0;
      end else if (!hold) begin
        bits   <= bits_sum[32]   ? '1 : bits_sum[31:0];
        errors <= errors_sum[32] ? '1 : errors_sum[31:0];
      end
    end
  end

endmodule
