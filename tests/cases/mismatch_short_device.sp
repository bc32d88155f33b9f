* ---------------------------------------------------------------
* mismatch_short_device.sp    transistor line missing its bulk
* ---------------------------------------------------------------
.subckt pair_leaf a b vdd vss
Nn1   a   b   vss   nmos_lvt   nfin=2   l=20n
.ends pair_leaf
