* ---------------------------------------------------------------
* mismatch_good.sp    two-level netlist for the threshold draws
* ---------------------------------------------------------------
.subckt pair_leaf a b vdd vss
Nn1   a   b   vss   vss   nmos_lvt   nfin=2   l=20n   $ lower device
Np1   a   b   vdd   vdd   pmos_lvt   nfin=2
+                                    l=20n
Cw_a  a   vss {0.15f*cscale}
.ends pair_leaf

.subckt pair_top in out vdd vss
Xfirst  in  mid  vdd vss  pair_leaf
Xsecond mid out  vdd vss  pair_leaf scale=1
Rload   out vss  1k
.ends pair_top
