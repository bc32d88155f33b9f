Khafe FFE AC bench: per-tap gain and bandwidth from the pads
* ---------------------------------------------------------------
* ffe_ac.sp    per-tap gain, bandwidth and bias of the FFE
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
.include ../circuits/khafe_ffe.sp
.include ../circuits/khafe_slicer.sp

* ---------------------------------------------------------------
* tap selection
* ---------------------------------------------------------------
* k<tap> = 1 puts that tap at full code, others stay at code 0
.param ka=0 kb=1 ke=0 kf=0 kg=0 sb=0

* ---------------------------------------------------------------
* supplies and codes
* ---------------------------------------------------------------
Vsup        vdd   0     {vdd}
Vca         ca    0     {vdd*ka}
Vcb         cb    0     {vdd*kb}
Vce         ce    0     {vdd*ke}
Vcf         cf    0     {vdd*kf}
Vcg         cg    0     {vdd*kg}
Vsb         sgb   0     {vdd*sb}
* delay code 16 of 31
Vd4         dhi   0     {vdd}

* ---------------------------------------------------------------
* source
* ---------------------------------------------------------------
* 50 ohm per side, AC coupled so the pads keep the termination bias
Vsrcp       srcp  0     dc 0  ac  0.5
Vsrcn       srcn  0     dc 0  ac -0.5
Rsrcp       srcp  cplp  50
Rsrcn       srcn  cpln  50
Ccplp       cplp  padp  1n
Ccpln       cpln  padn  1n

* ---------------------------------------------------------------
* device under test
* ---------------------------------------------------------------
Xterm       padp  padn  tapp  tapn  vcm   vdd   0     khafe_term
Xffe        tapp  tapn  sp    sn    0 0 0 0 dhi
+ ca ca ca ca ca 0  cb cb cb cb cb sgb  ce ce ce ce ce 0
+ cf cf cf cf cf 0  cg cg cg cg cg 0
+ vdd 0  khafe_ffe

* ---------------------------------------------------------------
* slicer load
* ---------------------------------------------------------------
* three StrongARM slicers held in evaluation, their heaviest input load
Vclk        clk   0     {vdd}
Xslicer1    sp    sn    clk   tp1   tn1   q1    qb1   vdd   0     khafe_slicer
Xslicer2    sp    sn    clk   tp2   tn2   q2    qb2   vdd   0     khafe_slicer
Xslicer3    sp    sn    clk   tp3   tn3   q3    qb3   vdd   0     khafe_slicer

* test current into the summing node, off except for the pole
Iinj        0     sp    dc 0  ac 0

* ---------------------------------------------------------------
* per-block supply currents
* ---------------------------------------------------------------
* A second, undriven copy of the chain with one supply per leaf, every tap
* at full code, so each block's current is read from its own source.
Vsterm      vterm 0     {vdd}
Vsinput     vinp  0     {vdd}
Vsdelay     vdel  0     {vdd}
Vsdload     vlod  0     {vdd}
Vsdcode     vdec  0     {vdd}
Vscoef0     vco0  0     {vdd}
Vscoef1     vco1  0     {vdd}
Vscoef2     vco2  0     {vdd}
Vscoef3     vco3  0     {vdd}
Vscoef4     vco4  0     {vdd}
Vssum       vsum  0     {vdd}
Vfull       full  0     {vdd}
Xtermc      qadp  qadn  qapp  qapn  qcm   vterm 0     khafe_term
Xinputc     qapp  qapn  q0p   q0n   vinp  0     khafe_input
Xdcodec     0 0 0 0 full  k0b k1b  k1 k1b k2 k2b k3 k3b k4 k4b k5 k5b k6 k6b k7 k7b  vdec 0  khafe_dcode
Xdelay1c    q0p   q0n   q1p   q1n   0 k0b 0 k1b  k1 k1b k2 k2b k3 k3b k4 k4b k5 k5b k6 k6b k7 k7b  vdel 0  khafe_delay
Xdelay2c    q1p   q1n   q2p   q2n   0 k0b 0 k1b  k1 k1b k2 k2b k3 k3b k4 k4b k5 k5b k6 k6b k7 k7b  vdel 0  khafe_delay
Xdelay3c    q2p   q2n   q3p   q3n   0 k0b 0 k1b  k1 k1b k2 k2b k3 k3b k4 k4b k5 k5b k6 k6b k7 k7b  vdel 0  khafe_delay
Xdelay4c    q3p   q3n   q4p   q4n   0 k0b 0 k1b  k1 k1b k2 k2b k3 k3b k4 k4b k5 k5b k6 k6b k7 k7b  vdel 0  khafe_delay
Xload4c     q4p   q4n               0 k0b 0 k1b  k1 k1b k2 k2b k3 k3b k4 k4b k5 k5b k6 k6b k7 k7b  vlod 0  khafe_dload
Xcoef0c     q0p   q0n   qsp   qsn   full full full full full 0  vco0 0  khafe_coef unit=1
Xcoef1c     q1p   q1n   qsp   qsn   full full full full full 0  vco1 0  khafe_coef unit=2
Xcoef2c     q2p   q2n   qsp   qsn   full full full full full 0  vco2 0  khafe_coef unit=2
Xcoef3c     q3p   q3n   qsp   qsn   full full full full full 0  vco3 0  khafe_coef unit=1
Xcoef4c     q4p   q4n   qsp   qsn   full full full full full 0  vco4 0  khafe_coef unit=1
Xsumc       qsp   qsn   vsum  0     khafe_sum
* slicer input devices only
Nslqp       0     qsp   0     0     nmos_slvt nfin=18 l=20n
Nslqn       0     qsn   0     0     nmos_slvt nfin=18 l=20n

* ---------------------------------------------------------------
* analysis
* ---------------------------------------------------------------
.control
set noaskquit
op
echo "bias with the main tap on; block currents from the copy at full code"
print v(vcm) v(xffe.tap0p) v(xffe.tap1p) v(xffe.tap4p) v(sp) v(sn)
let i_term  = -i(vsterm)*1e3
let i_input = -i(vsinput)*1e3
let i_delay = -i(vsdelay)*1e3/4
let i_dload = -i(vsdload)*1e3
let i_dcode = -i(vsdcode)*1e3
let i_coef0 = -i(vscoef0)*1e3
let i_coef1 = -i(vscoef1)*1e3
let i_coef2 = -i(vscoef2)*1e3
let i_coef3 = -i(vscoef3)*1e3
let i_coef4 = -i(vscoef4)*1e3
let i_sum   = -i(vssum)*1e3
let i_ffe   = i_input + 4*i_delay + i_dload + i_dcode + i_coef0 + i_coef1 + i_coef2 + i_coef3 + i_coef4 + i_sum
echo "sp_cm_v = $&v(sp)"
echo "term_ma = $&i_term"
echo "input_ma = $&i_input"
echo "delay_each_ma = $&i_delay"
echo "dload_ma = $&i_dload"
echo "dcode_ma = $&i_dcode"
echo "coef0_full_ma = $&i_coef0"
echo "coef1_full_ma = $&i_coef1"
echo "coef2_full_ma = $&i_coef2"
echo "coef3_full_ma = $&i_coef3"
echo "coef4_full_ma = $&i_coef4"
echo "sum_ma = $&i_sum"
echo "ffe_full_code_ma = $&i_ffe"

foreach ni 0 1 2 3 4
  alterparam ka=0
  alterparam kb=0
  alterparam ke=0
  alterparam kf=0
  alterparam kg=0
  if $ni = 0
    alterparam ka=1
  end
  if $ni = 1
    alterparam kb=1
  end
  if $ni = 2
    alterparam ke=1
  end
  if $ni = 3
    alterparam kf=1
  end
  if $ni = 4
    alterparam kg=1
  end
  reset
  ac dec 40 10meg 200g
  let h   = (v(sp)-v(sn))/(v(padp)-v(padn))
  let hm  = mag(h)
  let hre = real(h)
  meas ac g_lf find hm at=100meg
  meas ac h_re find hre at=100meg
  let lim = g_lf/sqrt(2)
  meas ac f_bw when hm=$&lim fall=1
  let bw_ghz = f_bw/1e9
  let sgn_lf = h_re/abs(h_re)
  if $ni < 2
    let hc  = mag((v(sp)-v(sn))/(v(xffe.tap{$ni}p)-v(xffe.tap{$ni}n)))
    meas ac gc_lf find hc at=100meg
    let limc = gc_lf/sqrt(2)
    meas ac fc_bw when hc=$&limc fall=1
    let coef_bw_ghz = fc_bw/1e9
    echo "tap{$ni}_coef_gain = $&gc_lf   tap{$ni}_coef_bw_ghz = $&coef_bw_ghz"
  end
  echo "tap{$ni}_gain = $&g_lf   tap{$ni}_bw_ghz = $&bw_ghz   tap{$ni}_sign = $&sgn_lf"
end

* summing node pole, all taps at code 0
alterparam ka=0
alterparam kb=0
alterparam ke=0
alterparam kf=0
alterparam kg=0
alterparam sb=0
reset
alter vsrcp ac = 0
alter vsrcn ac = 0
alter iinj ac = 1
ac lin 1 1g 1g
let ysum = 1/v(sp)
let gsum = real(ysum)
let csum = imag(ysum)/(2*pi*1e9)
let fsum = gsum/csum/(2*pi)/1e9
echo "sum_pole_ghz = $&fsum"

* main tap with its sign bit set
alterparam ka=0
alterparam kg=0
alterparam kb=1
alterparam sb=1
reset
ac dec 40 10meg 200g
let h = (v(sp)-v(sn))/(v(padp)-v(padn))
let hre = real(h)
meas ac hneg_re find hre at=100meg
echo "tap1_negative_gain = $&hneg_re"
echo
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc

.end
