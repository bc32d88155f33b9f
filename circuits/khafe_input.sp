* ---------------------------------------------------------------
* khafe_input.sp    unity-gain pseudo-differential inverter input stage
* ---------------------------------------------------------------

.subckt khafe_input inp inn ap an vdd vss

* ---------------------------------------------------------------
* positive half
* ---------------------------------------------------------------
* Gm inverter
Ngm_p       ap    inp   vss   vss   nmos_lvt  nfin=60        l=20n       $ noise and drive
Npgm_p      ap    inp   vdd   vdd   pmos_lvt  nfin=60        l=20n       $ trip near mid-rail
* self-biased load
Nld_p       ap    ap    vss   vss   nmos_lvt  nfin=56        l=20n       $ slightly small for gds
Npld_p      ap    ap    vdd   vdd   pmos_lvt  nfin=56        l=20n       $ slightly small for gds

* ---------------------------------------------------------------
* negative half
* ---------------------------------------------------------------
* Gm inverter
Ngm_n       an    inn   vss   vss   nmos_lvt  nfin=60        l=20n       $ noise and drive
Npgm_n      an    inn   vdd   vdd   pmos_lvt  nfin=60        l=20n       $ trip near mid-rail
* self-biased load
Nld_n       an    an    vss   vss   nmos_lvt  nfin=56        l=20n       $ slightly small for gds
Npld_n      an    an    vdd   vdd   pmos_lvt  nfin=56        l=20n       $ slightly small for gds

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_ap       ap    vss   {0.15f*cscale*ffe_wire}
Cw_an       an    vss   {0.15f*cscale*ffe_wire}

.ends khafe_input
