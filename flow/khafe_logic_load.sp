* ---------------------------------------------------------------
* khafe_logic_load.sp    khafe_logic's input pins on the lines and clk2g
* ---------------------------------------------------------------
* Written by python3 flow/portload.py from the flow's routed netlist and
* extraction; do not edit. Source:
*   6_final.v and 6_final.spef of the flow's design run of
*   bf64884's logic with line input delays of 375 and 275 ps
* Each port carries the cells that it drives in the routed logic and its
* routed capacitance, plus the route from khafe_rx to the pin, which has
* no layout yet (2 fF a line, 3 fF on clk2g).

.subckt BUFx24_ASAP7_75t_R A VDD VSS Y
NM1 Y AN VDD VDD pmos_rvt l=20n nfin=72
NM0 AN A VDD VDD pmos_rvt l=20n nfin=12
NM3 Y AN VSS VSS nmos_rvt l=20n nfin=72
NM2 AN A VSS VSS nmos_rvt l=20n nfin=12
.ends

.subckt BUFx2_ASAP7_75t_R A VDD VSS Y
NM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends

.subckt khafe_logic_load d0 d1 d2 d3 d4 d5 d6 d7 m0 m1 m2 m3 clk2g vdd vss
* d[0]: 1 pin(s), routed 2.678 fF
Xd0_input3147 d0 vdd vss d0_input3147_y BUFx2_ASAP7_75t_R
Cw_d0 d0 vss 4.6784e-15
* d[1]: 1 pin(s), routed 2.613 fF
Xd1_input3148 d1 vdd vss d1_input3148_y BUFx2_ASAP7_75t_R
Cw_d1 d1 vss 4.6132e-15
* d[2]: 1 pin(s), routed 1.443 fF
Xd2_input3149 d2 vdd vss d2_input3149_y BUFx2_ASAP7_75t_R
Cw_d2 d2 vss 3.4428e-15
* d[3]: 1 pin(s), routed 1.329 fF
Xd3_input3150 d3 vdd vss d3_input3150_y BUFx2_ASAP7_75t_R
Cw_d3 d3 vss 3.3288e-15
* d[4]: 1 pin(s), routed 1.831 fF
Xd4_input3151 d4 vdd vss d4_input3151_y BUFx2_ASAP7_75t_R
Cw_d4 d4 vss 3.8305e-15
* d[5]: 1 pin(s), routed 2.093 fF
Xd5_input3152 d5 vdd vss d5_input3152_y BUFx2_ASAP7_75t_R
Cw_d5 d5 vss 4.0927e-15
* d[6]: 1 pin(s), routed 2.692 fF
Xd6_input3153 d6 vdd vss d6_input3153_y BUFx2_ASAP7_75t_R
Cw_d6 d6 vss 4.6924e-15
* d[7]: 1 pin(s), routed 2.160 fF
Xd7_input3154 d7 vdd vss d7_input3154_y BUFx2_ASAP7_75t_R
Cw_d7 d7 vss 4.1597e-15
* m[0]: 1 pin(s), routed 0.901 fF
Xm0_input3155 m0 vdd vss m0_input3155_y BUFx2_ASAP7_75t_R
Cw_m0 m0 vss 2.9011e-15
* m[1]: 1 pin(s), routed 0.891 fF
Xm1_input3156 m1 vdd vss m1_input3156_y BUFx2_ASAP7_75t_R
Cw_m1 m1 vss 2.8912e-15
* m[2]: 1 pin(s), routed 0.913 fF
Xm2_input3157 m2 vdd vss m2_input3157_y BUFx2_ASAP7_75t_R
Cw_m2 m2 vss 2.9130e-15
* m[3]: 1 pin(s), routed 1.838 fF
Xm3_input3158 m3 vdd vss m3_input3158_y BUFx2_ASAP7_75t_R
Cw_m3 m3 vss 3.8382e-15
* clk2g: 1 pin(s), routed 2.312 fF
Xclk2g_clkbuf_0_clk2g clk2g vdd vss clk2g_clkbuf_0_clk2g_y BUFx24_ASAP7_75t_R
Cw_clk2g clk2g vss 5.3118e-15
.ends
