* ---------------------------------------------------------------
* khafe_phase.sp    6-bit switched-load clock phase delay
* ---------------------------------------------------------------
.subckt khafe_phase ck p0 p1 p2 p3 p4 p5 sel ck0 ck180 vdd vss

* ---------------------------------------------------------------
* splitter
* ---------------------------------------------------------------
* An inverter and an always-on transmission gate of equal delay make the
* two phases; the cross-coupled pair pulls their crossings together.
Nnsi      b0     ck     vss   vss   nmos_slvt nfin=2 l=20n    $ light load on the receiver
Npsi      b0     ck     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnst      a0     vdd    ck    vss   nmos_slvt nfin=2 l=20n    $ matches the inverter delay
Npst      a0     vss    ck    vdd   pmos_slvt nfin=2 l=20n
Nnxa0     a0     b0     vss   vss   nmos_slvt nfin=1 l=20n    $ weak: aligns without fighting
Npxa0     a0     b0     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb0     b0     a0     vss   vss   nmos_slvt nfin=1 l=20n
Npxb0     b0     a0     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a0     a0     vss    {0.15f*cscale}
Cw_b0     b0     vss    {0.15f*cscale}

* ---------------------------------------------------------------
* two matched lines
* ---------------------------------------------------------------
* Line a carries ck and line b its complement through identical stages,
* cross-coupled at every stage, with the same loads switched on both, so
* the rising edges of ck0 and ck180 see matched paths at every code.
* Stage 1 has no load and squares up the splitter. The other 16 stages
* carry 4 unit slots each (63 units and one dummy held off); a bit of
* weight 2^k is spread over 2^k slots, so every step adds one unit's delay.
* Each switch and each switched node's wire scale with its capacitor, so
* a merged group of n units loads the stage exactly as n single units do.
* stage 1
Nna1      a1     a0     vss   vss   nmos_slvt nfin=2 l=20n    $ full swing at ss, code 63
Npa1      a1     a0     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb1      b1     b0     vss   vss   nmos_slvt nfin=2 l=20n
Npb1      b1     b0     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa1     a1     b1     vss   vss   nmos_slvt nfin=1 l=20n    $ keeps the lines complementary
Npxa1     a1     b1     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb1     b1     a1     vss   vss   nmos_slvt nfin=1 l=20n
Npxb1     b1     a1     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a1     a1     vss    {0.15f*cscale}
Cw_b1     b1     vss    {0.15f*cscale}
* stage 2
Nna2      a2     a1     vss   vss   nmos_slvt nfin=2 l=20n
Npa2      a2     a1     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb2      b2     b1     vss   vss   nmos_slvt nfin=2 l=20n
Npb2      b2     b1     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa2     a2     b2     vss   vss   nmos_slvt nfin=1 l=20n
Npxa2     a2     b2     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb2     b2     a2     vss   vss   nmos_slvt nfin=1 l=20n
Npxb2     b2     a2     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a2     a2     vss    {0.15f*cscale}
Cw_b2     b2     vss    {0.15f*cscale}
Cua2_5    a2     ua2_5  {0.76f*cscale}                        $ 0.38 fF a unit: 1.1 UI at ff
Nsa2_5    ua2_5  p5     vss   vss   nmos_lvt nfin=2 l=20n     $ switch RC under 2 ps
Cw_ua2_5  ua2_5  vss    {0.3f*cscale}                         $ wire of each unit
Cub2_5    b2     ub2_5  {0.76f*cscale}
Nsb2_5    ub2_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub2_5  ub2_5  vss    {0.3f*cscale}
Cua2_4    a2     ua2_4  {0.38f*cscale}
Nsa2_4    ua2_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua2_4  ua2_4  vss    {0.15f*cscale}
Cub2_4    b2     ub2_4  {0.38f*cscale}
Nsb2_4    ub2_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub2_4  ub2_4  vss    {0.15f*cscale}
Cua2_3    a2     ua2_3  {0.38f*cscale}
Nsa2_3    ua2_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua2_3  ua2_3  vss    {0.15f*cscale}
Cub2_3    b2     ub2_3  {0.38f*cscale}
Nsb2_3    ub2_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub2_3  ub2_3  vss    {0.15f*cscale}
* stage 3
Nna3      a3     a2     vss   vss   nmos_slvt nfin=2 l=20n
Npa3      a3     a2     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb3      b3     b2     vss   vss   nmos_slvt nfin=2 l=20n
Npb3      b3     b2     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa3     a3     b3     vss   vss   nmos_slvt nfin=1 l=20n
Npxa3     a3     b3     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb3     b3     a3     vss   vss   nmos_slvt nfin=1 l=20n
Npxb3     b3     a3     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a3     a3     vss    {0.15f*cscale}
Cw_b3     b3     vss    {0.15f*cscale}
Cua3_5    a3     ua3_5  {0.76f*cscale}
Nsa3_5    ua3_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua3_5  ua3_5  vss    {0.3f*cscale}
Cub3_5    b3     ub3_5  {0.76f*cscale}
Nsb3_5    ub3_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub3_5  ub3_5  vss    {0.3f*cscale}
Cua3_4    a3     ua3_4  {0.38f*cscale}
Nsa3_4    ua3_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua3_4  ua3_4  vss    {0.15f*cscale}
Cub3_4    b3     ub3_4  {0.38f*cscale}
Nsb3_4    ub3_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub3_4  ub3_4  vss    {0.15f*cscale}
Cua3_3    a3     ua3_3  {0.38f*cscale}
Nsa3_3    ua3_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua3_3  ua3_3  vss    {0.15f*cscale}
Cub3_3    b3     ub3_3  {0.38f*cscale}
Nsb3_3    ub3_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub3_3  ub3_3  vss    {0.15f*cscale}
* stage 4
Nna4      a4     a3     vss   vss   nmos_slvt nfin=2 l=20n
Npa4      a4     a3     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb4      b4     b3     vss   vss   nmos_slvt nfin=2 l=20n
Npb4      b4     b3     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa4     a4     b4     vss   vss   nmos_slvt nfin=1 l=20n
Npxa4     a4     b4     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb4     b4     a4     vss   vss   nmos_slvt nfin=1 l=20n
Npxb4     b4     a4     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a4     a4     vss    {0.15f*cscale}
Cw_b4     b4     vss    {0.15f*cscale}
Cua4_5    a4     ua4_5  {0.76f*cscale}
Nsa4_5    ua4_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua4_5  ua4_5  vss    {0.3f*cscale}
Cub4_5    b4     ub4_5  {0.76f*cscale}
Nsb4_5    ub4_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub4_5  ub4_5  vss    {0.3f*cscale}
Cua4_4    a4     ua4_4  {0.38f*cscale}
Nsa4_4    ua4_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua4_4  ua4_4  vss    {0.15f*cscale}
Cub4_4    b4     ub4_4  {0.38f*cscale}
Nsb4_4    ub4_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub4_4  ub4_4  vss    {0.15f*cscale}
Cua4_2    a4     ua4_2  {0.38f*cscale}
Nsa4_2    ua4_2  p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua4_2  ua4_2  vss    {0.15f*cscale}
Cub4_2    b4     ub4_2  {0.38f*cscale}
Nsb4_2    ub4_2  p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub4_2  ub4_2  vss    {0.15f*cscale}
* stage 5
Nna5      a5     a4     vss   vss   nmos_slvt nfin=2 l=20n
Npa5      a5     a4     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb5      b5     b4     vss   vss   nmos_slvt nfin=2 l=20n
Npb5      b5     b4     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa5     a5     b5     vss   vss   nmos_slvt nfin=1 l=20n
Npxa5     a5     b5     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb5     b5     a5     vss   vss   nmos_slvt nfin=1 l=20n
Npxb5     b5     a5     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a5     a5     vss    {0.15f*cscale}
Cw_b5     b5     vss    {0.15f*cscale}
Cua5_5    a5     ua5_5  {0.76f*cscale}
Nsa5_5    ua5_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua5_5  ua5_5  vss    {0.3f*cscale}
Cub5_5    b5     ub5_5  {0.76f*cscale}
Nsb5_5    ub5_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub5_5  ub5_5  vss    {0.3f*cscale}
Cua5_4    a5     ua5_4  {0.38f*cscale}
Nsa5_4    ua5_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua5_4  ua5_4  vss    {0.15f*cscale}
Cub5_4    b5     ub5_4  {0.38f*cscale}
Nsb5_4    ub5_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub5_4  ub5_4  vss    {0.15f*cscale}
Cua5_x    a5     ua5_x  {0.38f*cscale}
Nsa5_x    ua5_x  vss    vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua5_x  ua5_x  vss    {0.15f*cscale}
Cub5_x    b5     ub5_x  {0.38f*cscale}
Nsb5_x    ub5_x  vss    vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub5_x  ub5_x  vss    {0.15f*cscale}
* stage 6
Nna6      a6     a5     vss   vss   nmos_slvt nfin=2 l=20n
Npa6      a6     a5     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb6      b6     b5     vss   vss   nmos_slvt nfin=2 l=20n
Npb6      b6     b5     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa6     a6     b6     vss   vss   nmos_slvt nfin=1 l=20n
Npxa6     a6     b6     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb6     b6     a6     vss   vss   nmos_slvt nfin=1 l=20n
Npxb6     b6     a6     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a6     a6     vss    {0.15f*cscale}
Cw_b6     b6     vss    {0.15f*cscale}
Cua6_5    a6     ua6_5  {0.76f*cscale}
Nsa6_5    ua6_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua6_5  ua6_5  vss    {0.3f*cscale}
Cub6_5    b6     ub6_5  {0.76f*cscale}
Nsb6_5    ub6_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub6_5  ub6_5  vss    {0.3f*cscale}
Cua6_4    a6     ua6_4  {0.38f*cscale}
Nsa6_4    ua6_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua6_4  ua6_4  vss    {0.15f*cscale}
Cub6_4    b6     ub6_4  {0.38f*cscale}
Nsb6_4    ub6_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub6_4  ub6_4  vss    {0.15f*cscale}
Cua6_3    a6     ua6_3  {0.38f*cscale}
Nsa6_3    ua6_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua6_3  ua6_3  vss    {0.15f*cscale}
Cub6_3    b6     ub6_3  {0.38f*cscale}
Nsb6_3    ub6_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub6_3  ub6_3  vss    {0.15f*cscale}
* stage 7
Nna7      a7     a6     vss   vss   nmos_slvt nfin=2 l=20n
Npa7      a7     a6     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb7      b7     b6     vss   vss   nmos_slvt nfin=2 l=20n
Npb7      b7     b6     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa7     a7     b7     vss   vss   nmos_slvt nfin=1 l=20n
Npxa7     a7     b7     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb7     b7     a7     vss   vss   nmos_slvt nfin=1 l=20n
Npxb7     b7     a7     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a7     a7     vss    {0.15f*cscale}
Cw_b7     b7     vss    {0.15f*cscale}
Cua7_5    a7     ua7_5  {0.76f*cscale}
Nsa7_5    ua7_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua7_5  ua7_5  vss    {0.3f*cscale}
Cub7_5    b7     ub7_5  {0.76f*cscale}
Nsb7_5    ub7_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub7_5  ub7_5  vss    {0.3f*cscale}
Cua7_4    a7     ua7_4  {0.38f*cscale}
Nsa7_4    ua7_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua7_4  ua7_4  vss    {0.15f*cscale}
Cub7_4    b7     ub7_4  {0.38f*cscale}
Nsb7_4    ub7_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub7_4  ub7_4  vss    {0.15f*cscale}
Cua7_2    a7     ua7_2  {0.38f*cscale}
Nsa7_2    ua7_2  p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua7_2  ua7_2  vss    {0.15f*cscale}
Cub7_2    b7     ub7_2  {0.38f*cscale}
Nsb7_2    ub7_2  p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub7_2  ub7_2  vss    {0.15f*cscale}
* stage 8
Nna8      a8     a7     vss   vss   nmos_slvt nfin=2 l=20n
Npa8      a8     a7     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb8      b8     b7     vss   vss   nmos_slvt nfin=2 l=20n
Npb8      b8     b7     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa8     a8     b8     vss   vss   nmos_slvt nfin=1 l=20n
Npxa8     a8     b8     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb8     b8     a8     vss   vss   nmos_slvt nfin=1 l=20n
Npxb8     b8     a8     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a8     a8     vss    {0.15f*cscale}
Cw_b8     b8     vss    {0.15f*cscale}
Cua8_5    a8     ua8_5  {0.76f*cscale}
Nsa8_5    ua8_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua8_5  ua8_5  vss    {0.3f*cscale}
Cub8_5    b8     ub8_5  {0.76f*cscale}
Nsb8_5    ub8_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub8_5  ub8_5  vss    {0.3f*cscale}
Cua8_4    a8     ua8_4  {0.38f*cscale}
Nsa8_4    ua8_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua8_4  ua8_4  vss    {0.15f*cscale}
Cub8_4    b8     ub8_4  {0.38f*cscale}
Nsb8_4    ub8_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub8_4  ub8_4  vss    {0.15f*cscale}
Cua8_0    a8     ua8_0  {0.38f*cscale}
Nsa8_0    ua8_0  p0     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua8_0  ua8_0  vss    {0.15f*cscale}
Cub8_0    b8     ub8_0  {0.38f*cscale}
Nsb8_0    ub8_0  p0     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub8_0  ub8_0  vss    {0.15f*cscale}
* stage 9
Nna9      a9     a8     vss   vss   nmos_slvt nfin=2 l=20n
Npa9      a9     a8     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb9      b9     b8     vss   vss   nmos_slvt nfin=2 l=20n
Npb9      b9     b8     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa9     a9     b9     vss   vss   nmos_slvt nfin=1 l=20n
Npxa9     a9     b9     vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb9     b9     a9     vss   vss   nmos_slvt nfin=1 l=20n
Npxb9     b9     a9     vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a9     a9     vss    {0.15f*cscale}
Cw_b9     b9     vss    {0.15f*cscale}
Cua9_5    a9     ua9_5  {0.76f*cscale}
Nsa9_5    ua9_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua9_5  ua9_5  vss    {0.3f*cscale}
Cub9_5    b9     ub9_5  {0.76f*cscale}
Nsb9_5    ub9_5  p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub9_5  ub9_5  vss    {0.3f*cscale}
Cua9_4    a9     ua9_4  {0.38f*cscale}
Nsa9_4    ua9_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua9_4  ua9_4  vss    {0.15f*cscale}
Cub9_4    b9     ub9_4  {0.38f*cscale}
Nsb9_4    ub9_4  p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub9_4  ub9_4  vss    {0.15f*cscale}
Cua9_3    a9     ua9_3  {0.38f*cscale}
Nsa9_3    ua9_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua9_3  ua9_3  vss    {0.15f*cscale}
Cub9_3    b9     ub9_3  {0.38f*cscale}
Nsb9_3    ub9_3  p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub9_3  ub9_3  vss    {0.15f*cscale}
* stage 10
Nna10     a10    a9     vss   vss   nmos_slvt nfin=2 l=20n
Npa10     a10    a9     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb10     b10    b9     vss   vss   nmos_slvt nfin=2 l=20n
Npb10     b10    b9     vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa10    a10    b10    vss   vss   nmos_slvt nfin=1 l=20n
Npxa10    a10    b10    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb10    b10    a10    vss   vss   nmos_slvt nfin=1 l=20n
Npxb10    b10    a10    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a10    a10    vss    {0.15f*cscale}
Cw_b10    b10    vss    {0.15f*cscale}
Cua10_5   a10    ua10_5 {0.76f*cscale}
Nsa10_5   ua10_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua10_5 ua10_5 vss    {0.3f*cscale}
Cub10_5   b10    ub10_5 {0.76f*cscale}
Nsb10_5   ub10_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub10_5 ub10_5 vss    {0.3f*cscale}
Cua10_4   a10    ua10_4 {0.38f*cscale}
Nsa10_4   ua10_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua10_4 ua10_4 vss    {0.15f*cscale}
Cub10_4   b10    ub10_4 {0.38f*cscale}
Nsb10_4   ub10_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub10_4 ub10_4 vss    {0.15f*cscale}
Cua10_2   a10    ua10_2 {0.38f*cscale}
Nsa10_2   ua10_2 p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua10_2 ua10_2 vss    {0.15f*cscale}
Cub10_2   b10    ub10_2 {0.38f*cscale}
Nsb10_2   ub10_2 p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub10_2 ub10_2 vss    {0.15f*cscale}
* stage 11
Nna11     a11    a10    vss   vss   nmos_slvt nfin=2 l=20n
Npa11     a11    a10    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb11     b11    b10    vss   vss   nmos_slvt nfin=2 l=20n
Npb11     b11    b10    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa11    a11    b11    vss   vss   nmos_slvt nfin=1 l=20n
Npxa11    a11    b11    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb11    b11    a11    vss   vss   nmos_slvt nfin=1 l=20n
Npxb11    b11    a11    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a11    a11    vss    {0.15f*cscale}
Cw_b11    b11    vss    {0.15f*cscale}
Cua11_5   a11    ua11_5 {0.76f*cscale}
Nsa11_5   ua11_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua11_5 ua11_5 vss    {0.3f*cscale}
Cub11_5   b11    ub11_5 {0.76f*cscale}
Nsb11_5   ub11_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub11_5 ub11_5 vss    {0.3f*cscale}
Cua11_4   a11    ua11_4 {0.38f*cscale}
Nsa11_4   ua11_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua11_4 ua11_4 vss    {0.15f*cscale}
Cub11_4   b11    ub11_4 {0.38f*cscale}
Nsb11_4   ub11_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub11_4 ub11_4 vss    {0.15f*cscale}
Cua11_1   a11    ua11_1 {0.38f*cscale}
Nsa11_1   ua11_1 p1     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua11_1 ua11_1 vss    {0.15f*cscale}
Cub11_1   b11    ub11_1 {0.38f*cscale}
Nsb11_1   ub11_1 p1     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub11_1 ub11_1 vss    {0.15f*cscale}
* stage 12
Nna12     a12    a11    vss   vss   nmos_slvt nfin=2 l=20n
Npa12     a12    a11    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb12     b12    b11    vss   vss   nmos_slvt nfin=2 l=20n
Npb12     b12    b11    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa12    a12    b12    vss   vss   nmos_slvt nfin=1 l=20n
Npxa12    a12    b12    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb12    b12    a12    vss   vss   nmos_slvt nfin=1 l=20n
Npxb12    b12    a12    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a12    a12    vss    {0.15f*cscale}
Cw_b12    b12    vss    {0.15f*cscale}
Cua12_5   a12    ua12_5 {0.76f*cscale}
Nsa12_5   ua12_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua12_5 ua12_5 vss    {0.3f*cscale}
Cub12_5   b12    ub12_5 {0.76f*cscale}
Nsb12_5   ub12_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub12_5 ub12_5 vss    {0.3f*cscale}
Cua12_4   a12    ua12_4 {0.38f*cscale}
Nsa12_4   ua12_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua12_4 ua12_4 vss    {0.15f*cscale}
Cub12_4   b12    ub12_4 {0.38f*cscale}
Nsb12_4   ub12_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub12_4 ub12_4 vss    {0.15f*cscale}
Cua12_3   a12    ua12_3 {0.38f*cscale}
Nsa12_3   ua12_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua12_3 ua12_3 vss    {0.15f*cscale}
Cub12_3   b12    ub12_3 {0.38f*cscale}
Nsb12_3   ub12_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub12_3 ub12_3 vss    {0.15f*cscale}
* stage 13
Nna13     a13    a12    vss   vss   nmos_slvt nfin=2 l=20n
Npa13     a13    a12    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb13     b13    b12    vss   vss   nmos_slvt nfin=2 l=20n
Npb13     b13    b12    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa13    a13    b13    vss   vss   nmos_slvt nfin=1 l=20n
Npxa13    a13    b13    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb13    b13    a13    vss   vss   nmos_slvt nfin=1 l=20n
Npxb13    b13    a13    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a13    a13    vss    {0.15f*cscale}
Cw_b13    b13    vss    {0.15f*cscale}
Cua13_5   a13    ua13_5 {0.76f*cscale}
Nsa13_5   ua13_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua13_5 ua13_5 vss    {0.3f*cscale}
Cub13_5   b13    ub13_5 {0.76f*cscale}
Nsb13_5   ub13_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub13_5 ub13_5 vss    {0.3f*cscale}
Cua13_4   a13    ua13_4 {0.38f*cscale}
Nsa13_4   ua13_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua13_4 ua13_4 vss    {0.15f*cscale}
Cub13_4   b13    ub13_4 {0.38f*cscale}
Nsb13_4   ub13_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub13_4 ub13_4 vss    {0.15f*cscale}
Cua13_3   a13    ua13_3 {0.38f*cscale}
Nsa13_3   ua13_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua13_3 ua13_3 vss    {0.15f*cscale}
Cub13_3   b13    ub13_3 {0.38f*cscale}
Nsb13_3   ub13_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub13_3 ub13_3 vss    {0.15f*cscale}
* stage 14
Nna14     a14    a13    vss   vss   nmos_slvt nfin=2 l=20n
Npa14     a14    a13    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb14     b14    b13    vss   vss   nmos_slvt nfin=2 l=20n
Npb14     b14    b13    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa14    a14    b14    vss   vss   nmos_slvt nfin=1 l=20n
Npxa14    a14    b14    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb14    b14    a14    vss   vss   nmos_slvt nfin=1 l=20n
Npxb14    b14    a14    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a14    a14    vss    {0.15f*cscale}
Cw_b14    b14    vss    {0.15f*cscale}
Cua14_5   a14    ua14_5 {0.76f*cscale}
Nsa14_5   ua14_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua14_5 ua14_5 vss    {0.3f*cscale}
Cub14_5   b14    ub14_5 {0.76f*cscale}
Nsb14_5   ub14_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub14_5 ub14_5 vss    {0.3f*cscale}
Cua14_4   a14    ua14_4 {0.38f*cscale}
Nsa14_4   ua14_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua14_4 ua14_4 vss    {0.15f*cscale}
Cub14_4   b14    ub14_4 {0.38f*cscale}
Nsb14_4   ub14_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub14_4 ub14_4 vss    {0.15f*cscale}
Cua14_1   a14    ua14_1 {0.38f*cscale}
Nsa14_1   ua14_1 p1     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua14_1 ua14_1 vss    {0.15f*cscale}
Cub14_1   b14    ub14_1 {0.38f*cscale}
Nsb14_1   ub14_1 p1     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub14_1 ub14_1 vss    {0.15f*cscale}
* stage 15
Nna15     a15    a14    vss   vss   nmos_slvt nfin=2 l=20n
Npa15     a15    a14    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb15     b15    b14    vss   vss   nmos_slvt nfin=2 l=20n
Npb15     b15    b14    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa15    a15    b15    vss   vss   nmos_slvt nfin=1 l=20n
Npxa15    a15    b15    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb15    b15    a15    vss   vss   nmos_slvt nfin=1 l=20n
Npxb15    b15    a15    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a15    a15    vss    {0.15f*cscale}
Cw_b15    b15    vss    {0.15f*cscale}
Cua15_5   a15    ua15_5 {0.76f*cscale}
Nsa15_5   ua15_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua15_5 ua15_5 vss    {0.3f*cscale}
Cub15_5   b15    ub15_5 {0.76f*cscale}
Nsb15_5   ub15_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub15_5 ub15_5 vss    {0.3f*cscale}
Cua15_4   a15    ua15_4 {0.38f*cscale}
Nsa15_4   ua15_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua15_4 ua15_4 vss    {0.15f*cscale}
Cub15_4   b15    ub15_4 {0.38f*cscale}
Nsb15_4   ub15_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub15_4 ub15_4 vss    {0.15f*cscale}
Cua15_3   a15    ua15_3 {0.38f*cscale}
Nsa15_3   ua15_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua15_3 ua15_3 vss    {0.15f*cscale}
Cub15_3   b15    ub15_3 {0.38f*cscale}
Nsb15_3   ub15_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub15_3 ub15_3 vss    {0.15f*cscale}
* stage 16
Nna16     a16    a15    vss   vss   nmos_slvt nfin=2 l=20n
Npa16     a16    a15    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb16     b16    b15    vss   vss   nmos_slvt nfin=2 l=20n
Npb16     b16    b15    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa16    a16    b16    vss   vss   nmos_slvt nfin=1 l=20n
Npxa16    a16    b16    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb16    b16    a16    vss   vss   nmos_slvt nfin=1 l=20n
Npxb16    b16    a16    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a16    a16    vss    {0.15f*cscale}
Cw_b16    b16    vss    {0.15f*cscale}
Cua16_5   a16    ua16_5 {0.76f*cscale}
Nsa16_5   ua16_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua16_5 ua16_5 vss    {0.3f*cscale}
Cub16_5   b16    ub16_5 {0.76f*cscale}
Nsb16_5   ub16_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub16_5 ub16_5 vss    {0.3f*cscale}
Cua16_4   a16    ua16_4 {0.38f*cscale}
Nsa16_4   ua16_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua16_4 ua16_4 vss    {0.15f*cscale}
Cub16_4   b16    ub16_4 {0.38f*cscale}
Nsb16_4   ub16_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub16_4 ub16_4 vss    {0.15f*cscale}
Cua16_3   a16    ua16_3 {0.38f*cscale}
Nsa16_3   ua16_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua16_3 ua16_3 vss    {0.15f*cscale}
Cub16_3   b16    ub16_3 {0.38f*cscale}
Nsb16_3   ub16_3 p3     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub16_3 ub16_3 vss    {0.15f*cscale}
* stage 17
Nna17     a17    a16    vss   vss   nmos_slvt nfin=2 l=20n
Npa17     a17    a16    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnb17     b17    b16    vss   vss   nmos_slvt nfin=2 l=20n
Npb17     b17    b16    vdd   vdd   pmos_slvt nfin=2 l=20n
Nnxa17    a17    b17    vss   vss   nmos_slvt nfin=1 l=20n
Npxa17    a17    b17    vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxb17    b17    a17    vss   vss   nmos_slvt nfin=1 l=20n
Npxb17    b17    a17    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_a17    a17    vss    {0.15f*cscale}
Cw_b17    b17    vss    {0.15f*cscale}
Cua17_5   a17    ua17_5 {0.76f*cscale}
Nsa17_5   ua17_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ua17_5 ua17_5 vss    {0.3f*cscale}
Cub17_5   b17    ub17_5 {0.76f*cscale}
Nsb17_5   ub17_5 p5     vss   vss   nmos_lvt nfin=2 l=20n
Cw_ub17_5 ub17_5 vss    {0.3f*cscale}
Cua17_4   a17    ua17_4 {0.38f*cscale}
Nsa17_4   ua17_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua17_4 ua17_4 vss    {0.15f*cscale}
Cub17_4   b17    ub17_4 {0.38f*cscale}
Nsb17_4   ub17_4 p4     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub17_4 ub17_4 vss    {0.15f*cscale}
Cua17_2   a17    ua17_2 {0.38f*cscale}
Nsa17_2   ua17_2 p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ua17_2 ua17_2 vss    {0.15f*cscale}
Cub17_2   b17    ub17_2 {0.38f*cscale}
Nsb17_2   ub17_2 p2     vss   vss   nmos_lvt nfin=1 l=20n
Cw_ub17_2 ub17_2 vss    {0.15f*cscale}

* ---------------------------------------------------------------
* half-period select
* ---------------------------------------------------------------
* sel=1 swaps the two lines at their ends through equal gates, which moves
* both outputs by half a clock period (1 UI).
Nnsel     selb   sel    vss   vss   nmos_lvt nfin=1 l=20n
Npsel     selb   sel    vdd   vdd   pmos_lvt nfin=1 l=20n
Nnm0s     m0     selb   a17   vss   nmos_slvt nfin=2 l=20n
Npm0s     m0     sel    a17   vdd   pmos_slvt nfin=2 l=20n
Nnm0x     m0     sel    b17   vss   nmos_slvt nfin=2 l=20n
Npm0x     m0     selb   b17   vdd   pmos_slvt nfin=2 l=20n
Nnm1s     m1     selb   b17   vss   nmos_slvt nfin=2 l=20n
Npm1s     m1     sel    b17   vdd   pmos_slvt nfin=2 l=20n
Nnm1x     m1     sel    a17   vss   nmos_slvt nfin=2 l=20n
Npm1x     m1     selb   a17   vdd   pmos_slvt nfin=2 l=20n
Cw_selb   selb   vss    {0.15f*cscale}
Cw_m0     m0     vss    {0.15f*cscale}
Cw_m1     m1     vss    {0.15f*cscale}

* ---------------------------------------------------------------
* output drivers
* ---------------------------------------------------------------
Nno0      ck0    m0     vss   vss   nmos_slvt nfin=6 l=20n    $ slicer clock, divider and wire
Npo0      ck0    m0     vdd   vdd   pmos_slvt nfin=6 l=20n
Nno1      ck180  m1     vss   vss   nmos_slvt nfin=6 l=20n
Npo1      ck180  m1     vdd   vdd   pmos_slvt nfin=6 l=20n
Nnxo0     ck0    ck180  vss   vss   nmos_slvt nfin=1 l=20n
Npxo0     ck0    ck180  vdd   vdd   pmos_slvt nfin=1 l=20n
Nnxo1     ck180  ck0    vss   vss   nmos_slvt nfin=1 l=20n
Npxo1     ck180  ck0    vdd   vdd   pmos_slvt nfin=1 l=20n
Cw_ck0    ck0    vss    {0.15f*cscale}
Cw_ck180  ck180  vss    {0.15f*cscale}
.ends
