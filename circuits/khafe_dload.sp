* ---------------------------------------------------------------
* khafe_dload.sp    Pade section alone, the last tap node's load
* ---------------------------------------------------------------

.subckt khafe_dload ap an
+ d0 d0b d1 d1b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b vdd vss

* ---------------------------------------------------------------
* Pade sections
* ---------------------------------------------------------------
* The same sections as in khafe_delay, on the shared code, so the last tap
* node carries the load that every other tap node carries.
Xsecp       ap    sp    d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_dsec

* Ri ends on a quiet bias at the buffer's trip point in place of the
* buffer's virtual ground. Both halves share it, so the differential
* currents cancel there. It is 150 ohm above the cell's own 1.7 kohm, which
* stands for the input impedance of the buffer's virtual ground.
Rip         sp    gb    {1.85k*rscale}

Xsecn       an    sn    d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_dsec
Rin         sn    gb    {1.85k*rscale}

* ---------------------------------------------------------------
* bias at the trip point
* ---------------------------------------------------------------
Nbn         gb    gb    vss   vss   nmos_lvt  nfin=2        l=20n       $ self-biased, about 10 uW
Nbp         gb    gb    vdd   vdd   pmos_lvt  nfin=2        l=20n       $ self-biased, about 10 uW
Cdec        gb    vss   {100f*cscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_gb       gb    vss   {0.15f*cscale*ffe_wire}

.ends khafe_dload
