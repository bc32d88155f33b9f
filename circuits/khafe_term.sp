* ---------------------------------------------------------------
* khafe_term.sp    50 ohm pad termination with replica common mode
* ---------------------------------------------------------------

.subckt khafe_term inp inn vcm vdd vss

* ---------------------------------------------------------------
* termination
* ---------------------------------------------------------------
* 52.63 ohm here in parallel with the 1 kohm input resistor of khafe_input,
* whose far end is a virtual ground at the same trip point, gives 50 ohm.
Rp          inp   vcm   {52.63*rscale}
Rn          inn   vcm   {52.63*rscale}

* ---------------------------------------------------------------
* replica common mode
* ---------------------------------------------------------------
* self-biased inverter, so vcm sits on the input stage trip point
Nrep_n      vcm   vcm   vss   vss   nmos_lvt  nfin=60  l=20n   $ trip point of the input inverter
Nrep_p      vcm   vcm   vdd   vdd   pmos_lvt  nfin=60  l=20n   $ trip point of the input inverter
* decoupling
Cdec        vcm   vss   {2p*cscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_inp      inp   vss   {0.15f*cscale}
Cw_inn      inn   vss   {0.15f*cscale}
Cw_vcm      vcm   vss   {0.15f*cscale}

.ends khafe_term
