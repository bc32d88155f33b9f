* ---------------------------------------------------------------
* khafe_dcode.sp    shared delay-code decoder of the tap delays
* ---------------------------------------------------------------

.subckt khafe_dcode d0 d1 d2 d3 d4 d0b d1b
+ t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b vdd vss

* ---------------------------------------------------------------
* binary bit complements
* ---------------------------------------------------------------
* static logic, single fins throughout
Nd0n   d0b   d0    vss   vss   nmos_lvt  nfin=1  l=20n
Nd0p   d0b   d0    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nd1n   d1b   d1    vss   vss   nmos_lvt  nfin=1  l=20n
Nd1p   d1b   d1    vdd   vdd   pmos_lvt  nfin=1  l=20n

* ---------------------------------------------------------------
* thermometer decoder, d4:d2 to seven segments
* ---------------------------------------------------------------
* segment 1: d4 or d3 or d2
Nt1an  t1b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt1bn  t1b   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt1cn  t1b   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt1ap  t1m   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt1bp  t1k   d3    t1m   vdd   pmos_lvt  nfin=1  l=20n
Nt1cp  t1b   d2    t1k   vdd   pmos_lvt  nfin=1  l=20n
Nt1n   t1    t1b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt1p   t1    t1b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 2: d4 or d3
Nt2an  t2b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt2bn  t2b   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt2ap  t2m   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt2bp  t2b   d3    t2m   vdd   pmos_lvt  nfin=1  l=20n
Nt2n   t2    t2b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt2p   t2    t2b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 3: d4 or (d3 and d2)
Nt3an  t3b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt3bn  t3b   d3    t3m   vss   nmos_lvt  nfin=1  l=20n
Nt3cn  t3m   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt3ap  t3k   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt3bp  t3b   d3    t3k   vdd   pmos_lvt  nfin=1  l=20n
Nt3cp  t3b   d2    t3k   vdd   pmos_lvt  nfin=1  l=20n
Nt3n   t3    t3b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt3p   t3    t3b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 4: d4
Nt4an  t4b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt4ap  t4b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt4n   t4    t4b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt4p   t4    t4b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 5: d4 and (d3 or d2)
Nt5an  t5b   d4    t5m   vss   nmos_lvt  nfin=1  l=20n
Nt5bn  t5m   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt5cn  t5m   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt5ap  t5b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt5bp  t5k   d3    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt5cp  t5b   d2    t5k   vdd   pmos_lvt  nfin=1  l=20n
Nt5n   t5    t5b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt5p   t5    t5b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 6: d4 and d3
Nt6an  t6b   d4    t6m   vss   nmos_lvt  nfin=1  l=20n
Nt6bn  t6m   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt6ap  t6b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt6bp  t6b   d3    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt6n   t6    t6b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt6p   t6    t6b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 7: d4 and d3 and d2
Nt7an  t7b   d4    t7m   vss   nmos_lvt  nfin=1  l=20n
Nt7bn  t7m   d3    t7k   vss   nmos_lvt  nfin=1  l=20n
Nt7cn  t7k   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt7ap  t7b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt7bp  t7b   d3    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt7cp  t7b   d2    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt7n   t7    t7b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt7p   t7    t7b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
* decoded lines run to all four delay cells
Cw_d0b  d0b  vss   {0.15f*cscale*ffe_wire}
Cw_d1b  d1b  vss   {0.15f*cscale*ffe_wire}
Cw_t1m  t1m  vss   {0.15f*cscale*ffe_wire}
Cw_t1k  t1k  vss   {0.15f*cscale*ffe_wire}
Cw_t1b  t1b  vss   {0.15f*cscale*ffe_wire}
Cw_t1   t1   vss   {0.15f*cscale*ffe_wire}
Cw_t2m  t2m  vss   {0.15f*cscale*ffe_wire}
Cw_t2b  t2b  vss   {0.15f*cscale*ffe_wire}
Cw_t2   t2   vss   {0.15f*cscale*ffe_wire}
Cw_t3m  t3m  vss   {0.15f*cscale*ffe_wire}
Cw_t3k  t3k  vss   {0.15f*cscale*ffe_wire}
Cw_t3b  t3b  vss   {0.15f*cscale*ffe_wire}
Cw_t3   t3   vss   {0.15f*cscale*ffe_wire}
Cw_t4b  t4b  vss   {0.15f*cscale*ffe_wire}
Cw_t4   t4   vss   {0.15f*cscale*ffe_wire}
Cw_t5m  t5m  vss   {0.15f*cscale*ffe_wire}
Cw_t5k  t5k  vss   {0.15f*cscale*ffe_wire}
Cw_t5b  t5b  vss   {0.15f*cscale*ffe_wire}
Cw_t5   t5   vss   {0.15f*cscale*ffe_wire}
Cw_t6m  t6m  vss   {0.15f*cscale*ffe_wire}
Cw_t6b  t6b  vss   {0.15f*cscale*ffe_wire}
Cw_t6   t6   vss   {0.15f*cscale*ffe_wire}
Cw_t7m  t7m  vss   {0.15f*cscale*ffe_wire}
Cw_t7k  t7k  vss   {0.15f*cscale*ffe_wire}
Cw_t7b  t7b  vss   {0.15f*cscale*ffe_wire}
Cw_t7   t7   vss   {0.15f*cscale*ffe_wire}

.ends khafe_dcode
