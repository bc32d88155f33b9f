* ---------------------------------------------------------------
* khafe_ffe.sp    five-tap inverter-based analog FFE
* ---------------------------------------------------------------

.subckt khafe_ffe inp inn sp sn d0 d1 d2 d3 d4
+ a0 a1 a2 a3 a4 as b0 b1 b2 b3 b4 bs e0 e1 e2 e3 e4 es f0 f1 f2 f3 f4 fs g0 g1 g2 g3 g4 gs
+ vdd vss

* ---------------------------------------------------------------
* shared delay code
* ---------------------------------------------------------------
Xdcode      d0 d1 d2 d3 d4 d0b d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_dcode

* ---------------------------------------------------------------
* input stage and delay line
* ---------------------------------------------------------------
Xinput      inp  inn  tap0p tap0n  vdd vss  khafe_input
Xdelay1     tap0p tap0n tap1p tap1n d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_delay
Xdelay2     tap1p tap1n tap2p tap2n d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_delay
Xdelay3     tap2p tap2n tap3p tap3n d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_delay
Xdelay4     tap3p tap3n tap4p tap4n d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_delay
* Every tap node carries the Miller load of a following section, so the
* last one gets a section of its own with no buffer behind it.
Xload4      tap4p tap4n d0 d0b d1 d1b
+           t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b  vdd vss  khafe_dload

* ---------------------------------------------------------------
* coefficients
* ---------------------------------------------------------------
* pre-cursor
Xcoef0      tap0p tap0n sp sn a0 a1 a2 a3 a4 as vdd vss  khafe_coef unit=1
* main cursor
Xcoef1      tap1p tap1n sp sn b0 b1 b2 b3 b4 bs vdd vss  khafe_coef unit=2
* first post-cursor
Xcoef2      tap2p tap2n sp sn e0 e1 e2 e3 e4 es vdd vss  khafe_coef unit=2
* later post-cursors
Xcoef3      tap3p tap3n sp sn f0 f1 f2 f3 f4 fs vdd vss  khafe_coef unit=1
Xcoef4      tap4p tap4n sp sn g0 g1 g2 g3 g4 gs vdd vss  khafe_coef unit=1

* ---------------------------------------------------------------
* summing load
* ---------------------------------------------------------------
Xsum        sp   sn   vdd vss  khafe_sum

.ends khafe_ffe
