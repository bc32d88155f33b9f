* ---------------------------------------------------------------
* inverter_tran.sp    ASAP7 inverter transient saved by wrdata
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

Vdd    vdd  0    0.7
Vin    in   0    pulse(0 0.7 100p 10p 10p 50p 300p)
Nn1    out  in   0    0    nmos_lvt  nfin=2  l=20n
Np1    out  in   vdd  vdd  pmos_lvt  nfin=2  l=20n
Cload  out  0    1f

.tran 1p 300p 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out) v(in) i(vdd)
quit
.endc
.end
