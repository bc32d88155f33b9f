// Written here as a test input: a routed netlist in the flow's form, two lines
module khafe_logic (clk2g, d, m);
  input clk2g;
  input [7:0] d;
  input [3:0] m;
  wire net1;
  wire net2;
  BUFx2_ASAP7_75t_R input1 (.A(d[0]),
    .Y(net1));
  INVx1_ASAP7_75t_R \u_inv[3]  (.A(m[2]), .Y(net2));
  INVx1_ASAP7_75t_R second (.A(m[2]), .Y(net3));
  BUFx4_ASAP7_75t_R clkbuf_0_clk2g (.A(clk2g), .Y(clknet));
  AND2x2_ASAP7_75t_R gate (.A(d[3]), .B(net2), .Y(net4));
endmodule
