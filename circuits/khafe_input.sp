* ---------------------------------------------------------------
* khafe_input.sp    attenuating feedback inverter input stage
* ---------------------------------------------------------------

.subckt khafe_input inp inn ap an vdd vss

* ---------------------------------------------------------------
* positive half
* ---------------------------------------------------------------
* Rf over Ri scales the +-0.4 V pad swing down to about half, so that
* every delay cell behind it stays linear. Ri also shares the pad
* termination with khafe_term. The stage inverts, as the coefficient
* arrays do, so a tap with its sign bit clear is positive.
Rip         inp   gp    {1k*rscale}
Rfp         ap    gp    {620*rscale}
Nap_n       ap    gp    vss   vss   nmos_lvt  nfin=160       l=20n       $ loop gain and drive
Nap_p       ap    gp    vdd   vdd   pmos_lvt  nfin=160       l=20n       $ loop gain and drive

* ---------------------------------------------------------------
* negative half
* ---------------------------------------------------------------
Rin         inn   gn    {1k*rscale}
Rfn         an    gn    {620*rscale}
Nan_n       an    gn    vss   vss   nmos_lvt  nfin=160       l=20n       $ loop gain and drive
Nan_p       an    gn    vdd   vdd   pmos_lvt  nfin=160       l=20n       $ loop gain and drive

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_gp       gp    vss   {0.15f*cscale}
Cw_gn       gn    vss   {0.15f*cscale}
Cw_ap       ap    vss   {0.15f*cscale*ffe_wire}
Cw_an       an    vss   {0.15f*cscale*ffe_wire}

.ends khafe_input
