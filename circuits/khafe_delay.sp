* ---------------------------------------------------------------
* khafe_delay.sp    Pade-inspired tap delay with feedback buffer
* ---------------------------------------------------------------

.subckt khafe_delay ap an yp yn
+ d0 d0b d1 d1b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b vdd vss

* ---------------------------------------------------------------
* positive half
* ---------------------------------------------------------------
Xsecp       ap    sp    d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_dsec

* feedback buffer
* Ri into the virtual ground is the section's extra load, and Rf over Ri
* restores the gain. The low output impedance carries the next section's
* Miller load and the coefficient array without droop.
Rip         sp    gp    {1.7k*rscale}       $ balances the section at 8 GHz
Rfp         yp    gp    {3.7k*rscale}       $ cell gain about 0.96 at tt
Nfpn        yp    gp    vss   vss   nmos_lvt  nfin=80       l=20n       $ drives the next cell and an array
Nfpp        yp    gp    vdd   vdd   pmos_lvt  nfin=80       l=20n       $ drives the next cell and an array

* ---------------------------------------------------------------
* negative half
* ---------------------------------------------------------------
Xsecn       an    sn    d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_dsec

* feedback buffer
Rin         sn    gn    {1.7k*rscale}
Rfn         yn    gn    {3.7k*rscale}
Nfnn        yn    gn    vss   vss   nmos_lvt  nfin=80       l=20n
Nfnp        yn    gn    vdd   vdd   pmos_lvt  nfin=80       l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_gp       gp    vss   {0.15f*cscale*ffe_wire}
Cw_yp       yp    vss   {0.15f*cscale*ffe_wire}
Cw_gn       gn    vss   {0.15f*cscale*ffe_wire}
Cw_yn       yn    vss   {0.15f*cscale*ffe_wire}

.ends khafe_delay
