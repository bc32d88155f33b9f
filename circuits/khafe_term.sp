* ---------------------------------------------------------------
* khafe_term.sp    50 ohm pad termination with replica common mode
* ---------------------------------------------------------------

.subckt khafe_term inp inn vcm vdd vss

* ---------------------------------------------------------------
* termination
* ---------------------------------------------------------------
Rp          inp   vcm   {50*rscale}
Rn          inn   vcm   {50*rscale}

* ---------------------------------------------------------------
* replica common mode
* ---------------------------------------------------------------
* self-biased copy of the input Gm inverter, so vcm sits on its trip point
Nrep_n      vcm   vcm   vss   vss   nmos_lvt  nfin=60  l=20n   $ same as input Gm inverter
Nrep_p      vcm   vcm   vdd   vdd   pmos_lvt  nfin=60  l=20n   $ same as input Gm inverter
* decoupling
Cdec        vcm   vss   {2p*cscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_inp      inp   vss   {0.15f*cscale}
Cw_inn      inn   vss   {0.15f*cscale}
Cw_vcm      vcm   vss   {0.15f*cscale}

.ends khafe_term
