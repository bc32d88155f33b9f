// ---------------------------------------------------------------------------
// rtl_reset_counter_unreset.sv    counter whose flops escape the reset
// ---------------------------------------------------------------------------

module rtl_reset_counter (
    input  logic       clk,
    input  logic       rst,
    input  logic [3:0] level,
    output logic [3:0] held,
    output logic [3:0] count
);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) held <= '0;
    else     held <= level;
  end

  always_ff @(posedge clk) count <= count + 4'd1;

endmodule
