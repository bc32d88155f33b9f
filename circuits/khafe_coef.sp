* ---------------------------------------------------------------
* khafe_coef.sp    5-bit plus sign inverter tap coefficient
* ---------------------------------------------------------------

.subckt khafe_coef ap an sp sn c0 c1 c2 c3 c4 sgn vdd vss params: unit=2

* ---------------------------------------------------------------
* code complements
* ---------------------------------------------------------------
Nc0b_n      c0b   c0    vss   vss   nmos_lvt  nfin=1         l=20n
Nc0b_p      c0b   c0    vdd   vdd   pmos_lvt  nfin=1         l=20n
Nc1b_n      c1b   c1    vss   vss   nmos_lvt  nfin=1         l=20n
Nc1b_p      c1b   c1    vdd   vdd   pmos_lvt  nfin=1         l=20n
Nc2b_n      c2b   c2    vss   vss   nmos_lvt  nfin=1         l=20n
Nc2b_p      c2b   c2    vdd   vdd   pmos_lvt  nfin=1         l=20n
Nc3b_n      c3b   c3    vss   vss   nmos_lvt  nfin=1         l=20n
Nc3b_p      c3b   c3    vdd   vdd   pmos_lvt  nfin=1         l=20n
Nc4b_n      c4b   c4    vss   vss   nmos_lvt  nfin=1         l=20n
Nc4b_p      c4b   c4    vdd   vdd   pmos_lvt  nfin=1         l=20n
Nsgnb_n     sgnb  sgn   vss   vss   nmos_lvt  nfin=1         l=20n
Nsgnb_p     sgnb  sgn   vdd   vdd   pmos_lvt  nfin=1         l=20n

* ---------------------------------------------------------------
* sign swap
* ---------------------------------------------------------------
* Transmission gates sit at mid-rail where both devices are weak, hence SLVT
* and wide; they are sized with the array so the input pole scales with it.
Ntsp_n      ap    sgnb  xp    vss   nmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntsp_p      ap    sgn   xp    vdd   pmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntsn_n      an    sgnb  xn    vss   nmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntsn_p      an    sgn   xn    vdd   pmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntxp_n      an    sgn   xp    vss   nmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntxp_p      an    sgnb  xp    vdd   pmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntxn_n      ap    sgn   xn    vss   nmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss
Ntxn_p      ap    sgnb  xn    vdd   pmos_slvt nfin={10*unit} l=20n       $ input pole above 20 GHz at ss

* ---------------------------------------------------------------
* positive half units
* ---------------------------------------------------------------
* drivers at the output, enable switches at the rails
* The equal-size switch degenerates each unit and trims its gain and current.
Ndp0        sp    xp    nsp0  vss   nmos_lvt  nfin={1*unit}  l=20n       $ unit
Nsp0        nsp0  c0    vss   vss   nmos_lvt  nfin={1*unit}  l=20n       $ enable, driver size
Npdp0       sp    xp    psp0  vdd   pmos_lvt  nfin={1*unit}  l=20n       $ unit
Npsp0       psp0  c0b   vdd   vdd   pmos_lvt  nfin={1*unit}  l=20n       $ enable, driver size
Ndp1        sp    xp    nsp1  vss   nmos_lvt  nfin={2*unit}  l=20n       $ 2 units
Nsp1        nsp1  c1    vss   vss   nmos_lvt  nfin={2*unit}  l=20n       $ enable, driver size
Npdp1       sp    xp    psp1  vdd   pmos_lvt  nfin={2*unit}  l=20n       $ 2 units
Npsp1       psp1  c1b   vdd   vdd   pmos_lvt  nfin={2*unit}  l=20n       $ enable, driver size
Ndp2        sp    xp    nsp2  vss   nmos_lvt  nfin={4*unit}  l=20n       $ 4 units
Nsp2        nsp2  c2    vss   vss   nmos_lvt  nfin={4*unit}  l=20n       $ enable, driver size
Npdp2       sp    xp    psp2  vdd   pmos_lvt  nfin={4*unit}  l=20n       $ 4 units
Npsp2       psp2  c2b   vdd   vdd   pmos_lvt  nfin={4*unit}  l=20n       $ enable, driver size
Ndp3        sp    xp    nsp3  vss   nmos_lvt  nfin={8*unit}  l=20n       $ 8 units
Nsp3        nsp3  c3    vss   vss   nmos_lvt  nfin={8*unit}  l=20n       $ enable, driver size
Npdp3       sp    xp    psp3  vdd   pmos_lvt  nfin={8*unit}  l=20n       $ 8 units
Npsp3       psp3  c3b   vdd   vdd   pmos_lvt  nfin={8*unit}  l=20n       $ enable, driver size
Ndp4        sp    xp    nsp4  vss   nmos_lvt  nfin={16*unit} l=20n       $ 16 units
Nsp4        nsp4  c4    vss   vss   nmos_lvt  nfin={16*unit} l=20n       $ enable, driver size
Npdp4       sp    xp    psp4  vdd   pmos_lvt  nfin={16*unit} l=20n       $ 16 units
Npsp4       psp4  c4b   vdd   vdd   pmos_lvt  nfin={16*unit} l=20n       $ enable, driver size

* ---------------------------------------------------------------
* negative half units
* ---------------------------------------------------------------
Ndn0        sn    xn    nsn0  vss   nmos_lvt  nfin={1*unit}  l=20n       $ unit
Nsn0        nsn0  c0    vss   vss   nmos_lvt  nfin={1*unit}  l=20n       $ enable, driver size
Npdn0       sn    xn    psn0  vdd   pmos_lvt  nfin={1*unit}  l=20n       $ unit
Npsn0       psn0  c0b   vdd   vdd   pmos_lvt  nfin={1*unit}  l=20n       $ enable, driver size
Ndn1        sn    xn    nsn1  vss   nmos_lvt  nfin={2*unit}  l=20n       $ 2 units
Nsn1        nsn1  c1    vss   vss   nmos_lvt  nfin={2*unit}  l=20n       $ enable, driver size
Npdn1       sn    xn    psn1  vdd   pmos_lvt  nfin={2*unit}  l=20n       $ 2 units
Npsn1       psn1  c1b   vdd   vdd   pmos_lvt  nfin={2*unit}  l=20n       $ enable, driver size
Ndn2        sn    xn    nsn2  vss   nmos_lvt  nfin={4*unit}  l=20n       $ 4 units
Nsn2        nsn2  c2    vss   vss   nmos_lvt  nfin={4*unit}  l=20n       $ enable, driver size
Npdn2       sn    xn    psn2  vdd   pmos_lvt  nfin={4*unit}  l=20n       $ 4 units
Npsn2       psn2  c2b   vdd   vdd   pmos_lvt  nfin={4*unit}  l=20n       $ enable, driver size
Ndn3        sn    xn    nsn3  vss   nmos_lvt  nfin={8*unit}  l=20n       $ 8 units
Nsn3        nsn3  c3    vss   vss   nmos_lvt  nfin={8*unit}  l=20n       $ enable, driver size
Npdn3       sn    xn    psn3  vdd   pmos_lvt  nfin={8*unit}  l=20n       $ 8 units
Npsn3       psn3  c3b   vdd   vdd   pmos_lvt  nfin={8*unit}  l=20n       $ enable, driver size
Ndn4        sn    xn    nsn4  vss   nmos_lvt  nfin={16*unit} l=20n       $ 16 units
Nsn4        nsn4  c4    vss   vss   nmos_lvt  nfin={16*unit} l=20n       $ enable, driver size
Npdn4       sn    xn    psn4  vdd   pmos_lvt  nfin={16*unit} l=20n       $ 16 units
Npsn4       psn4  c4b   vdd   vdd   pmos_lvt  nfin={16*unit} l=20n       $ enable, driver size

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_sp       sp    vss   {0.15f*cscale*ffe_wire}
Cw_sn       sn    vss   {0.15f*cscale*ffe_wire}
Cw_xp       xp    vss   {0.15f*cscale*ffe_wire}
Cw_xn       xn    vss   {0.15f*cscale*ffe_wire}
Cw_c0b      c0b   vss   {0.15f*cscale*ffe_wire}
Cw_c1b      c1b   vss   {0.15f*cscale*ffe_wire}
Cw_c2b      c2b   vss   {0.15f*cscale*ffe_wire}
Cw_c3b      c3b   vss   {0.15f*cscale*ffe_wire}
Cw_c4b      c4b   vss   {0.15f*cscale*ffe_wire}
Cw_sgnb     sgnb  vss   {0.15f*cscale*ffe_wire}
Cw_nsp0     nsp0  vss   {0.15f*cscale*ffe_wire}
Cw_nsp1     nsp1  vss   {0.15f*cscale*ffe_wire}
Cw_nsp2     nsp2  vss   {0.15f*cscale*ffe_wire}
Cw_nsp3     nsp3  vss   {0.15f*cscale*ffe_wire}
Cw_nsp4     nsp4  vss   {0.15f*cscale*ffe_wire}
Cw_psp0     psp0  vss   {0.15f*cscale*ffe_wire}
Cw_psp1     psp1  vss   {0.15f*cscale*ffe_wire}
Cw_psp2     psp2  vss   {0.15f*cscale*ffe_wire}
Cw_psp3     psp3  vss   {0.15f*cscale*ffe_wire}
Cw_psp4     psp4  vss   {0.15f*cscale*ffe_wire}
Cw_nsn0     nsn0  vss   {0.15f*cscale*ffe_wire}
Cw_nsn1     nsn1  vss   {0.15f*cscale*ffe_wire}
Cw_nsn2     nsn2  vss   {0.15f*cscale*ffe_wire}
Cw_nsn3     nsn3  vss   {0.15f*cscale*ffe_wire}
Cw_nsn4     nsn4  vss   {0.15f*cscale*ffe_wire}
Cw_psn0     psn0  vss   {0.15f*cscale*ffe_wire}
Cw_psn1     psn1  vss   {0.15f*cscale*ffe_wire}
Cw_psn2     psn2  vss   {0.15f*cscale*ffe_wire}
Cw_psn3     psn3  vss   {0.15f*cscale*ffe_wire}
Cw_psn4     psn4  vss   {0.15f*cscale*ffe_wire}

.ends khafe_coef
