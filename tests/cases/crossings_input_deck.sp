khafe input AC bench: differential return loss at the pads
* ---------------------------------------------------------------
* crossings_input_deck.sp    return-loss deck with its own temperature
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.temp 25
.include ../circuits/khafe_term.sp
.include ../circuits/khafe_input.sp
Vsup    vdd    0      {vdd}
.end
