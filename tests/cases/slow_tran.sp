* ---------------------------------------------------------------
* slow_tran.sp    transient far longer than one second
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

Vdd    vdd  0    0.7
Vin    in   0    pwl(0 0 100p 0 100.000001p 0.7 150p 0.7 150.000001p 0)
Nn1    out  in   0    0    nmos_lvt  nfin=2  l=20n
Np1    out  in   vdd  vdd  pmos_lvt  nfin=2  l=20n
Cload  out  0    1f

* tolerances chosen to crawl
.options reltol=1e-12 trtol=1e-4 chgtol=1e-24
.tran 1p 300p 0 1p

.control
run
quit
.endc
.end
