// ---------------------------------------------------------------------------
// khafe_prbs_check.sv    PRBS7/15 checker with a locked local generator
// ---------------------------------------------------------------------------

module khafe_prbs_check #(
    parameter int WIDTH      = 32,
    parameter int COUNT      = $clog2(WIDTH + 1),
    parameter int HALF       = $clog2(WIDTH / 2 + 1),
    parameter int LOCK_WORDS = 2,
    parameter int LOSS_BITS  = WIDTH / 4
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [WIDTH-1:0] word,
    input  logic             prbs15,
    input  logic             invert,
    input  logic             clear,
    input  logic             hold,
    input  logic             keep_lock,
    input  logic             load_bits,
    input  logic             load_errors,
    input  logic [31:0]      load_value,
    output logic [COUNT-1:0] word_errors,
    output logic [HALF-1:0]  even_errors,
    output logic [HALF-1:0]  odd_errors,
    output logic             locked,
    output logic             lost,
    output logic [31:0]      bits,
    output logic [31:0]      errors
);

  logic [WIDTH-1:0]  received;
  logic [14:0]       history;
  logic [WIDTH+14:0] own_stream;
  logic [WIDTH-1:0]  local_bits;
  logic [WIDTH-1:0]  own_errors;
  logic [WIDTH-1:0]  local_errors;
  logic [COUNT-1:0]  own_count;
  logic [COUNT-1:0]  local_count;
  logic [HALF-1:0]   local_even;
  logic [HALF-1:0]   local_odd;
  logic              all_equal;
  logic              own_clean;
  logic              locking;
  logic              losing;
  logic [1:0]        mode;
  logic [$clog2(LOCK_WORDS + 1)-1:0] clean_run;
  logic [32:0]       bits_sum;
  logic [32:0]       errors_sum;

  assign received  = word ^ {WIDTH{invert}};
  assign all_equal = word == '0 || word == '1;

  // Bit n follows bits n-6 and n-7 (PRBS7) or n-14 and n-15 (PRBS15). The
  // received stream checks itself while the checker seeks; once locked, the
  // local generator runs on from its own history.
  function automatic logic [WIDTH-1:0] generate_bits(input logic [14:0] seed, input logic long);
    logic [WIDTH+14:0] stream;
    stream = '0;
    stream[14:0] = seed;
    for (int i = 0; i < WIDTH; i++)
      stream[i + 15] = long ? stream[i + 1] ^ stream[i] : stream[i + 9] ^ stream[i + 8];
    return stream[WIDTH+14:15];
  endfunction

  assign own_stream = {received, history};

  always_comb begin
    for (int i = 0; i < WIDTH; i++)
      own_errors[i] = received[i] ^ (prbs15 ? own_stream[i + 1] ^ own_stream[i]
                                            : own_stream[i + 9] ^ own_stream[i + 8]);
  end

  assign local_bits   = generate_bits(history, prbs15);
  assign local_errors = received ^ local_bits;

  // Errors of the even and odd word bits apart, which the two data slicers decide
  always_comb begin
    own_count  = '0;
    local_even = '0;
    local_odd  = '0;
    for (int i = 0; i < WIDTH; i++) own_count = own_count + COUNT'(own_errors[i]);
    for (int i = 0; i < WIDTH / 2; i++) begin
      local_even = local_even + HALF'(local_errors[2*i]);
      local_odd  = local_odd  + HALF'(local_errors[2*i + 1]);
    end
  end

  assign local_count = COUNT'(local_even) + COUNT'(local_odd);

  // Lock after LOCK_WORDS clean words in a row; lost on an all-equal word or
  // on more than LOSS_BITS errors in one word. Unlocked words count every bit.
  // While keep_lock is set the local generator runs on through any error rate,
  // so a point past the eye's edge is counted bit by bit.
  assign own_clean   = own_count == '0 && !all_equal;
  assign locking     = !locked && own_clean && 32'(clean_run) + 32'd1 >= 32'(LOCK_WORDS);
  assign losing      = locked && !keep_lock && (all_equal || 32'(local_count) > 32'(LOSS_BITS));
  assign word_errors = locked   ? (all_equal ? COUNT'(WIDTH) : local_count) :
                       locking  ? '0 : COUNT'(WIDTH);
  assign even_errors = locked   ? (all_equal ? HALF'(WIDTH / 2) : local_even) :
                       locking  ? '0 : HALF'(WIDTH / 2);
  assign odd_errors  = locked   ? (all_equal ? HALF'(WIDTH / 2) : local_odd) :
                       locking  ? '0 : HALF'(WIDTH / 2);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      history   <= '0;
      locked    <= 1'b0;
      clean_run <= '0;
      mode      <= '0;
    end else begin
      mode <= {prbs15, invert};
      if (mode != {prbs15, invert}) begin
        locked    <= 1'b0;
        clean_run <= '0;
        history   <= received[WIDTH-1 -: 15];
      end else if (locked) begin
        if (losing) begin
          locked    <= 1'b0;
          clean_run <= '0;
          history   <= received[WIDTH-1 -: 15];
        end else begin
          history   <= local_bits[WIDTH-1 -: 15];
        end
      end else begin
        history   <= received[WIDTH-1 -: 15];
        locked    <= locking;
        if (!own_clean)                            clean_run <= '0;
        else if (32'(clean_run) < 32'(LOCK_WORDS)) clean_run <= clean_run + 1'b1;
      end
    end
  end

  // Saturating counters, loaded over the bus for test
  assign bits_sum   = {1'b0, bits} + 33'(WIDTH);
  assign errors_sum = {1'b0, errors} + 33'(word_errors);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      bits   <= '0;
      errors <= '0;
      lost   <= 1'b0;
    end else if (clear) begin
      bits   <= '0;
      errors <= '0;
      lost   <= 1'b0;
    end else begin
      if (load_bits)         bits   <= load_value;
      else if (!hold)        bits   <= bits_sum[32]   ? '1 : bits_sum[31:0];
      if (load_errors)       errors <= load_value;
      else if (!hold)        errors <= errors_sum[32] ? '1 : errors_sum[31:0];
      if (losing && !hold)   lost   <= 1'b1;
    end
  end

endmodule
