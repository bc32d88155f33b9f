khafe input AC bench: differential return loss at the pads
* ---------------------------------------------------------------
* input_ac.sp    Differential return loss of the loaded input
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.temp 25
.include ../circuits/khafe_term.sp
.include ../circuits/khafe_input.sp
.include ../circuits/khafe_dcode.sp
.include ../circuits/khafe_dsec.sp
.include ../circuits/khafe_delay.sp
.include ../circuits/khafe_dload.sp
.include ../circuits/khafe_coef.sp
.include ../circuits/khafe_sum.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_ffe.sp

* ---------------------------------------------------------------
* supplies and codes
* ---------------------------------------------------------------
Vsup    vdd    0      {vdd}
* delay code 16, every tap at full code
Vd4     dly4   0      {vdd}
Vtap    full   0      {vdd}

* ---------------------------------------------------------------
* source
* ---------------------------------------------------------------
* 50 ohm per side around the termination's own common mode
Vdiff   diff   0      dc 0 ac 1
Esp     srcp   vcm    diff   0   0.5
Esn     srcn   vcm    diff   0  -0.5
Rsp     srcp   inp    50
Rsn     srcn   inn    50

* pad and ESD as in the channel model, without the corner's scaling
Cpadp   inp    0      150f
Cpadn   inn    0      150f

* ---------------------------------------------------------------
* input as in the receive slice
* ---------------------------------------------------------------
Xterm   inp inn inp_t inn_t vcm vdd 0 khafe_term
Xffe    inp_t inn_t sp sn 0 0 0 0 dly4
+       full full full full full 0  full full full full full 0
+       full full full full full 0  full full full full full 0
+       full full full full full 0  vdd 0 khafe_ffe

* three slicers with their clocks held in precharge
Xs1     sp sn 0 tp1 tn1 q1 qb1 vdd 0 khafe_slicer
Xs2     sp sn 0 tp2 tn2 q2 qb2 vdd 0 khafe_slicer
Xs3     sp sn 0 tp3 tn3 q3 qb3 vdd 0 khafe_slicer

* ---------------------------------------------------------------
* analysis
* ---------------------------------------------------------------
.options klu
.control
set noaskquit
op
* 50 MHz steps, so 1, 4, 8 and 12 GHz are points of the sweep
ac lin 319 100meg 16g

* The differential source sees 100 ohm, so the incident wave at the
* pads is half the source voltage.
let pads = v(inp)-v(inn)
let s11dd = 2*pads/(v(srcp)-v(srcn)) - 1
let s11dd_db = db(s11dd)
let zdiff = real(pads/(v(srcp)-v(srcn)-pads))*100
meas ac s11_1g  find s11dd_db at=1g
meas ac s11_4g  find s11dd_db at=4g
meas ac s11_8g  find s11dd_db at=8g
meas ac s11_12g find s11dd_db at=12g
meas ac s11_worst max s11dd_db from=100meg to=8g
meas ac zdiff_lf find zdiff at=100meg
echo
echo zdiff_100m_ohm = $&zdiff_lf
echo s11dd_1g_db = $&s11_1g
echo s11dd_4g_db = $&s11_4g
echo s11dd_8g_db = $&s11_8g
echo s11dd_12g_db = $&s11_12g
echo s11dd_worst_8g_db = $&s11_worst
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
