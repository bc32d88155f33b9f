* ---------------------------------------------------------------
* abort_mid_tran.sp    transient that aborts after 100 ps
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

Vdd    vdd  0    0.7
Vin    in   0    pwl(0 0 100p 0 100.000001p 0.7 150p 0.7 150.000001p 0)
Nn1    out  in   0    0    nmos_lvt  nfin=2  l=20n
Np1    out  in   vdd  vdd  pmos_lvt  nfin=2  l=20n
Cload  out  0    1f

* A 1e-18 s edge under these tolerances stops the transient at 100 ps with "Timestep too
* small"; `quit` then makes ngspice exit with code 0 and wrdata keeps the partial rows.
.options reltol=1e-9 vntol=1e-12 abstol=1e-16 chgtol=1e-22
.tran 1p 300p 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
quit
.endc
.end
