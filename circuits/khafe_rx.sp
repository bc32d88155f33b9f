* ---------------------------------------------------------------------------
* khafe_rx.sp    receive slice: FFE, slicers, clocks, deserialisers
* ---------------------------------------------------------------------------

.subckt khafe_rx inp inn ckp ckn rst
+ dly0 dly1 dly2 dly3 dly4
+ t0c0 t0c1 t0c2 t0c3 t0c4 t0s
+ t1c0 t1c1 t1c2 t1c3 t1c4 t1s
+ t2c0 t2c1 t2c2 t2c3 t2c4 t2s
+ t3c0 t3c1 t3c2 t3c3 t3c4 t3s
+ t4c0 t4c1 t4c2 t4c3 t4c4 t4s
+ te0 te1 te2 te3 te4 te5
+ to0 to1 to2 to3 to4 to5
+ tm0 tm1 tm2 tm3 tm4 tm5
+ th0 th1 th2 th3 th4 th5
+ pd0 pd1 pd2 pd3 pd4 pd5 pds
+ sk0 sk1 sk2 sk3 sk4 sk5
+ pm0 pm1 pm2 pm3 pm4 pm5 pms
+ d0 d1 d2 d3 d4 d5 d6 d7
+ m0 m1 m2 m3 clk2g vdd vss

* ---------------------------------------------------------------------------
* Termination and equaliser
* ---------------------------------------------------------------------------

Xterm   inp inn inp_t inn_t vcm vdd vss                       khafe_term
Xffe    inp_t inn_t sp sn dly0 dly1 dly2 dly3 dly4
+       t0c0 t0c1 t0c2 t0c3 t0c4 t0s
+       t1c0 t1c1 t1c2 t1c3 t1c4 t1s
+       t2c0 t2c1 t2c2 t2c3 t2c4 t2s
+       t3c0 t3c1 t3c2 t3c3 t3c4 t3s
+       t4c0 t4c1 t4c2 t4c3 t4c4 t4s
+       vdd vss                                               khafe_ffe

* ---------------------------------------------------------------------------
* Slicers with trim and threshold
* ---------------------------------------------------------------------------

Xseven  sp sn ckd  tpe tne qe qeb vdd vss                     khafe_slicer
Xsodd   sp sn ckdb tpo tno qo qob vdd vss                     khafe_slicer
Xsmon   sp sn ckm  tpm tnm qm qmb vdd vss                     khafe_slicer
Xteven  ckd  te0 te1 te2 te3 te4 te5 tpe tne vdd vss          khafe_dac
Xtodd   ckdb to0 to1 to2 to3 to4 to5 tpo tno vdd vss          khafe_dac
Xtmon   ckm  tm0 tm1 tm2 tm3 tm4 tm5 tpm tnm vdd vss          khafe_dac
Xvth    ckm  th0 th1 th2 th3 th4 th5 tpm tnm vdd vss          khafe_vth

* ---------------------------------------------------------------------------
* Clock path
* ---------------------------------------------------------------------------

Xckrx   ckp ckn ck vdd vss                                    khafe_clkrx
Xpdata  ck pd0 pd1 pd2 pd3 pd4 pd5 pds sk0 sk1 sk2 sk3 sk4 sk5 ckd ckdb vdd vss khafe_phase
* The monitor's skew trim stays at code 32, because only ckm samples.
Xpmon   ck pm0 pm1 pm2 pm3 pm4 pm5 pms vss vss vss vss vss vdd ckm ckmb vdd vss khafe_phase
* The bench reset is released on a falling edge of ckd, so all six
* dividers leave reset in the same clock cycle at equal phase codes.
Xrsync  rst  ckd  ckdb rsd   vdd vss                          khafe_rstsync
Xdiv4   ckd  rsd ck4  ck4b  vdd vss                           khafe_div2
Xdiv2   ck4  rsd clk2g ck2b vdd vss                           khafe_div2
Xmdiv4  ckm  rsd ckm4 ckm4b vdd vss                           khafe_div2
Xmdiv2  ckm4 rsd ckm2 ckm2b vdd vss                           khafe_div2

* ---------------------------------------------------------------------------
* Dummy clock loads
* ---------------------------------------------------------------------------

* ckdb and ckmb carry the same clock pins as ckd and ckm, because a lighter
* phase leaves its driver earlier and skews the even and odd instants. The
* dummy slicer and divider add within 0.7 % of the delay that ckm's own load
* adds to a 4-fin driver (tt and ss). The slicer's inputs at vdd and vcm both
* conduct, so it decides alike every cycle and no node floats at DC.
Xdiv4x  ckdb rsd ck4x  ck4xb  vdd vss                         khafe_div2
Xmdiv4x ckmb rsd ckm4x ckm4xb vdd vss                         khafe_div2
Xsmonx  vdd  vcm ckmb  tpx tnx qx qxb vdd vss                 khafe_slicer

* ---------------------------------------------------------------------------
* Deserialisers
* ---------------------------------------------------------------------------

* even bits are captured on the falling edge of ckd, odd bits on the rising edge
Xdeven  qe ck4b  clk2g d0 d1 d2 d3 vdd vss                    khafe_deser
Xdodd   qo ck4   clk2g d4 d5 d6 d7 vdd vss                    khafe_deser
Xdmon   qm ckm4b ckm2  mr0 mr1 mr2 mr3 vdd vss                khafe_deser
Xretime mr0 mr1 mr2 mr3 ckm2 clk2g m0 m1 m2 m3 vdd vss        khafe_retime

.ends khafe_rx
