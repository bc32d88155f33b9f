* ---------------------------------------------------------------
* khafe_rstsync.sp    divider reset retimed to the 8 GHz clock
* ---------------------------------------------------------------
.subckt khafe_rstsync rst ck ckb rsync vdd vss

* ---------------------------------------------------------------
* clock buffers
* ---------------------------------------------------------------
* ckb only carries a matched input gate, so ck and ckb stay equally loaded.
Nnkb     kb     ck     vss   vss   nmos_lvt nfin=1 l=20n   $ light load on the slicer clock
Npkb     kb     ck     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnk      k      kb     vss   vss   nmos_lvt nfin=2 l=20n   $ eight transmission gates
Npk      k      kb     vdd   vdd   pmos_lvt nfin=2 l=20n
Nnkx     kx     ckb    vss   vss   nmos_lvt nfin=1 l=20n
Npkx     kx     ckb    vdd   vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* two flops on the falling edge of ck
* ---------------------------------------------------------------
* Release follows a falling edge, so every divider sees half a period
* of low clock before its first rising edge. The first flop may go
* metastable on the asynchronous bench reset; the second one settles it.
* first flop, master open while ck is high
Ntm1     m1a    k      rst   vss   nmos_lvt nfin=1 l=20n
Nqm1     m1a    kb     rst   vdd   pmos_lvt nfin=1 l=20n
Nnm1     m1b    m1a    vss   vss   nmos_lvt nfin=1 l=20n
Npm1     m1b    m1a    vdd   vdd   pmos_lvt nfin=1 l=20n
Nnm1f    m1f    m1b    vss   vss   nmos_lvt nfin=1 l=20n
Npm1f    m1f    m1b    vdd   vdd   pmos_lvt nfin=1 l=20n
Ntm1f    m1a    kb     m1f   vss   nmos_lvt nfin=1 l=20n
Nqm1f    m1a    k      m1f   vdd   pmos_lvt nfin=1 l=20n
* first flop, slave open while ck is low
Nts1     s1a    kb     m1b   vss   nmos_lvt nfin=1 l=20n
Nqs1     s1a    k      m1b   vdd   pmos_lvt nfin=1 l=20n
Nns1     s1b    s1a    vss   vss   nmos_lvt nfin=1 l=20n
Nps1     s1b    s1a    vdd   vdd   pmos_lvt nfin=1 l=20n
Nns1f    s1f    s1b    vss   vss   nmos_lvt nfin=1 l=20n
Nps1f    s1f    s1b    vdd   vdd   pmos_lvt nfin=1 l=20n
Nts1f    s1a    k      s1f   vss   nmos_lvt nfin=1 l=20n
Nqs1f    s1a    kb     s1f   vdd   pmos_lvt nfin=1 l=20n
* second flop, master
Ntm2     m2a    k      s1b   vss   nmos_lvt nfin=1 l=20n
Nqm2     m2a    kb     s1b   vdd   pmos_lvt nfin=1 l=20n
Nnm2     m2b    m2a    vss   vss   nmos_lvt nfin=1 l=20n
Npm2     m2b    m2a    vdd   vdd   pmos_lvt nfin=1 l=20n
Nnm2f    m2f    m2b    vss   vss   nmos_lvt nfin=1 l=20n
Npm2f    m2f    m2b    vdd   vdd   pmos_lvt nfin=1 l=20n
Ntm2f    m2a    kb     m2f   vss   nmos_lvt nfin=1 l=20n
Nqm2f    m2a    k      m2f   vdd   pmos_lvt nfin=1 l=20n
* second flop, slave
Nts2     s2a    kb     m2b   vss   nmos_lvt nfin=1 l=20n
Nqs2     s2a    k      m2b   vdd   pmos_lvt nfin=1 l=20n
Nns2     s2b    s2a    vss   vss   nmos_lvt nfin=1 l=20n
Nps2     s2b    s2a    vdd   vdd   pmos_lvt nfin=1 l=20n
Nns2f    s2f    s2b    vss   vss   nmos_lvt nfin=1 l=20n
Nps2f    s2f    s2b    vdd   vdd   pmos_lvt nfin=1 l=20n
Nts2f    s2a    k      s2f   vss   nmos_lvt nfin=1 l=20n
Nqs2f    s2a    kb     s2f   vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* output driver
* ---------------------------------------------------------------
Nnob     rsb    s2b    vss   vss   nmos_lvt nfin=1 l=20n
Npob     rsb    s2b    vdd   vdd   pmos_lvt nfin=1 l=20n
Nno      rsync  rsb    vss   vss   nmos_lvt nfin=4 l=20n   $ reset inputs of six dividers
Npo      rsync  rsb    vdd   vdd   pmos_lvt nfin=4 l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_kb    kb     vss   {0.15f*cscale}
Cw_k     k      vss   {0.15f*cscale}
Cw_kx    kx     vss   {0.15f*cscale}
Cw_m1a   m1a    vss   {0.15f*cscale}
Cw_m1b   m1b    vss   {0.15f*cscale}
Cw_m1f   m1f    vss   {0.15f*cscale}
Cw_s1a   s1a    vss   {0.15f*cscale}
Cw_s1b   s1b    vss   {0.15f*cscale}
Cw_s1f   s1f    vss   {0.15f*cscale}
Cw_m2a   m2a    vss   {0.15f*cscale}
Cw_m2b   m2b    vss   {0.15f*cscale}
Cw_m2f   m2f    vss   {0.15f*cscale}
Cw_s2a   s2a    vss   {0.15f*cscale}
Cw_s2b   s2b    vss   {0.15f*cscale}
Cw_s2f   s2f    vss   {0.15f*cscale}
Cw_rsb   rsb    vss   {0.15f*cscale}
Cw_rsync rsync  vss   {0.15f*cscale}
.ends
