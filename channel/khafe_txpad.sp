* ---------------------------------------------------------------
* khafe_txpad.sp    Bench transmitter source, pads and AC coupling
* ---------------------------------------------------------------
* Values do not follow rscale or cscale: this is bench environment.
.subckt khafe_txpad vp vn op on vss
* source resistance
Rp    vp   pp    50
Rn    vn   pn    50
* transmitter pads
Cpp   pp   vss   150f
Cpn   pn   vss   150f
* ac coupling
* With the 50 ohm source and the receiver's 50 ohm termination, 10 nF
* puts the corner at 159 kHz, about 800 times below the lowest PRBS7
* line (16 GHz/127 = 126 MHz); a run of seven equal bits droops by
* 0.04%. The 1 us time constant outlasts any transient, so the bias
* comes from the operating point: vp and vn must start at their mean.
Cacp  pp   op    10n
Cacn  pn   on    10n
.ends
