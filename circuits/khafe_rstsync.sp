* ---------------------------------------------------------------
* khafe_rstsync.sp    divider reset retimed to the data clock
* ---------------------------------------------------------------
.subckt khafe_rstsync rst ck ckb rsd vdd vss

* Both flops take the data phase delay's outputs, ck and ckb as its
* complement, so the release follows the dividers' own clock at every
* phase code. Every latch gate puts one fin on ck and one on ckb, which
* keeps the two outputs of the phase delay equally loaded.

* ---------------------------------------------------------------
* first flop: master open while ck is high, slave while ck is low
* ---------------------------------------------------------------
Nta1     a1     ck     vss   vss   nmos_lvt nfin=1 l=20n   $ input tied low
Nqa1     a1     ckb    vss   vdd   pmos_lvt nfin=1 l=20n
* NOR with rst: b1 low in reset
Nna1     b1     a1     vss   vss   nmos_lvt nfin=1 l=20n
Nna2     b1     rst    vss   vss   nmos_lvt nfin=1 l=20n
Npa1     x1     rst    vdd   vdd   pmos_lvt nfin=2 l=20n   $ series pull-up, doubled
Npa2     b1     a1     x1    vdd   pmos_lvt nfin=2 l=20n
* keeper
Nnaf     f1     b1     vss   vss   nmos_lvt nfin=1 l=20n
Npaf     f1     b1     vdd   vdd   pmos_lvt nfin=1 l=20n
Nta2     a1     ckb    f1    vss   nmos_lvt nfin=1 l=20n
Nqa2     a1     ck     f1    vdd   pmos_lvt nfin=1 l=20n
* slave, c1 pulled low in reset so that q1 is high
Ntb1     c1     ckb    b1    vss   nmos_lvt nfin=1 l=20n
Nqb1     c1     ck     b1    vdd   pmos_lvt nfin=1 l=20n
Nrb1     c1     rst    vss   vss   nmos_lvt nfin=2 l=20n   $ outdrives the 1-fin keeper
Nnbq     q1     c1     vss   vss   nmos_lvt nfin=1 l=20n
Npbq     q1     c1     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnbe     e1     q1     vss   vss   nmos_lvt nfin=1 l=20n
Npbe     e1     q1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntb2     c1     ck     e1    vss   nmos_lvt nfin=1 l=20n
Nqb2     c1     ckb    e1    vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* second flop, same latches
* ---------------------------------------------------------------
Nta3     a2     ck     q1    vss   nmos_lvt nfin=1 l=20n
Nqa3     a2     ckb    q1    vdd   pmos_lvt nfin=1 l=20n
Nnc1     b2     a2     vss   vss   nmos_lvt nfin=1 l=20n
Nnc2     b2     rst    vss   vss   nmos_lvt nfin=1 l=20n
Npc1     x2     rst    vdd   vdd   pmos_lvt nfin=2 l=20n
Npc2     b2     a2     x2    vdd   pmos_lvt nfin=2 l=20n
Nncf     f2     b2     vss   vss   nmos_lvt nfin=1 l=20n
Npcf     f2     b2     vdd   vdd   pmos_lvt nfin=1 l=20n
Nta4     a2     ckb    f2    vss   nmos_lvt nfin=1 l=20n
Nqa4     a2     ck     f2    vdd   pmos_lvt nfin=1 l=20n
Ntd1     c2     ckb    b2    vss   nmos_lvt nfin=1 l=20n
Nqd1     c2     ck     b2    vdd   pmos_lvt nfin=1 l=20n
Nrd1     c2     rst    vss   vss   nmos_lvt nfin=2 l=20n
Nndq     q2     c2     vss   vss   nmos_lvt nfin=2 l=20n   $ also drives the output stage
Npdq     q2     c2     vdd   vdd   pmos_lvt nfin=2 l=20n
Nnde     e2     q2     vss   vss   nmos_lvt nfin=1 l=20n
Npde     e2     q2     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntd2     c2     ck     e2    vss   nmos_lvt nfin=1 l=20n
Nqd2     c2     ckb    e2    vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* output buffer
* ---------------------------------------------------------------
* rsd falls 27 ps after the falling edge of ck at tt (37 at ss, 21 at ff),
* inside the low half period. A divider released before that edge starts
* a clock period early, and one released at the rising edge races its
* slave latch.
Nnr1     g2     q2     vss   vss   nmos_lvt nfin=3 l=20n
Npr1     g2     q2     vdd   vdd   pmos_lvt nfin=3 l=20n
Nnr2     rsd    g2     vss   vss   nmos_lvt nfin=8 l=20n   $ six dividers, 36 fins of gate
Npr2     rsd    g2     vdd   vdd   pmos_lvt nfin=8 l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_a1    a1     vss   {0.15f*cscale}
Cw_b1    b1     vss   {0.15f*cscale}
Cw_x1    x1     vss   {0.15f*cscale}
Cw_f1    f1     vss   {0.15f*cscale}
Cw_c1    c1     vss   {0.15f*cscale}
Cw_q1    q1     vss   {0.15f*cscale}
Cw_e1    e1     vss   {0.15f*cscale}
Cw_a2    a2     vss   {0.15f*cscale}
Cw_b2    b2     vss   {0.15f*cscale}
Cw_x2    x2     vss   {0.15f*cscale}
Cw_f2    f2     vss   {0.15f*cscale}
Cw_c2    c2     vss   {0.15f*cscale}
Cw_q2    q2     vss   {0.15f*cscale}
Cw_e2    e2     vss   {0.15f*cscale}
Cw_g2    g2     vss   {0.15f*cscale}
Cw_rsd   rsd    vss   {0.9f*cscale}   $ runs to all six dividers
.ends
