* ---------------------------------------------------------------
* khafe_div2.sp    static master-slave divide-by-2 with reset
* ---------------------------------------------------------------
.subckt khafe_div2 ck rst q qb vdd vss

* ---------------------------------------------------------------
* clock complement
* ---------------------------------------------------------------
Nnck     ckb    ck     vss   vss   nmos_lvt nfin=2 l=20n   $ drives four transmission gates
Npck     ckb    ck     vdd   vdd   pmos_lvt nfin=2 l=20n

* ---------------------------------------------------------------
* master latch, open while ck is low
* ---------------------------------------------------------------
Ntm1     ma     ckb    qx     vss   nmos_lvt nfin=1 l=20n   $ minimum: 62 ps half period is ample
Nqm1     ma     ck     qx     vdd   pmos_lvt nfin=1 l=20n
* NOR with rst: mb low in reset
Nnm1     mb     ma     vss    vss   nmos_lvt nfin=1 l=20n
Nnm2     mb     rst    vss    vss   nmos_lvt nfin=1 l=20n
Npm1     mx     rst    vdd    vdd   pmos_lvt nfin=2 l=20n   $ series pull-up, doubled
Npm2     mb     ma     mx     vdd   pmos_lvt nfin=2 l=20n
* keeper
Nnmf     mf     mb     vss    vss   nmos_lvt nfin=1 l=20n
Npmf     mf     mb     vdd    vdd   pmos_lvt nfin=1 l=20n
Ntm2     ma     ck     mf     vss   nmos_lvt nfin=1 l=20n
Nqm2     ma     ckb    mf     vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* slave latch, open while ck is high
* ---------------------------------------------------------------
Nts1     sa     ck     mb     vss   nmos_lvt nfin=1 l=20n
Nqs1     sa     ckb    mb     vdd   pmos_lvt nfin=1 l=20n
* NOR with rst: q low in reset
Nns1     s2     sa     vss    vss   nmos_lvt nfin=1 l=20n
Nns2     s2     rst    vss    vss   nmos_lvt nfin=1 l=20n
Nps1     sx     rst    vdd    vdd   pmos_lvt nfin=2 l=20n
Nps2     s2     sa     sx     vdd   pmos_lvt nfin=2 l=20n
* inverted state, fed back to the slave and to the master input
Nnsq     qx     s2     vss    vss   nmos_lvt nfin=2 l=20n   $ also drives the output stage
Npsq     qx     s2     vdd    vdd   pmos_lvt nfin=2 l=20n
Nts2     sa     ckb    qx     vss   nmos_lvt nfin=1 l=20n
Nqs2     sa     ck     qx     vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* outputs
* ---------------------------------------------------------------
* qb comes from the master: it is the complement of q delayed by half an
* input period, so it switches on the falling edge of ck. In reset q is
* low and qb high; after release q rises on the first rising edge of ck.
Nnoq     q      qx     vss    vss   nmos_lvt nfin=4 l=20n   $ next divider and two deserialisers
Npoq     q      qx     vdd    vdd   pmos_lvt nfin=4 l=20n
Nnob     qb     mb     vss    vss   nmos_lvt nfin=4 l=20n
Npob     qb     mb     vdd    vdd   pmos_lvt nfin=4 l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_ckb   ckb    vss   {0.15f*cscale}
Cw_ma    ma     vss   {0.15f*cscale}
Cw_mb    mb     vss   {0.15f*cscale}
Cw_mx    mx     vss   {0.15f*cscale}
Cw_mf    mf     vss   {0.15f*cscale}
Cw_sa    sa     vss   {0.15f*cscale}
Cw_s2    s2     vss   {0.15f*cscale}
Cw_sx    sx     vss   {0.15f*cscale}
Cw_qx    qx     vss   {0.15f*cscale}
Cw_q     q      vss   {0.15f*cscale}
Cw_qb    qb     vss   {0.15f*cscale}
.ends
