* ---------------------------------------------------------------
* khafe_slicer.sp    StrongARM slicer with NOR SR latch
* ---------------------------------------------------------------
.subckt khafe_slicer inp inn clk tp tn q qb vdd vss

* ---------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------
* tail switch
Ntail    tail  clk   vss   vss  nmos_slvt  nfin=12  l=20n  $ 2x pair, keeps tail near vss
* input pair
Ninp     tp    inp   tail  vss  nmos_slvt  nfin=6   l=20n  $ SLVT for the low input common mode
Ninn     tn    inn   tail  vss  nmos_slvt  nfin=6   l=20n  $ smallest pair inside the offset budget
* cross-coupled pair
Nlatp    xn    xp    tp    vss  nmos_slvt  nfin=3   l=20n  $ regeneration speed
Nlatn    xp    xn    tn    vss  nmos_slvt  nfin=3   l=20n  $ regeneration speed
Nplatp   xn    xp    vdd   vdd  pmos_slvt  nfin=3   l=20n  $ matches NMOS drive
Nplatn   xp    xn    vdd   vdd  pmos_slvt  nfin=3   l=20n  $ matches NMOS drive
* precharge
Nppretp  tp    clk   vdd   vdd  pmos_lvt   nfin=1   l=20n  $ resets tp well inside half a period
Nppretn  tn    clk   vdd   vdd  pmos_lvt   nfin=1   l=20n  $ resets tn well inside half a period
Npprexn  xn    clk   vdd   vdd  pmos_lvt   nfin=2   l=20n  $ output node carries the latch load
Npprexp  xp    clk   vdd   vdd  pmos_lvt   nfin=2   l=20n  $ output node carries the latch load

* ---------------------------------------------------------------
* output buffers
* ---------------------------------------------------------------
* Inverters isolate xn and xp from the latch, whose input capacitance
* depends on its stored state and would otherwise favour the last decision.
Nbufnp   setq  xn    vdd   vdd  pmos_lvt   nfin=2   l=20n  $ light load on xn
Nbufnn   setq  xn    vss   vss  nmos_lvt   nfin=1   l=20n  $ light load on xn
Nbufpp   rstq  xp    vdd   vdd  pmos_lvt   nfin=2   l=20n  $ light load on xp
Nbufpn   rstq  xp    vss   vss  nmos_lvt   nfin=1   l=20n  $ light load on xp

* ---------------------------------------------------------------
* NOR SR latch
* ---------------------------------------------------------------
* setq rises when inp wins and sets q; both low in precharge holds the state
* qb = nor(setq, q)
Nqbpa    qb    setq  sqb   vdd  pmos_lvt   nfin=3   l=20n  $ series pull-up
Nqbpb    sqb   q     vdd   vdd  pmos_lvt   nfin=3   l=20n  $ series pull-up
Nqbna    qb    setq  vss   vss  nmos_lvt   nfin=2   l=20n  $ fast set
Nqbnb    qb    q     vss   vss  nmos_lvt   nfin=1   l=20n  $ holding pull-down
* q = nor(rstq, qb)
Nqpa     q     rstq  sq    vdd  pmos_lvt   nfin=3   l=20n  $ series pull-up
Nqpb     sq    qb    vdd   vdd  pmos_lvt   nfin=3   l=20n  $ series pull-up
Nqna     q     rstq  vss   vss  nmos_lvt   nfin=2   l=20n  $ fast reset
Nqnb     q     qb    vss   vss  nmos_lvt   nfin=1   l=20n  $ holding pull-down

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_tail  tail  vss  {0.15f*cscale}
Cw_tp    tp    vss  {0.15f*cscale}
Cw_tn    tn    vss  {0.15f*cscale}
Cw_xn    xn    vss  {0.15f*cscale}
Cw_xp    xp    vss  {0.15f*cscale}
Cw_setq  setq  vss  {0.15f*cscale}
Cw_rstq  rstq  vss  {0.15f*cscale}
Cw_sq    sq    vss  {0.15f*cscale}
Cw_sqb   sqb   vss  {0.15f*cscale}
Cw_q     q     vss  {0.15f*cscale}
Cw_qb    qb    vss  {0.15f*cscale}
.ends khafe_slicer
