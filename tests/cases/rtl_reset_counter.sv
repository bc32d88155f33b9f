// ---------------------------------------------------------------------------
// rtl_reset_counter.sv    counter and register, every flop reset
// ---------------------------------------------------------------------------

module rtl_reset_counter (
    input  logic       clk,
    input  logic       rst,
    input  logic [3:0] level,
    output logic [3:0] held,
    output logic [3:0] count
);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      held  <= '0;
      count <= '0;
    end else begin
      held  <= level;
      count <= count + 4'd1;
    end
  end

endmodule
