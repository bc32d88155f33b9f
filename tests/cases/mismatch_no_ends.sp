* ---------------------------------------------------------------
* mismatch_no_ends.sp    subcircuit left open
* ---------------------------------------------------------------
.subckt pair_leaf a b vdd vss
Nn1   a   b   vss   vss   nmos_lvt   nfin=2   l=20n
