* ---------------------------------------------------------------
* khafe_phase.sp    6-bit switched-load clock phase delay
* ---------------------------------------------------------------
.subckt khafe_phase ck p0 p1 p2 p3 p4 p5 sel k0 k1 k2 k3 k4 k5 ckd ckdb vdd vss

* ---------------------------------------------------------------
* input buffer
* ---------------------------------------------------------------
Nnb1     d1     ck    vss  vss  nmos_lvt nfin=1 l=20n   $ light load on the receiver
Npb1     d1     ck    vdd  vdd  pmos_lvt nfin=1 l=20n
Nnb2     d2     d1    vss  vss  nmos_lvt nfin=2 l=20n   $ sharp edge into stage 0
Npb2     d2     d1    vdd  vdd  pmos_lvt nfin=2 l=20n
Cw_d1    d1     vss  {0.15f*cscale}
Cw_d2    d2     vss  {0.15f*cscale}

* ---------------------------------------------------------------
* loaded stages
* ---------------------------------------------------------------
* Thirty-two stages carry 64 identical unit loads (one is a dummy held
* off); two units a stage keep the edges whole at 8 GHz at ss. Bit k
* switches 2^k units, half on even and half on odd stages: a unit on an
* even stage slows the other clock edge than one on an odd stage, so an
* unbalanced bit moves the duty cycle and breaks monotonicity at the
* carries. Every carry leaves all but one unit in place.
* stage 0
Nn0      n0     d2    vss  vss  nmos_slvt nfin=2 l=20n   $ 2 fins: full swing at ss with two units
Np0      n0     d2    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n0    n0     vss  {0.15f*cscale}
Cu0_0    n0     u0_0   {0.45f*cscale}   $ step near 3 ps at ss
Ns0_0    u0_0   p5   vss  vss  nmos_lvt nfin=2 l=20n   $ 2 fins: switch RC under 2 ps
Cw_u0_0  u0_0   vss  {0.15f*cscale}
Cu0_1    n0     u0_1   {0.45f*cscale}
Ns0_1    u0_1   p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u0_1  u0_1   vss  {0.15f*cscale}
* stage 1
Nn1      n1     n0    vss  vss  nmos_slvt nfin=2 l=20n
Np1      n1     n0    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n1    n1     vss  {0.15f*cscale}
Cu1_0    n1     u1_0   {0.45f*cscale}
Ns1_0    u1_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u1_0  u1_0   vss  {0.15f*cscale}
Cu1_1    n1     u1_1   {0.45f*cscale}
Ns1_1    u1_1   p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u1_1  u1_1   vss  {0.15f*cscale}
* stage 2
Nn2      n2     n1    vss  vss  nmos_slvt nfin=2 l=20n
Np2      n2     n1    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n2    n2     vss  {0.15f*cscale}
Cu2_0    n2     u2_0   {0.45f*cscale}
Ns2_0    u2_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u2_0  u2_0   vss  {0.15f*cscale}
Cu2_1    n2     u2_1   {0.45f*cscale}
Ns2_1    u2_1   p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u2_1  u2_1   vss  {0.15f*cscale}
* stage 3
Nn3      n3     n2    vss  vss  nmos_slvt nfin=2 l=20n
Np3      n3     n2    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n3    n3     vss  {0.15f*cscale}
Cu3_0    n3     u3_0   {0.45f*cscale}
Ns3_0    u3_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u3_0  u3_0   vss  {0.15f*cscale}
Cu3_1    n3     u3_1   {0.45f*cscale}
Ns3_1    u3_1   p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u3_1  u3_1   vss  {0.15f*cscale}
* stage 4
Nn4      n4     n3    vss  vss  nmos_slvt nfin=2 l=20n
Np4      n4     n3    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n4    n4     vss  {0.15f*cscale}
Cu4_0    n4     u4_0   {0.45f*cscale}
Ns4_0    u4_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u4_0  u4_0   vss  {0.15f*cscale}
Cu4_1    n4     u4_1   {0.45f*cscale}
Ns4_1    u4_1   p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u4_1  u4_1   vss  {0.15f*cscale}
* stage 5
Nn5      n5     n4    vss  vss  nmos_slvt nfin=2 l=20n
Np5      n5     n4    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n5    n5     vss  {0.15f*cscale}
Cu5_0    n5     u5_0   {0.45f*cscale}
Ns5_0    u5_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u5_0  u5_0   vss  {0.15f*cscale}
Cu5_1    n5     u5_1   {0.45f*cscale}
Ns5_1    u5_1   p2   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u5_1  u5_1   vss  {0.15f*cscale}
* stage 6
Nn6      n6     n5    vss  vss  nmos_slvt nfin=2 l=20n
Np6      n6     n5    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n6    n6     vss  {0.15f*cscale}
Cu6_0    n6     u6_0   {0.45f*cscale}
Ns6_0    u6_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u6_0  u6_0   vss  {0.15f*cscale}
Cu6_1    n6     u6_1   {0.45f*cscale}
Ns6_1    u6_1   p2   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u6_1  u6_1   vss  {0.15f*cscale}
* stage 7
Nn7      n7     n6    vss  vss  nmos_slvt nfin=2 l=20n
Np7      n7     n6    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n7    n7     vss  {0.15f*cscale}
Cu7_0    n7     u7_0   {0.45f*cscale}
Ns7_0    u7_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u7_0  u7_0   vss  {0.15f*cscale}
Cu7_1    n7     u7_1   {0.45f*cscale}
Ns7_1    u7_1   p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u7_1  u7_1   vss  {0.15f*cscale}
* stage 8
Nn8      n8     n7    vss  vss  nmos_slvt nfin=2 l=20n
Np8      n8     n7    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n8    n8     vss  {0.15f*cscale}
Cu8_0    n8     u8_0   {0.45f*cscale}
Ns8_0    u8_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u8_0  u8_0   vss  {0.15f*cscale}
Cu8_1    n8     u8_1   {0.45f*cscale}
Ns8_1    u8_1   p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u8_1  u8_1   vss  {0.15f*cscale}
* stage 9
Nn9      n9     n8    vss  vss  nmos_slvt nfin=2 l=20n
Np9      n9     n8    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n9    n9     vss  {0.15f*cscale}
Cu9_0    n9     u9_0   {0.45f*cscale}
Ns9_0    u9_0   p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u9_0  u9_0   vss  {0.15f*cscale}
Cu9_1    n9     u9_1   {0.45f*cscale}
Ns9_1    u9_1   p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u9_1  u9_1   vss  {0.15f*cscale}
* stage 10
Nn10     n10    n9    vss  vss  nmos_slvt nfin=2 l=20n
Np10     n10    n9    vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n10   n10    vss  {0.15f*cscale}
Cu10_0    n10    u10_0  {0.45f*cscale}
Ns10_0    u10_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u10_0 u10_0  vss  {0.15f*cscale}
Cu10_1    n10    u10_1  {0.45f*cscale}
Ns10_1    u10_1  p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u10_1 u10_1  vss  {0.15f*cscale}
* stage 11
Nn11     n11    n10   vss  vss  nmos_slvt nfin=2 l=20n
Np11     n11    n10   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n11   n11    vss  {0.15f*cscale}
Cu11_0    n11    u11_0  {0.45f*cscale}
Ns11_0    u11_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u11_0 u11_0  vss  {0.15f*cscale}
Cu11_1    n11    u11_1  {0.45f*cscale}
Ns11_1    u11_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u11_1 u11_1  vss  {0.15f*cscale}
* stage 12
Nn12     n12    n11   vss  vss  nmos_slvt nfin=2 l=20n
Np12     n12    n11   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n12   n12    vss  {0.15f*cscale}
Cu12_0    n12    u12_0  {0.45f*cscale}
Ns12_0    u12_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u12_0 u12_0  vss  {0.15f*cscale}
Cu12_1    n12    u12_1  {0.45f*cscale}
Ns12_1    u12_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u12_1 u12_1  vss  {0.15f*cscale}
* stage 13
Nn13     n13    n12   vss  vss  nmos_slvt nfin=2 l=20n
Np13     n13    n12   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n13   n13    vss  {0.15f*cscale}
Cu13_0    n13    u13_0  {0.45f*cscale}
Ns13_0    u13_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u13_0 u13_0  vss  {0.15f*cscale}
Cu13_1    n13    u13_1  {0.45f*cscale}
Ns13_1    u13_1  p1   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u13_1 u13_1  vss  {0.15f*cscale}
* stage 14
Nn14     n14    n13   vss  vss  nmos_slvt nfin=2 l=20n
Np14     n14    n13   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n14   n14    vss  {0.15f*cscale}
Cu14_0    n14    u14_0  {0.45f*cscale}
Ns14_0    u14_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u14_0 u14_0  vss  {0.15f*cscale}
Cu14_1    n14    u14_1  {0.45f*cscale}
Ns14_1    u14_1  p1   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u14_1 u14_1  vss  {0.15f*cscale}
* stage 15
Nn15     n15    n14   vss  vss  nmos_slvt nfin=2 l=20n
Np15     n15    n14   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n15   n15    vss  {0.15f*cscale}
Cu15_0    n15    u15_0  {0.45f*cscale}
Ns15_0    u15_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u15_0 u15_0  vss  {0.15f*cscale}
Cu15_1    n15    u15_1  {0.45f*cscale}
Ns15_1    u15_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u15_1 u15_1  vss  {0.15f*cscale}
* stage 16
Nn16     n16    n15   vss  vss  nmos_slvt nfin=2 l=20n
Np16     n16    n15   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n16   n16    vss  {0.15f*cscale}
Cu16_0    n16    u16_0  {0.45f*cscale}
Ns16_0    u16_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u16_0 u16_0  vss  {0.15f*cscale}
Cu16_1    n16    u16_1  {0.45f*cscale}
Ns16_1    u16_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u16_1 u16_1  vss  {0.15f*cscale}
* stage 17
Nn17     n17    n16   vss  vss  nmos_slvt nfin=2 l=20n
Np17     n17    n16   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n17   n17    vss  {0.15f*cscale}
Cu17_0    n17    u17_0  {0.45f*cscale}
Ns17_0    u17_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u17_0 u17_0  vss  {0.15f*cscale}
Cu17_1    n17    u17_1  {0.45f*cscale}
Ns17_1    u17_1  p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u17_1 u17_1  vss  {0.15f*cscale}
* stage 18
Nn18     n18    n17   vss  vss  nmos_slvt nfin=2 l=20n
Np18     n18    n17   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n18   n18    vss  {0.15f*cscale}
Cu18_0    n18    u18_0  {0.45f*cscale}
Ns18_0    u18_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u18_0 u18_0  vss  {0.15f*cscale}
Cu18_1    n18    u18_1  {0.45f*cscale}
Ns18_1    u18_1  p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u18_1 u18_1  vss  {0.15f*cscale}
* stage 19
Nn19     n19    n18   vss  vss  nmos_slvt nfin=2 l=20n
Np19     n19    n18   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n19   n19    vss  {0.15f*cscale}
Cu19_0    n19    u19_0  {0.45f*cscale}
Ns19_0    u19_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u19_0 u19_0  vss  {0.15f*cscale}
Cu19_1    n19    u19_1  {0.45f*cscale}
Ns19_1    u19_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u19_1 u19_1  vss  {0.15f*cscale}
* stage 20
Nn20     n20    n19   vss  vss  nmos_slvt nfin=2 l=20n
Np20     n20    n19   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n20   n20    vss  {0.15f*cscale}
Cu20_0    n20    u20_0  {0.45f*cscale}
Ns20_0    u20_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u20_0 u20_0  vss  {0.15f*cscale}
Cu20_1    n20    u20_1  {0.45f*cscale}
Ns20_1    u20_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u20_1 u20_1  vss  {0.15f*cscale}
* stage 21
Nn21     n21    n20   vss  vss  nmos_slvt nfin=2 l=20n
Np21     n21    n20   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n21   n21    vss  {0.15f*cscale}
Cu21_0    n21    u21_0  {0.45f*cscale}
Ns21_0    u21_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u21_0 u21_0  vss  {0.15f*cscale}
Cu21_1    n21    u21_1  {0.45f*cscale}
Ns21_1    u21_1  p2   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u21_1 u21_1  vss  {0.15f*cscale}
* stage 22
Nn22     n22    n21   vss  vss  nmos_slvt nfin=2 l=20n
Np22     n22    n21   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n22   n22    vss  {0.15f*cscale}
Cu22_0    n22    u22_0  {0.45f*cscale}
Ns22_0    u22_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u22_0 u22_0  vss  {0.15f*cscale}
Cu22_1    n22    u22_1  {0.45f*cscale}
Ns22_1    u22_1  p2   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u22_1 u22_1  vss  {0.15f*cscale}
* stage 23
Nn23     n23    n22   vss  vss  nmos_slvt nfin=2 l=20n
Np23     n23    n22   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n23   n23    vss  {0.15f*cscale}
Cu23_0    n23    u23_0  {0.45f*cscale}
Ns23_0    u23_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u23_0 u23_0  vss  {0.15f*cscale}
Cu23_1    n23    u23_1  {0.45f*cscale}
Ns23_1    u23_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u23_1 u23_1  vss  {0.15f*cscale}
* stage 24
Nn24     n24    n23   vss  vss  nmos_slvt nfin=2 l=20n
Np24     n24    n23   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n24   n24    vss  {0.15f*cscale}
Cu24_0    n24    u24_0  {0.45f*cscale}
Ns24_0    u24_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u24_0 u24_0  vss  {0.15f*cscale}
Cu24_1    n24    u24_1  {0.45f*cscale}
Ns24_1    u24_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u24_1 u24_1  vss  {0.15f*cscale}
* stage 25
Nn25     n25    n24   vss  vss  nmos_slvt nfin=2 l=20n
Np25     n25    n24   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n25   n25    vss  {0.15f*cscale}
Cu25_0    n25    u25_0  {0.45f*cscale}
Ns25_0    u25_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u25_0 u25_0  vss  {0.15f*cscale}
Cu25_1    n25    u25_1  {0.45f*cscale}
Ns25_1    u25_1  p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u25_1 u25_1  vss  {0.15f*cscale}
* stage 26
Nn26     n26    n25   vss  vss  nmos_slvt nfin=2 l=20n
Np26     n26    n25   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n26   n26    vss  {0.15f*cscale}
Cu26_0    n26    u26_0  {0.45f*cscale}
Ns26_0    u26_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u26_0 u26_0  vss  {0.15f*cscale}
Cu26_1    n26    u26_1  {0.45f*cscale}
Ns26_1    u26_1  p3   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u26_1 u26_1  vss  {0.15f*cscale}
* stage 27
Nn27     n27    n26   vss  vss  nmos_slvt nfin=2 l=20n
Np27     n27    n26   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n27   n27    vss  {0.15f*cscale}
Cu27_0    n27    u27_0  {0.45f*cscale}
Ns27_0    u27_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u27_0 u27_0  vss  {0.15f*cscale}
Cu27_1    n27    u27_1  {0.45f*cscale}
Ns27_1    u27_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u27_1 u27_1  vss  {0.15f*cscale}
* stage 28
Nn28     n28    n27   vss  vss  nmos_slvt nfin=2 l=20n
Np28     n28    n27   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n28   n28    vss  {0.15f*cscale}
Cu28_0    n28    u28_0  {0.45f*cscale}
Ns28_0    u28_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u28_0 u28_0  vss  {0.15f*cscale}
Cu28_1    n28    u28_1  {0.45f*cscale}
Ns28_1    u28_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u28_1 u28_1  vss  {0.15f*cscale}
* stage 29
Nn29     n29    n28   vss  vss  nmos_slvt nfin=2 l=20n
Np29     n29    n28   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n29   n29    vss  {0.15f*cscale}
Cu29_0    n29    u29_0  {0.45f*cscale}
Ns29_0    u29_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u29_0 u29_0  vss  {0.15f*cscale}
Cu29_1    n29    u29_1  {0.45f*cscale}
Ns29_1    u29_1  p0   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u29_1 u29_1  vss  {0.15f*cscale}
* stage 30
Nn30     n30    n29   vss  vss  nmos_slvt nfin=2 l=20n
Np30     n30    n29   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n30   n30    vss  {0.15f*cscale}
Cu30_0    n30    u30_0  {0.45f*cscale}
Ns30_0    u30_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u30_0 u30_0  vss  {0.15f*cscale}
Cu30_1    n30    u30_1  {0.45f*cscale}
Ns30_1    u30_1  vss  vss  vss  nmos_lvt nfin=2 l=20n
Cw_u30_1 u30_1  vss  {0.15f*cscale}
* stage 31
Nn31     n31    n30   vss  vss  nmos_slvt nfin=2 l=20n
Np31     n31    n30   vdd  vdd  pmos_slvt nfin=2 l=20n
Cw_n31   n31    vss  {0.15f*cscale}
Cu31_0    n31    u31_0  {0.45f*cscale}
Ns31_0    u31_0  p5   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u31_0 u31_0  vss  {0.15f*cscale}
Cu31_1    n31    u31_1  {0.45f*cscale}
Ns31_1    u31_1  p4   vss  vss  nmos_lvt nfin=2 l=20n
Cw_u31_1 u31_1  vss  {0.15f*cscale}

* ---------------------------------------------------------------
* restoring buffer
* ---------------------------------------------------------------
* The falling edge of z makes ckd rise and its rising edge makes ckdb
* rise, so any skew between the two edges of z moves the odd instant.
* With equal fins the rising edge came 2 ps late at tt and 4 ps at ss
* under the splitter's load, and the splitter's inverter added as much
* again. Three NMOS to four PMOS fins take out both.
Nnr      z      n31   vss  vss  nmos_slvt nfin=3 l=20n   $ same type as the line: even last step
Npr      z      n31   vdd  vdd  pmos_slvt nfin=4 l=20n   $ 4:3 keeps ckd to ckdb within 1.6 ps, ff to ss
Cw_z     z      vss  {0.15f*cscale}

* ---------------------------------------------------------------
* phase splitter
* ---------------------------------------------------------------
* The true path passes a transmission gate where the complement path
* has an inverter, so both outputs see two stages of delay.
Nnt      a1     vdd   z    vss  nmos_lvt nfin=2 l=20n   $ sized to match the inverter delay
Npt      a1     vss   z    vdd  pmos_lvt nfin=2 l=20n
Nni      b1     z     vss  vss  nmos_lvt nfin=2 l=20n
Npi      b1     z     vdd  vdd  pmos_lvt nfin=2 l=20n
* cross-coupled pair, first rank
Nnx1     a1     b1    vss  vss  nmos_lvt nfin=1 l=20n   $ weak: aligns without fighting
Npx1     a1     b1    vdd  vdd  pmos_lvt nfin=1 l=20n
Nnx2     b1     a1    vss  vss  nmos_lvt nfin=1 l=20n
Npx2     b1     a1    vdd  vdd  pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* skew trim
* ---------------------------------------------------------------
* Each trim node is driven from the opposite splitter output, so ta
* carries the phase of a1 and tb that of b1. On a1 and b1 themselves the
* cross-coupled pair took back a quarter of a load's skew.
Nnta     ta     b1    vss  vss  nmos_lvt nfin=10 l=20n   $ 10 fins against 8 on tb: code 32 near zero skew
Npta     ta     b1    vdd  vdd  pmos_lvt nfin=10 l=20n
Nntb     tb     a1    vss  vss  nmos_lvt nfin=8 l=20n
Nptb     tb     a1    vdd  vdd  pmos_lvt nfin=8 l=20n
Cw_ta    ta     vss  {0.15f*cscale}
Cw_tb    tb     vss  {0.15f*cscale}

* A set bit k grounds its load on ta and a clear one ties its load on tb
* to vdd, so the two carry 63 units between them at every code and the
* PMOS switches need no inverted code. An open switch leaves its unit in
* series with the floating node's wire and junction, so each unit is
* sized for an on-minus-off step of 2^k times 0.16 fF. The fins follow
* the cap, about 3.6 a fF for NMOS and 5.4 for PMOS (its on
* resistance is 1.5 times higher), so every bit has the same switch time
* constant and junction share and the carries hold at every corner.
Cta0     ta     uta0   {0.264f*cscale}   $ 0.16 fF on each side: about 0.33 ps a code at ss
Nta0     uta0   k0   vss  vss  nmos_lvt nfin=1 l=20n
Cw_uta0  uta0   vss  {0.15f*cscale}
Cta1     ta     uta1   {0.45f*cscale}
Nta1     uta1   k1   vss  vss  nmos_lvt nfin=2 l=20n
Cw_uta1  uta1   vss  {0.15f*cscale}
Cta2     ta     uta2   {0.802f*cscale}
Nta2     uta2   k2   vss  vss  nmos_lvt nfin=3 l=20n
Cw_uta2  uta2   vss  {0.15f*cscale}
Cta3     ta     uta3   {1.484f*cscale}
Nta3     uta3   k3   vss  vss  nmos_lvt nfin=5 l=20n
Cw_uta3  uta3   vss  {0.15f*cscale}
Cta4     ta     uta4   {2.843f*cscale}
Nta4     uta4   k4   vss  vss  nmos_lvt nfin=10 l=20n
Cw_uta4  uta4   vss  {0.15f*cscale}
Cta5     ta     uta5   {5.556f*cscale}
Nta5     uta5   k5   vss  vss  nmos_lvt nfin=20 l=20n
Cw_uta5  uta5   vss  {0.15f*cscale}
Ctb0     tb     utb0   {0.264f*cscale}
Ntb0     utb0   k0   vdd  vdd  pmos_lvt nfin=2 l=20n
Cw_utb0  utb0   vss  {0.15f*cscale}
Ctb1     tb     utb1   {0.45f*cscale}
Ntb1     utb1   k1   vdd  vdd  pmos_lvt nfin=3 l=20n
Cw_utb1  utb1   vss  {0.15f*cscale}
Ctb2     tb     utb2   {0.802f*cscale}
Ntb2     utb2   k2   vdd  vdd  pmos_lvt nfin=5 l=20n
Cw_utb2  utb2   vss  {0.15f*cscale}
Ctb3     tb     utb3   {1.484f*cscale}
Ntb3     utb3   k3   vdd  vdd  pmos_lvt nfin=8 l=20n
Cw_utb3  utb3   vss  {0.15f*cscale}
Ctb4     tb     utb4   {2.843f*cscale}
Ntb4     utb4   k4   vdd  vdd  pmos_lvt nfin=15 l=20n
Cw_utb4  utb4   vss  {0.15f*cscale}
Ctb5     tb     utb5   {5.556f*cscale}
Ntb5     utb5   k5   vdd  vdd  pmos_lvt nfin=30 l=20n
Cw_utb5  utb5   vss  {0.15f*cscale}

* ---------------------------------------------------------------
* half-period select
* ---------------------------------------------------------------
* Two identical transmission-gate muxes swap the phases, so select
* moves both outputs by exactly half a clock period. Each of ta and tb
* drives one closed and one open gate whatever the select.
Nnsi     selb   sel   vss  vss  nmos_lvt nfin=1 l=20n
Npsi     selb   sel   vdd  vdd  pmos_lvt nfin=1 l=20n
Nnma0    a2     selb  ta   vss  nmos_lvt nfin=2 l=20n   $ 2 fins: under 2 ps into the driver
Npma0    a2     sel   ta   vdd  pmos_lvt nfin=2 l=20n
Nnma1    a2     sel   tb   vss  nmos_lvt nfin=2 l=20n
Npma1    a2     selb  tb   vdd  pmos_lvt nfin=2 l=20n
Nnmb0    b2     selb  tb   vss  nmos_lvt nfin=2 l=20n
Npmb0    b2     sel   tb   vdd  pmos_lvt nfin=2 l=20n
Nnmb1    b2     sel   ta   vss  nmos_lvt nfin=2 l=20n
Npmb1    b2     selb  ta   vdd  pmos_lvt nfin=2 l=20n
Cw_selb  selb   vss  {0.15f*cscale}
Cw_a2    a2     vss  {0.15f*cscale}
Cw_b2    b2     vss  {0.15f*cscale}

* output drivers
Nno1     ckd    a2    vss  vss  nmos_lvt nfin=4 l=20n   $ slicer clock and divider, real or dummy
Npo1     ckd    a2    vdd  vdd  pmos_lvt nfin=4 l=20n
Nno2     ckdb   b2    vss  vss  nmos_lvt nfin=4 l=20n
Npo2     ckdb   b2    vdd  vdd  pmos_lvt nfin=4 l=20n
* cross-coupled pair, outputs
Nnx3     ckd    ckdb  vss  vss  nmos_lvt nfin=1 l=20n
Npx3     ckd    ckdb  vdd  vdd  pmos_lvt nfin=1 l=20n
Nnx4     ckdb   ckd   vss  vss  nmos_lvt nfin=1 l=20n
Npx4     ckdb   ckd   vdd  vdd  pmos_lvt nfin=1 l=20n
Cw_a1    a1     vss  {0.15f*cscale}
Cw_b1    b1     vss  {0.15f*cscale}
Cw_ckd   ckd    vss  {0.15f*cscale}
Cw_ckdb  ckdb   vss  {0.15f*cscale}
.ends
