* ---------------------------------------------------------------
* no_analysis.sp    valid circuit that never runs an analysis
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

Vdd    vdd  0    0.7
Vin    in   0    0
Nn1    out  in   0    0    nmos_lvt  nfin=2  l=20n
Np1    out  in   vdd  vdd  pmos_lvt  nfin=2  l=20n

.control
echo circuit loaded
quit
.endc
.end
