* ---------------------------------------------------------------
* mismatch_drawn_twice.sp    transistor already carrying a draw
* ---------------------------------------------------------------
.subckt pair_leaf a b vdd vss
Nn1   a   b   vss   vss   nmos_lvt   nfin=2   l=20n   delvtrand=0.01
.ends pair_leaf
