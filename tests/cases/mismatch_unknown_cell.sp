* ---------------------------------------------------------------
* mismatch_unknown_cell.sp    instance of a subcircuit never defined
* ---------------------------------------------------------------
.subckt pair_top in out vdd vss
Xfirst  in  out  vdd vss  pair_missing
.ends pair_top
