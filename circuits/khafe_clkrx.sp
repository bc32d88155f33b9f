* ---------------------------------------------------------------
* khafe_clkrx.sp    AC-coupled self-biased clock receiver
* ---------------------------------------------------------------
.subckt khafe_clkrx ckp ckn ck vdd vss

* ---------------------------------------------------------------
* coupling and self-biased input inverters
* ---------------------------------------------------------------
* The feedback resistor holds each input at its own trip point, so the
* output duty cycle follows the input crossing, not the pad common mode.
Ccp      ckp    gp     {200f*cscale}          $ high-pass near 0.3 GHz
Ccn      ckn    gn     {200f*cscale}
Rfp      gp     o1p    {20k*rscale}           $ light load on the first stage
Rfn      gn     o1n    {20k*rscale}
* Fail-safe bias: with no clock toggling, every clock net would rest at the
* trip point and leave the dividers and deserialisers metastable, so these
* tilt the idle inputs by a few mV and park ck at a rail.
Rsafep   gp     vss    {2meg*rscale}          $ 100x the feedback R
Rsafen   gn     vdd    {2meg*rscale}
Nn1p     o1p    gp     vss   vss   nmos_lvt nfin=4 l=20n   $ gain at 8 GHz, small input C
Np1p     o1p    gp     vdd   vdd   pmos_lvt nfin=4 l=20n
Nn1n     o1n    gn     vss   vss   nmos_lvt nfin=4 l=20n
Np1n     o1n    gn     vdd   vdd   pmos_lvt nfin=4 l=20n

* ---------------------------------------------------------------
* second stage with cross-coupled alignment
* ---------------------------------------------------------------
Nn2p     o2p    o1p    vss   vss   nmos_lvt nfin=4 l=20n
Np2p     o2p    o1p    vdd   vdd   pmos_lvt nfin=4 l=20n
Nn2n     o2n    o1n    vss   vss   nmos_lvt nfin=4 l=20n
Np2n     o2n    o1n    vdd   vdd   pmos_lvt nfin=4 l=20n
Nnxp     o2p    o2n    vss   vss   nmos_lvt nfin=2 l=20n   $ half strength: pulls crossings together
Npxp     o2p    o2n    vdd   vdd   pmos_lvt nfin=2 l=20n
Nnxn     o2n    o2p    vss   vss   nmos_lvt nfin=2 l=20n
Npxn     o2n    o2p    vdd   vdd   pmos_lvt nfin=2 l=20n

* ---------------------------------------------------------------
* output buffers
* ---------------------------------------------------------------
Nn3p     o3p    o2p    vss   vss   nmos_lvt nfin=4 l=20n
Np3p     o3p    o2p    vdd   vdd   pmos_lvt nfin=4 l=20n
Nn3n     o3n    o2n    vss   vss   nmos_lvt nfin=4 l=20n
Np3n     o3n    o2n    vdd   vdd   pmos_lvt nfin=4 l=20n
Nn4p     ck     o3p    vss   vss   nmos_lvt nfin=8 l=20n   $ two phase delays and wire
Np4p     ck     o3p    vdd   vdd   pmos_lvt nfin=8 l=20n
* dummy output keeps the two halves equally loaded
Nn4n     ckx    o3n    vss   vss   nmos_lvt nfin=8 l=20n
Np4n     ckx    o3n    vdd   vdd   pmos_lvt nfin=8 l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_gp    gp     vss   {0.15f*cscale}
Cw_gn    gn     vss   {0.15f*cscale}
Cw_o1p   o1p    vss   {0.15f*cscale}
Cw_o1n   o1n    vss   {0.15f*cscale}
Cw_o2p   o2p    vss   {0.15f*cscale}
Cw_o2n   o2n    vss   {0.15f*cscale}
Cw_o3p   o3p    vss   {0.15f*cscale}
Cw_o3n   o3n    vss   {0.15f*cscale}
Cw_ck    ck     vss   {0.15f*cscale}
Cw_ckx   ckx    vss   {0.15f*cscale}
.ends
