* ---------------------------------------------------------------
* khafe_term.sp    50 ohm split termination with replica common mode
* ---------------------------------------------------------------

.subckt khafe_term inp inn inp_t inn_t vcm vdd vss

* ---------------------------------------------------------------
* split termination
* ---------------------------------------------------------------
* Each side is a divider from the pad to vcm. Its tap feeds the
* unity-gain input stage with 0.506 of the pad swing, which keeps every
* delay cell linear at +-0.4 V at the pads. The stage's 1 kohm input
* resistor ends on a virtual ground at the vcm trip point and looks like
* about 1.09 kohm from the tap, in parallel with the lower leg, so
* 24.7 ohm above and 25.9 ohm below give 50 ohm at the pad.
Rsp         inp   inp_t {24.7*rscale}                            $ upper leg
Rsn         inn   inn_t {24.7*rscale}                            $ upper leg
Rhp         inp_t vcm   {25.9*rscale}                            $ lower leg, with the stage's input
Rhn         inn_t vcm   {25.9*rscale}                            $ lower leg, with the stage's input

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
Cw_inp_t    inp_t vss   {0.15f*cscale}
Cw_inn_t    inn_t vss   {0.15f*cscale}
Cw_vcm      vcm   vss   {0.15f*cscale}

.ends khafe_term
