* ---------------------------------------------------------------
* khafe_deser.sp    1:4 CMOS deserialiser, two 1:2 stages
* ---------------------------------------------------------------
.subckt khafe_deser d ck4 ck2 o0 o1 o2 o3 vdd vss

* ---------------------------------------------------------------
* clock buffers
* ---------------------------------------------------------------
Nnc4a     k4b    ck4    vss   vss   nmos_lvt nfin=2 l=20n   $ one light gate on the divider
Npc4a     k4b    ck4    vdd   vdd   pmos_lvt nfin=2 l=20n
Nnc4b     k4     k4b    vss   vss   nmos_lvt nfin=2 l=20n
Npc4b     k4     k4b    vdd   vdd   pmos_lvt nfin=2 l=20n
Nnc2a     k2b    ck2    vss   vss   nmos_lvt nfin=2 l=20n
Npc2a     k2b    ck2    vdd   vdd   pmos_lvt nfin=2 l=20n
Nnc2b     k2     k2b    vss   vss   nmos_lvt nfin=2 l=20n
Npc2b     k2     k2b    vdd   vdd   pmos_lvt nfin=2 l=20n
Cw_k4b      k4b    vss   {0.15f*cscale}
Cw_k4       k4     vss   {0.15f*cscale}
Cw_k2b      k2b    vss   {0.15f*cscale}
Cw_k2       k2     vss   {0.15f*cscale}

* ---------------------------------------------------------------
* first 1:2 stage on ck4
* ---------------------------------------------------------------
* Both lines change on the falling edge of ck4; e1 holds the earlier bit.
* rising-edge capture
Ntfa1     fam1   k4b    d      vss   nmos_lvt nfin=1 l=20n   $ minimum fins: 2 GHz to 4 GHz only
Nqfa1     fam1   k4     d      vdd   pmos_lvt nfin=1 l=20n
Nnfa1     fam2   fam1   vss   vss   nmos_lvt nfin=1 l=20n
Npfa1     fam2   fam1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfa2     famf   fam2   vss   vss   nmos_lvt nfin=1 l=20n
Npfa2     famf   fam2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfa2     fam1   k4     famf   vss   nmos_lvt nfin=1 l=20n
Nqfa2     fam1   k4b    famf   vdd   pmos_lvt nfin=1 l=20n
Ntfa3     fas1   k4     fam2   vss   nmos_lvt nfin=1 l=20n
Nqfa3     fas1   k4b    fam2   vdd   pmos_lvt nfin=1 l=20n
Nnfa3     a1     fas1   vss   vss   nmos_lvt nfin=1 l=20n
Npfa3     a1     fas1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfa4     fasf   a1     vss   vss   nmos_lvt nfin=1 l=20n
Npfa4     fasf   a1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfa4     fas1   k4b    fasf   vss   nmos_lvt nfin=1 l=20n
Nqfa4     fas1   k4     fasf   vdd   pmos_lvt nfin=1 l=20n
Cw_fam1     fam1   vss   {0.15f*cscale}
Cw_fam2     fam2   vss   {0.15f*cscale}
Cw_famf     famf   vss   {0.15f*cscale}
Cw_fas1     fas1   vss   {0.15f*cscale}
Cw_fasf     fasf   vss   {0.15f*cscale}
* falling-edge capture
Ntfb1     fbm1   k4     d      vss   nmos_lvt nfin=1 l=20n
Nqfb1     fbm1   k4b    d      vdd   pmos_lvt nfin=1 l=20n
Nnfb1     fbm2   fbm1   vss   vss   nmos_lvt nfin=1 l=20n
Npfb1     fbm2   fbm1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfb2     fbmf   fbm2   vss   vss   nmos_lvt nfin=1 l=20n
Npfb2     fbmf   fbm2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfb2     fbm1   k4b    fbmf   vss   nmos_lvt nfin=1 l=20n
Nqfb2     fbm1   k4     fbmf   vdd   pmos_lvt nfin=1 l=20n
Ntfb3     fbs1   k4b    fbm2   vss   nmos_lvt nfin=1 l=20n
Nqfb3     fbs1   k4     fbm2   vdd   pmos_lvt nfin=1 l=20n
Nnfb3     l1     fbs1   vss   vss   nmos_lvt nfin=1 l=20n
Npfb3     l1     fbs1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfb4     fbsf   l1     vss   vss   nmos_lvt nfin=1 l=20n
Npfb4     fbsf   l1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfb4     fbs1   k4     fbsf   vss   nmos_lvt nfin=1 l=20n
Nqfb4     fbs1   k4b    fbsf   vdd   pmos_lvt nfin=1 l=20n
Cw_fbm1     fbm1   vss   {0.15f*cscale}
Cw_fbm2     fbm2   vss   {0.15f*cscale}
Cw_fbmf     fbmf   vss   {0.15f*cscale}
Cw_fbs1     fbs1   vss   {0.15f*cscale}
Cw_fbsf     fbsf   vss   {0.15f*cscale}
* realign
Ntfc1     fcm1   k4     a1     vss   nmos_lvt nfin=1 l=20n
Nqfc1     fcm1   k4b    a1     vdd   pmos_lvt nfin=1 l=20n
Nnfc1     fcm2   fcm1   vss   vss   nmos_lvt nfin=1 l=20n
Npfc1     fcm2   fcm1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfc2     fcmf   fcm2   vss   vss   nmos_lvt nfin=1 l=20n
Npfc2     fcmf   fcm2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfc2     fcm1   k4b    fcmf   vss   nmos_lvt nfin=1 l=20n
Nqfc2     fcm1   k4     fcmf   vdd   pmos_lvt nfin=1 l=20n
Ntfc3     fcs1   k4b    fcm2   vss   nmos_lvt nfin=1 l=20n
Nqfc3     fcs1   k4     fcm2   vdd   pmos_lvt nfin=1 l=20n
Nnfc3     e1     fcs1   vss   vss   nmos_lvt nfin=1 l=20n
Npfc3     e1     fcs1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfc4     fcsf   e1     vss   vss   nmos_lvt nfin=1 l=20n
Npfc4     fcsf   e1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfc4     fcs1   k4     fcsf   vss   nmos_lvt nfin=1 l=20n
Nqfc4     fcs1   k4b    fcsf   vdd   pmos_lvt nfin=1 l=20n
Cw_fcm1     fcm1   vss   {0.15f*cscale}
Cw_fcm2     fcm2   vss   {0.15f*cscale}
Cw_fcmf     fcmf   vss   {0.15f*cscale}
Cw_fcs1     fcs1   vss   {0.15f*cscale}
Cw_fcsf     fcsf   vss   {0.15f*cscale}
Cw_a1       a1     vss   {0.15f*cscale}
Cw_l1       l1     vss   {0.15f*cscale}
Cw_e1       e1     vss   {0.15f*cscale}

* ---------------------------------------------------------------
* second 1:2 stage on ck2
* ---------------------------------------------------------------
* All four lines change on the falling edge of ck2; o0 is the earliest bit.
* early line, rising edge
Ntfd1     fdm1   k2b    e1     vss   nmos_lvt nfin=1 l=20n
Nqfd1     fdm1   k2     e1     vdd   pmos_lvt nfin=1 l=20n
Nnfd1     fdm2   fdm1   vss   vss   nmos_lvt nfin=1 l=20n
Npfd1     fdm2   fdm1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfd2     fdmf   fdm2   vss   vss   nmos_lvt nfin=1 l=20n
Npfd2     fdmf   fdm2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfd2     fdm1   k2     fdmf   vss   nmos_lvt nfin=1 l=20n
Nqfd2     fdm1   k2b    fdmf   vdd   pmos_lvt nfin=1 l=20n
Ntfd3     fds1   k2     fdm2   vss   nmos_lvt nfin=1 l=20n
Nqfd3     fds1   k2b    fdm2   vdd   pmos_lvt nfin=1 l=20n
Nnfd3     a2     fds1   vss   vss   nmos_lvt nfin=1 l=20n
Npfd3     a2     fds1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfd4     fdsf   a2     vss   vss   nmos_lvt nfin=1 l=20n
Npfd4     fdsf   a2     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfd4     fds1   k2b    fdsf   vss   nmos_lvt nfin=1 l=20n
Nqfd4     fds1   k2     fdsf   vdd   pmos_lvt nfin=1 l=20n
Cw_fdm1     fdm1   vss   {0.15f*cscale}
Cw_fdm2     fdm2   vss   {0.15f*cscale}
Cw_fdmf     fdmf   vss   {0.15f*cscale}
Cw_fds1     fds1   vss   {0.15f*cscale}
Cw_fdsf     fdsf   vss   {0.15f*cscale}
* early line, falling edge
Ntfe1     fem1   k2     e1     vss   nmos_lvt nfin=1 l=20n
Nqfe1     fem1   k2b    e1     vdd   pmos_lvt nfin=1 l=20n
Nnfe1     fem2   fem1   vss   vss   nmos_lvt nfin=1 l=20n
Npfe1     fem2   fem1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfe2     femf   fem2   vss   vss   nmos_lvt nfin=1 l=20n
Npfe2     femf   fem2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfe2     fem1   k2b    femf   vss   nmos_lvt nfin=1 l=20n
Nqfe2     fem1   k2     femf   vdd   pmos_lvt nfin=1 l=20n
Ntfe3     fes1   k2b    fem2   vss   nmos_lvt nfin=1 l=20n
Nqfe3     fes1   k2     fem2   vdd   pmos_lvt nfin=1 l=20n
Nnfe3     o2     fes1   vss   vss   nmos_lvt nfin=1 l=20n
Npfe3     o2     fes1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfe4     fesf   o2     vss   vss   nmos_lvt nfin=1 l=20n
Npfe4     fesf   o2     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfe4     fes1   k2     fesf   vss   nmos_lvt nfin=1 l=20n
Nqfe4     fes1   k2b    fesf   vdd   pmos_lvt nfin=1 l=20n
Cw_fem1     fem1   vss   {0.15f*cscale}
Cw_fem2     fem2   vss   {0.15f*cscale}
Cw_femf     femf   vss   {0.15f*cscale}
Cw_fes1     fes1   vss   {0.15f*cscale}
Cw_fesf     fesf   vss   {0.15f*cscale}
* early line, realign
Ntff1     ffm1   k2     a2     vss   nmos_lvt nfin=1 l=20n
Nqff1     ffm1   k2b    a2     vdd   pmos_lvt nfin=1 l=20n
Nnff1     ffm2   ffm1   vss   vss   nmos_lvt nfin=1 l=20n
Npff1     ffm2   ffm1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnff2     ffmf   ffm2   vss   vss   nmos_lvt nfin=1 l=20n
Npff2     ffmf   ffm2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntff2     ffm1   k2b    ffmf   vss   nmos_lvt nfin=1 l=20n
Nqff2     ffm1   k2     ffmf   vdd   pmos_lvt nfin=1 l=20n
Ntff3     ffs1   k2b    ffm2   vss   nmos_lvt nfin=1 l=20n
Nqff3     ffs1   k2     ffm2   vdd   pmos_lvt nfin=1 l=20n
Nnff3     o0     ffs1   vss   vss   nmos_lvt nfin=1 l=20n
Npff3     o0     ffs1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnff4     ffsf   o0     vss   vss   nmos_lvt nfin=1 l=20n
Npff4     ffsf   o0     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntff4     ffs1   k2     ffsf   vss   nmos_lvt nfin=1 l=20n
Nqff4     ffs1   k2b    ffsf   vdd   pmos_lvt nfin=1 l=20n
Cw_ffm1     ffm1   vss   {0.15f*cscale}
Cw_ffm2     ffm2   vss   {0.15f*cscale}
Cw_ffmf     ffmf   vss   {0.15f*cscale}
Cw_ffs1     ffs1   vss   {0.15f*cscale}
Cw_ffsf     ffsf   vss   {0.15f*cscale}
* late line, rising edge
Ntfg1     fgm1   k2b    l1     vss   nmos_lvt nfin=1 l=20n
Nqfg1     fgm1   k2     l1     vdd   pmos_lvt nfin=1 l=20n
Nnfg1     fgm2   fgm1   vss   vss   nmos_lvt nfin=1 l=20n
Npfg1     fgm2   fgm1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfg2     fgmf   fgm2   vss   vss   nmos_lvt nfin=1 l=20n
Npfg2     fgmf   fgm2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfg2     fgm1   k2     fgmf   vss   nmos_lvt nfin=1 l=20n
Nqfg2     fgm1   k2b    fgmf   vdd   pmos_lvt nfin=1 l=20n
Ntfg3     fgs1   k2     fgm2   vss   nmos_lvt nfin=1 l=20n
Nqfg3     fgs1   k2b    fgm2   vdd   pmos_lvt nfin=1 l=20n
Nnfg3     a3     fgs1   vss   vss   nmos_lvt nfin=1 l=20n
Npfg3     a3     fgs1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfg4     fgsf   a3     vss   vss   nmos_lvt nfin=1 l=20n
Npfg4     fgsf   a3     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfg4     fgs1   k2b    fgsf   vss   nmos_lvt nfin=1 l=20n
Nqfg4     fgs1   k2     fgsf   vdd   pmos_lvt nfin=1 l=20n
Cw_fgm1     fgm1   vss   {0.15f*cscale}
Cw_fgm2     fgm2   vss   {0.15f*cscale}
Cw_fgmf     fgmf   vss   {0.15f*cscale}
Cw_fgs1     fgs1   vss   {0.15f*cscale}
Cw_fgsf     fgsf   vss   {0.15f*cscale}
* late line, falling edge
Ntfh1     fhm1   k2     l1     vss   nmos_lvt nfin=1 l=20n
Nqfh1     fhm1   k2b    l1     vdd   pmos_lvt nfin=1 l=20n
Nnfh1     fhm2   fhm1   vss   vss   nmos_lvt nfin=1 l=20n
Npfh1     fhm2   fhm1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfh2     fhmf   fhm2   vss   vss   nmos_lvt nfin=1 l=20n
Npfh2     fhmf   fhm2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfh2     fhm1   k2b    fhmf   vss   nmos_lvt nfin=1 l=20n
Nqfh2     fhm1   k2     fhmf   vdd   pmos_lvt nfin=1 l=20n
Ntfh3     fhs1   k2b    fhm2   vss   nmos_lvt nfin=1 l=20n
Nqfh3     fhs1   k2     fhm2   vdd   pmos_lvt nfin=1 l=20n
Nnfh3     o3     fhs1   vss   vss   nmos_lvt nfin=1 l=20n
Npfh3     o3     fhs1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfh4     fhsf   o3     vss   vss   nmos_lvt nfin=1 l=20n
Npfh4     fhsf   o3     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfh4     fhs1   k2     fhsf   vss   nmos_lvt nfin=1 l=20n
Nqfh4     fhs1   k2b    fhsf   vdd   pmos_lvt nfin=1 l=20n
Cw_fhm1     fhm1   vss   {0.15f*cscale}
Cw_fhm2     fhm2   vss   {0.15f*cscale}
Cw_fhmf     fhmf   vss   {0.15f*cscale}
Cw_fhs1     fhs1   vss   {0.15f*cscale}
Cw_fhsf     fhsf   vss   {0.15f*cscale}
* late line, realign
Ntfi1     fim1   k2     a3     vss   nmos_lvt nfin=1 l=20n
Nqfi1     fim1   k2b    a3     vdd   pmos_lvt nfin=1 l=20n
Nnfi1     fim2   fim1   vss   vss   nmos_lvt nfin=1 l=20n
Npfi1     fim2   fim1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfi2     fimf   fim2   vss   vss   nmos_lvt nfin=1 l=20n
Npfi2     fimf   fim2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfi2     fim1   k2b    fimf   vss   nmos_lvt nfin=1 l=20n
Nqfi2     fim1   k2     fimf   vdd   pmos_lvt nfin=1 l=20n
Ntfi3     fis1   k2b    fim2   vss   nmos_lvt nfin=1 l=20n
Nqfi3     fis1   k2     fim2   vdd   pmos_lvt nfin=1 l=20n
Nnfi3     o1     fis1   vss   vss   nmos_lvt nfin=1 l=20n
Npfi3     o1     fis1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnfi4     fisf   o1     vss   vss   nmos_lvt nfin=1 l=20n
Npfi4     fisf   o1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntfi4     fis1   k2     fisf   vss   nmos_lvt nfin=1 l=20n
Nqfi4     fis1   k2b    fisf   vdd   pmos_lvt nfin=1 l=20n
Cw_fim1     fim1   vss   {0.15f*cscale}
Cw_fim2     fim2   vss   {0.15f*cscale}
Cw_fimf     fimf   vss   {0.15f*cscale}
Cw_fis1     fis1   vss   {0.15f*cscale}
Cw_fisf     fisf   vss   {0.15f*cscale}
Cw_a2       a2     vss   {0.15f*cscale}
Cw_a3       a3     vss   {0.15f*cscale}
Cw_o0       o0     vss   {0.15f*cscale}
Cw_o1       o1     vss   {0.15f*cscale}
Cw_o2       o2     vss   {0.15f*cscale}
Cw_o3       o3     vss   {0.15f*cscale}
.ends
