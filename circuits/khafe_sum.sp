* ---------------------------------------------------------------
* khafe_sum.sp    self-biased inverter summing load
* ---------------------------------------------------------------

.subckt khafe_sum sp sn vdd vss

* ---------------------------------------------------------------
* summing loads
* ---------------------------------------------------------------
Nld_p       sp    sp    vss   vss   nmos_lvt  nfin=24        l=20n       $ main tap mid-range at dLev
Npld_p      sp    sp    vdd   vdd   pmos_lvt  nfin=24        l=20n       $ main tap mid-range at dLev
Nld_n       sn    sn    vss   vss   nmos_lvt  nfin=24        l=20n       $ main tap mid-range at dLev
Npld_n      sn    sn    vdd   vdd   pmos_lvt  nfin=24        l=20n       $ main tap mid-range at dLev

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_sp       sp    vss   {0.15f*cscale*ffe_wire}
Cw_sn       sn    vss   {0.15f*cscale*ffe_wire}

.ends khafe_sum
