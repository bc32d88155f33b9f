// ---------------------------------------------------------------------------
// khafe_logic.sv    receive logic top: gearbox and word core
// ---------------------------------------------------------------------------

module khafe_logic (
    input  logic             clk2g,
    input  logic             rst,
    input  logic [7:0]       d,
    input  logic [3:0]       m,
    output logic             clk_word,

    input  logic [7:0]       addr,
    input  logic [31:0]      wdata,
    input  logic             write,
    input  logic             read,
    output logic [31:0]      rdata,

    output logic [4:0]       delay,
    output logic [4:0][4:0]  tap_mag,
    output logic [4:0]       tap_sign,
    output logic [5:0]       trim_even,
    output logic [5:0]       trim_odd,
    output logic [5:0]       trim_mon,
    output logic [5:0]       threshold,
    output logic [5:0]       phase_data,
    output logic             sel_data,
    output logic [5:0]       phase_mon,
    output logic             sel_mon,
    output logic [5:0]       skew
);

  logic [31:0] data_word;
  logic [15:0] mon_word;
  logic        rst_word;

  khafe_gearbox gearbox (
    .clk2g, .rst, .d, .m, .clk_word, .data_word, .mon_word
  );

  khafe_reset_sync word_reset (.clk(clk_word), .rst_in(rst), .rst_out(rst_word));

  khafe_core core (
    .clk(clk_word), .rst(rst_word), .data_word, .mon_word,
    .addr, .wdata, .write, .read, .rdata,
    .delay, .tap_mag, .tap_sign, .trim_even, .trim_odd, .trim_mon, .threshold,
    .phase_data, .sel_data, .phase_mon, .sel_mon, .skew
  );

endmodule
