* ---------------------------------------------------------------
* mismatch_repeated_differing.sp    shared child written twice, differing
* ---------------------------------------------------------------
.subckt pair_leaf a b vdd vss
Nn1   a   b   vss   vss   nmos_lvt   nfin=2   l=20n
Np1   a   b   vdd   vdd   pmos_lvt   nfin=2   l=20n
.ends pair_leaf

.subckt pair_top in out vdd vss
Xfirst    in   mid  vdd vss  pair_leaf
Xsecond   mid  out  vdd vss  pair_leaf
.ends pair_top

.subckt pair_leaf a b vdd vss
Nn1   a   b   vss   vss   nmos_lvt   nfin=2   l=20n
Np1   a   b   vdd   vdd   pmos_lvt   nfin=3   l=20n
.ends pair_leaf
