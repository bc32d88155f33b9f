// ---------------------------------------------------------------------------
// rtl_reset_registers.sv    four registers, the third without reset
// ---------------------------------------------------------------------------

module rtl_reset_registers (
    input  logic       clk,
    input  logic       rst,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    input  logic       read,
    output logic [7:0] rdata
);

  logic [7:0] value [4];

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      value[0] <= 8'h11;
      value[1] <= 8'h22;
      value[3] <= 8'h44;
    end else if (write && addr != 2'd2) begin
      value[addr] <= wdata;
    end
  end

  always_ff @(posedge clk) begin
    if (write && addr == 2'd2) value[2] <= wdata;
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst)       rdata <= '0;
    else if (read) rdata <= value[addr];
  end

endmodule
