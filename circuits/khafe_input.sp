* ---------------------------------------------------------------
* khafe_input.sp    unity-gain feedback inverter input stage
* ---------------------------------------------------------------

.subckt khafe_input inp inn ap an vdd vss

* ---------------------------------------------------------------
* positive half
* ---------------------------------------------------------------
* The stage is fed from the termination's tap at about half the pad
* swing. With a loop gain near 9.5, Rf must be 1.2 times Ri for a
* closed-loop gain of one. Ri also forms the lower termination leg
* with khafe_term. The stage inverts, as the coefficient arrays do, so
* a tap with its sign bit clear is positive.
* At unity gain the feedback factor is only 0.45, which pulls the
* closed-loop pole down to about 17 GHz. Cc across Ri puts a zero near
* it, so the stage loses only 0.6 dB at 8 GHz (tt).
Rip         inp   gp    {1k*rscale}
Rfp         ap    gp    {1.2k*rscale}
Ccp         inp   gp    {5f*cscale}                                $ zero near the closed-loop pole
Nap_n       ap    gp    vss   vss   nmos_lvt  nfin=160       l=20n       $ loop gain and drive
Nap_p       ap    gp    vdd   vdd   pmos_lvt  nfin=160       l=20n       $ loop gain and drive

* ---------------------------------------------------------------
* negative half
* ---------------------------------------------------------------
Rin         inn   gn    {1k*rscale}
Rfn         an    gn    {1.2k*rscale}
Ccn         inn   gn    {5f*cscale}                                $ zero near the closed-loop pole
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
