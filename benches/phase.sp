Khafe phase bench: clock receiver and both phase delays under the lane's clock loads
* ---------------------------------------------------------------
* phase.sp    phase tables, span, steps and supply sensitivity
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_rstsync.sp
.include ../circuits/khafe_div2.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp
.include ../circuits/khafe_vth.sp
.include ../circuits/khafe_sum.sp

* ---------------------------------------------------------------
* code schedule
* ---------------------------------------------------------------
* Slot j starts at tfirst + j*tslot, 20 ps before a rising edge of the
* bench clock, so the code has settled when that edge enters the line.
* A slot must hold one rising edge of each output phase from entry to
* exit, so it is three periods long, four at the slow corner. Select 1
* puts both edges half a period later, so it holds for two slots.
*   slots 0-63   codes 0 to 63 in single steps, select 0
*   slots 64-69  select 1 at codes 63, 32 and 0, read in 64, 66 and 68
*   slot 70      code 32, supply reference
*   slots 71-74  code 32, VDD 10 mV lower from slot 71, read in slot 74
.param tfirst=1042.5p
.param tslot={vdd < 0.68 ? 500p : 375p}
.csparam vddc={vdd}
.csparam tfirstc={tfirst}
.csparam tslotc={tslot}

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
Vdd      vdd    0     pwl(0 {vdd} {tfirst+71*tslot} {vdd} {tfirst+71*tslot+200p} {vdd-10m})

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm per side, 50 fF pads
* ---------------------------------------------------------------
* Each side starts at its mean level and opens with a falling half, so
* the coupling capacitors start settled and rising edge n at the pins
* makes rising edge n of ck. 18.75 ps ramps give 15 ps from 10 to 90 %.
.param vcm=0.35 vsw=0.2
Vsp      sp     0     pwl(0 {vcm} 9.375p {vcm-vsw} 53.125p {vcm-vsw} 71.875p {vcm+vsw}
+                     115.625p {vcm+vsw} 134.375p {vcm-vsw}) r=9.375p
Vsn      sn     0     pwl(0 {vcm} 9.375p {vcm+vsw} 53.125p {vcm+vsw} 71.875p {vcm-vsw}
+                     115.625p {vcm-vsw} 134.375p {vcm+vsw}) r=9.375p
Rsp      sp     ckp   50
Rsn      sn     ckn   50
Cpadp    ckp    0     50f
Cpadn    ckn    0     50f

* ---------------------------------------------------------------
* codes
* ---------------------------------------------------------------
Vp0      p0     0     pwl(0 {0*vdd} {tfirst+1*tslot} {0*vdd} {tfirst+1*tslot+20p} {1*vdd}
+ {tfirst+2*tslot} {1*vdd} {tfirst+2*tslot+20p} {0*vdd} {tfirst+3*tslot} {0*vdd}
+ {tfirst+3*tslot+20p} {1*vdd} {tfirst+4*tslot} {1*vdd} {tfirst+4*tslot+20p} {0*vdd}
+ {tfirst+5*tslot} {0*vdd} {tfirst+5*tslot+20p} {1*vdd} {tfirst+6*tslot} {1*vdd}
+ {tfirst+6*tslot+20p} {0*vdd} {tfirst+7*tslot} {0*vdd} {tfirst+7*tslot+20p} {1*vdd}
+ {tfirst+8*tslot} {1*vdd} {tfirst+8*tslot+20p} {0*vdd} {tfirst+9*tslot} {0*vdd}
+ {tfirst+9*tslot+20p} {1*vdd} {tfirst+10*tslot} {1*vdd} {tfirst+10*tslot+20p} {0*vdd}
+ {tfirst+11*tslot} {0*vdd} {tfirst+11*tslot+20p} {1*vdd} {tfirst+12*tslot} {1*vdd}
+ {tfirst+12*tslot+20p} {0*vdd} {tfirst+13*tslot} {0*vdd} {tfirst+13*tslot+20p} {1*vdd}
+ {tfirst+14*tslot} {1*vdd} {tfirst+14*tslot+20p} {0*vdd} {tfirst+15*tslot} {0*vdd}
+ {tfirst+15*tslot+20p} {1*vdd} {tfirst+16*tslot} {1*vdd} {tfirst+16*tslot+20p} {0*vdd}
+ {tfirst+17*tslot} {0*vdd} {tfirst+17*tslot+20p} {1*vdd} {tfirst+18*tslot} {1*vdd}
+ {tfirst+18*tslot+20p} {0*vdd} {tfirst+19*tslot} {0*vdd} {tfirst+19*tslot+20p} {1*vdd}
+ {tfirst+20*tslot} {1*vdd} {tfirst+20*tslot+20p} {0*vdd} {tfirst+21*tslot} {0*vdd}
+ {tfirst+21*tslot+20p} {1*vdd} {tfirst+22*tslot} {1*vdd} {tfirst+22*tslot+20p} {0*vdd}
+ {tfirst+23*tslot} {0*vdd} {tfirst+23*tslot+20p} {1*vdd} {tfirst+24*tslot} {1*vdd}
+ {tfirst+24*tslot+20p} {0*vdd} {tfirst+25*tslot} {0*vdd} {tfirst+25*tslot+20p} {1*vdd}
+ {tfirst+26*tslot} {1*vdd} {tfirst+26*tslot+20p} {0*vdd} {tfirst+27*tslot} {0*vdd}
+ {tfirst+27*tslot+20p} {1*vdd} {tfirst+28*tslot} {1*vdd} {tfirst+28*tslot+20p} {0*vdd}
+ {tfirst+29*tslot} {0*vdd} {tfirst+29*tslot+20p} {1*vdd} {tfirst+30*tslot} {1*vdd}
+ {tfirst+30*tslot+20p} {0*vdd} {tfirst+31*tslot} {0*vdd} {tfirst+31*tslot+20p} {1*vdd}
+ {tfirst+32*tslot} {1*vdd} {tfirst+32*tslot+20p} {0*vdd} {tfirst+33*tslot} {0*vdd}
+ {tfirst+33*tslot+20p} {1*vdd} {tfirst+34*tslot} {1*vdd} {tfirst+34*tslot+20p} {0*vdd}
+ {tfirst+35*tslot} {0*vdd} {tfirst+35*tslot+20p} {1*vdd} {tfirst+36*tslot} {1*vdd}
+ {tfirst+36*tslot+20p} {0*vdd} {tfirst+37*tslot} {0*vdd} {tfirst+37*tslot+20p} {1*vdd}
+ {tfirst+38*tslot} {1*vdd} {tfirst+38*tslot+20p} {0*vdd} {tfirst+39*tslot} {0*vdd}
+ {tfirst+39*tslot+20p} {1*vdd} {tfirst+40*tslot} {1*vdd} {tfirst+40*tslot+20p} {0*vdd}
+ {tfirst+41*tslot} {0*vdd} {tfirst+41*tslot+20p} {1*vdd} {tfirst+42*tslot} {1*vdd}
+ {tfirst+42*tslot+20p} {0*vdd} {tfirst+43*tslot} {0*vdd} {tfirst+43*tslot+20p} {1*vdd}
+ {tfirst+44*tslot} {1*vdd} {tfirst+44*tslot+20p} {0*vdd} {tfirst+45*tslot} {0*vdd}
+ {tfirst+45*tslot+20p} {1*vdd} {tfirst+46*tslot} {1*vdd} {tfirst+46*tslot+20p} {0*vdd}
+ {tfirst+47*tslot} {0*vdd} {tfirst+47*tslot+20p} {1*vdd} {tfirst+48*tslot} {1*vdd}
+ {tfirst+48*tslot+20p} {0*vdd} {tfirst+49*tslot} {0*vdd} {tfirst+49*tslot+20p} {1*vdd}
+ {tfirst+50*tslot} {1*vdd} {tfirst+50*tslot+20p} {0*vdd} {tfirst+51*tslot} {0*vdd}
+ {tfirst+51*tslot+20p} {1*vdd} {tfirst+52*tslot} {1*vdd} {tfirst+52*tslot+20p} {0*vdd}
+ {tfirst+53*tslot} {0*vdd} {tfirst+53*tslot+20p} {1*vdd} {tfirst+54*tslot} {1*vdd}
+ {tfirst+54*tslot+20p} {0*vdd} {tfirst+55*tslot} {0*vdd} {tfirst+55*tslot+20p} {1*vdd}
+ {tfirst+56*tslot} {1*vdd} {tfirst+56*tslot+20p} {0*vdd} {tfirst+57*tslot} {0*vdd}
+ {tfirst+57*tslot+20p} {1*vdd} {tfirst+58*tslot} {1*vdd} {tfirst+58*tslot+20p} {0*vdd}
+ {tfirst+59*tslot} {0*vdd} {tfirst+59*tslot+20p} {1*vdd} {tfirst+60*tslot} {1*vdd}
+ {tfirst+60*tslot+20p} {0*vdd} {tfirst+61*tslot} {0*vdd} {tfirst+61*tslot+20p} {1*vdd}
+ {tfirst+62*tslot} {1*vdd} {tfirst+62*tslot+20p} {0*vdd} {tfirst+63*tslot} {0*vdd}
+ {tfirst+63*tslot+20p} {1*vdd} {tfirst+66*tslot} {1*vdd} {tfirst+66*tslot+20p} {0*vdd})
Vp1      p1     0     pwl(0 {0*vdd} {tfirst+2*tslot} {0*vdd} {tfirst+2*tslot+20p} {1*vdd}
+ {tfirst+4*tslot} {1*vdd} {tfirst+4*tslot+20p} {0*vdd} {tfirst+6*tslot} {0*vdd}
+ {tfirst+6*tslot+20p} {1*vdd} {tfirst+8*tslot} {1*vdd} {tfirst+8*tslot+20p} {0*vdd}
+ {tfirst+10*tslot} {0*vdd} {tfirst+10*tslot+20p} {1*vdd} {tfirst+12*tslot} {1*vdd}
+ {tfirst+12*tslot+20p} {0*vdd} {tfirst+14*tslot} {0*vdd} {tfirst+14*tslot+20p} {1*vdd}
+ {tfirst+16*tslot} {1*vdd} {tfirst+16*tslot+20p} {0*vdd} {tfirst+18*tslot} {0*vdd}
+ {tfirst+18*tslot+20p} {1*vdd} {tfirst+20*tslot} {1*vdd} {tfirst+20*tslot+20p} {0*vdd}
+ {tfirst+22*tslot} {0*vdd} {tfirst+22*tslot+20p} {1*vdd} {tfirst+24*tslot} {1*vdd}
+ {tfirst+24*tslot+20p} {0*vdd} {tfirst+26*tslot} {0*vdd} {tfirst+26*tslot+20p} {1*vdd}
+ {tfirst+28*tslot} {1*vdd} {tfirst+28*tslot+20p} {0*vdd} {tfirst+30*tslot} {0*vdd}
+ {tfirst+30*tslot+20p} {1*vdd} {tfirst+32*tslot} {1*vdd} {tfirst+32*tslot+20p} {0*vdd}
+ {tfirst+34*tslot} {0*vdd} {tfirst+34*tslot+20p} {1*vdd} {tfirst+36*tslot} {1*vdd}
+ {tfirst+36*tslot+20p} {0*vdd} {tfirst+38*tslot} {0*vdd} {tfirst+38*tslot+20p} {1*vdd}
+ {tfirst+40*tslot} {1*vdd} {tfirst+40*tslot+20p} {0*vdd} {tfirst+42*tslot} {0*vdd}
+ {tfirst+42*tslot+20p} {1*vdd} {tfirst+44*tslot} {1*vdd} {tfirst+44*tslot+20p} {0*vdd}
+ {tfirst+46*tslot} {0*vdd} {tfirst+46*tslot+20p} {1*vdd} {tfirst+48*tslot} {1*vdd}
+ {tfirst+48*tslot+20p} {0*vdd} {tfirst+50*tslot} {0*vdd} {tfirst+50*tslot+20p} {1*vdd}
+ {tfirst+52*tslot} {1*vdd} {tfirst+52*tslot+20p} {0*vdd} {tfirst+54*tslot} {0*vdd}
+ {tfirst+54*tslot+20p} {1*vdd} {tfirst+56*tslot} {1*vdd} {tfirst+56*tslot+20p} {0*vdd}
+ {tfirst+58*tslot} {0*vdd} {tfirst+58*tslot+20p} {1*vdd} {tfirst+60*tslot} {1*vdd}
+ {tfirst+60*tslot+20p} {0*vdd} {tfirst+62*tslot} {0*vdd} {tfirst+62*tslot+20p} {1*vdd}
+ {tfirst+66*tslot} {1*vdd} {tfirst+66*tslot+20p} {0*vdd})
Vp2      p2     0     pwl(0 {0*vdd} {tfirst+4*tslot} {0*vdd} {tfirst+4*tslot+20p} {1*vdd}
+ {tfirst+8*tslot} {1*vdd} {tfirst+8*tslot+20p} {0*vdd} {tfirst+12*tslot} {0*vdd}
+ {tfirst+12*tslot+20p} {1*vdd} {tfirst+16*tslot} {1*vdd} {tfirst+16*tslot+20p} {0*vdd}
+ {tfirst+20*tslot} {0*vdd} {tfirst+20*tslot+20p} {1*vdd} {tfirst+24*tslot} {1*vdd}
+ {tfirst+24*tslot+20p} {0*vdd} {tfirst+28*tslot} {0*vdd} {tfirst+28*tslot+20p} {1*vdd}
+ {tfirst+32*tslot} {1*vdd} {tfirst+32*tslot+20p} {0*vdd} {tfirst+36*tslot} {0*vdd}
+ {tfirst+36*tslot+20p} {1*vdd} {tfirst+40*tslot} {1*vdd} {tfirst+40*tslot+20p} {0*vdd}
+ {tfirst+44*tslot} {0*vdd} {tfirst+44*tslot+20p} {1*vdd} {tfirst+48*tslot} {1*vdd}
+ {tfirst+48*tslot+20p} {0*vdd} {tfirst+52*tslot} {0*vdd} {tfirst+52*tslot+20p} {1*vdd}
+ {tfirst+56*tslot} {1*vdd} {tfirst+56*tslot+20p} {0*vdd} {tfirst+60*tslot} {0*vdd}
+ {tfirst+60*tslot+20p} {1*vdd} {tfirst+66*tslot} {1*vdd} {tfirst+66*tslot+20p} {0*vdd})
Vp3      p3     0     pwl(0 {0*vdd} {tfirst+8*tslot} {0*vdd} {tfirst+8*tslot+20p} {1*vdd}
+ {tfirst+16*tslot} {1*vdd} {tfirst+16*tslot+20p} {0*vdd} {tfirst+24*tslot} {0*vdd}
+ {tfirst+24*tslot+20p} {1*vdd} {tfirst+32*tslot} {1*vdd} {tfirst+32*tslot+20p} {0*vdd}
+ {tfirst+40*tslot} {0*vdd} {tfirst+40*tslot+20p} {1*vdd} {tfirst+48*tslot} {1*vdd}
+ {tfirst+48*tslot+20p} {0*vdd} {tfirst+56*tslot} {0*vdd} {tfirst+56*tslot+20p} {1*vdd}
+ {tfirst+66*tslot} {1*vdd} {tfirst+66*tslot+20p} {0*vdd})
Vp4      p4     0     pwl(0 {0*vdd} {tfirst+16*tslot} {0*vdd} {tfirst+16*tslot+20p} {1*vdd}
+ {tfirst+32*tslot} {1*vdd} {tfirst+32*tslot+20p} {0*vdd} {tfirst+48*tslot} {0*vdd}
+ {tfirst+48*tslot+20p} {1*vdd} {tfirst+66*tslot} {1*vdd} {tfirst+66*tslot+20p} {0*vdd})
Vp5      p5     0     pwl(0 {0*vdd} {tfirst+32*tslot} {0*vdd} {tfirst+32*tslot+20p} {1*vdd}
+ {tfirst+68*tslot} {1*vdd} {tfirst+68*tslot+20p} {0*vdd} {tfirst+70*tslot} {0*vdd}
+ {tfirst+70*tslot+20p} {1*vdd})
Vsel     sel    0     pwl(0 {0*vdd} {tfirst+64*tslot} {0*vdd} {tfirst+64*tslot+20p} {1*vdd}
+ {tfirst+70*tslot} {1*vdd} {tfirst+70*tslot+20p} {0*vdd})
Vrst     rst    0     pwl(0 {vdd} 300p {vdd} 320p 0)
* trims and threshold at zero (code 32)
Vhi      hi     0     {vdd}
Vlo      lo     0     0

* ---------------------------------------------------------------
* clock path as in the receive slice
* ---------------------------------------------------------------
Xckrx    ckp ckn ck vdd 0                                khafe_clkrx
Xpdata   ck p0 p1 p2 p3 p4 p5 sel ckd ckdb vdd 0         khafe_phase
Xpmon    ck p0 p1 p2 p3 p4 p5 sel ckm ckmb vdd 0         khafe_phase
Xrsync   rst ckd ckdb rsync vdd 0                        khafe_rstsync
Xdiv4    ckd  rsync ck4  ck4b  vdd 0                     khafe_div2
Xdiv2    ck4  rsync clk2g ck2b vdd 0                     khafe_div2
Xmdiv4   ckm  rsync ckm4 ckm4b vdd 0                     khafe_div2
Xmdiv2   ckm4 rsync ckm2 ckm2b vdd 0                     khafe_div2
Xdiv4x   ckdb rsync ckx4 ckx4b vdd 0                     khafe_div2
Xmdiv4x  ckmb rsync cmx4 cmx4b vdd 0                     khafe_div2

* ---------------------------------------------------------------
* slicers with their DACs on a biased summing node
* ---------------------------------------------------------------
Xsum     xp xn vdd 0                                     khafe_sum
Vxp      sxp    0     {vdd/2+50m}
Vxn      sxn    0     {vdd/2-50m}
Rxp      sxp    xp    2k
Rxn      sxn    xn    2k
Xseven   xp xn ckd  tpe tne qe qeb vdd 0                 khafe_slicer
Xsodd    xp xn ckdb tpo tno qo qob vdd 0                 khafe_slicer
Xsmon    xp xn ckm  tpm tnm qm qmb vdd 0                 khafe_slicer
Xteven   ckd  lo lo lo lo lo hi tpe tne vdd 0            khafe_dac
Xtodd    ckdb lo lo lo lo lo hi tpo tno vdd 0            khafe_dac
Xtmon    ckm  lo lo lo lo lo hi tpm tnm vdd 0            khafe_dac
Xvth     ckm  lo lo lo lo lo hi tpm tnm vdd 0            khafe_vth

.control
set noaskquit
let vd = vddc
let hv = vd/2
let t1 = tfirstc
let ts = tslotc
let nslot = 75
let tend = t1 + nslot*ts
tran 1p $&tend 0 1p
let vpin = v(ckp) - v(ckn)

* ---------------------------------------------------------------
* instants of each slot
* ---------------------------------------------------------------
* Code 0 has been held since the start, so its edges are found by count:
* rising edge n at the pins is followed by rising edge n of ckd and ckm,
* and by the next rising edge of ckdb.
* Every later slot looks for the edge near the last instant, which
* catches a lost or merged edge as a jump of a period.
let even = vector(75)
let odd = vector(75)
let mon = vector(75)
let dutyrx = vector(75)
let dutyd = vector(75)
let errors = 0
meas tran tpin when vpin=0 rise=9
meas tran tev when v(ckd)=$&hv rise=9
let tsearch = tev + 20e-12
meas tran tod when v(ckdb)=$&hv rise=1 td=$&tsearch
meas tran tmo when v(ckm)=$&hv rise=9
let even[0] = tev - tpin
let odd[0] = tod - tpin
let mon[0] = tmo - tpin
let j = 0
while j < nslot
  let second = 0
  if j eq 65
    let second = 1
  end
  if j eq 67
    let second = 1
  end
  if j eq 69
    let second = 1
  end
  if second eq 1
    let even[j] = even[j-1]
    let odd[j] = odd[j-1]
    let mon[j] = mon[j-1]
    let dutyrx[j] = dutyrx[j-1]
    let dutyd[j] = dutyd[j-1]
  else
    let tslot0 = t1 + j*ts
    meas tran tpin when vpin=0 rise=1 td=$&tslot0
    if j > 0
      let guess = even[j-1]
      let guessodd = odd[j-1]
      let guessmon = mon[j-1]
      if j eq 64
        let guess = even[63] + 62.5e-12
        let guessodd = odd[63] + 62.5e-12
        let guessmon = mon[63] + 62.5e-12
      end
      if j eq 66
        let guess = even[32] + 62.5e-12
        let guessodd = odd[32] + 62.5e-12
        let guessmon = mon[32] + 62.5e-12
      end
      if j eq 68
        let guess = even[0] + 62.5e-12
        let guessodd = odd[0] + 62.5e-12
        let guessmon = mon[0] + 62.5e-12
      end
      if j eq 70
        let guess = even[32]
        let guessodd = odd[32]
        let guessmon = mon[32]
      end
      let tsearch = tpin + guess - 40e-12
      meas tran tev when v(ckd)=$&hv rise=1 td=$&tsearch
      let tsearch = tpin + guessodd - 40e-12
      meas tran tod when v(ckdb)=$&hv rise=1 td=$&tsearch
      let tsearch = tpin + guessmon - 40e-12
      meas tran tmo when v(ckm)=$&hv rise=1 td=$&tsearch
      let even[j] = tev - tpin
      let odd[j] = tod - tpin
      let mon[j] = tmo - tpin
      if abs(even[j] - guess) > 20e-12
        let errors = errors + 1
      end
      if abs(odd[j] - guessodd) > 20e-12
        let errors = errors + 1
      end
      if abs(mon[j] - guessmon) > 20e-12
        let errors = errors + 1
      end
    end
    * both phases must leave the line before the next code step
    let tlast = tpin + odd[j]
    if tpin + mon[j] + 62.5e-12 > tlast
      let tlast = tpin + mon[j] + 62.5e-12
    end
    let tnext = t1 + (j+1)*ts
    if j > 63
      if j < 69
        let tnext = t1 + (j+2)*ts
      end
    end
    if tlast > tnext
      let errors = errors + 1
    end
    meas tran tcr when v(ck)=$&hv rise=1 td=$&tpin
    meas tran tcf when v(ck)=$&hv fall=1 td=$&tcr
    meas tran tdf when v(ckd)=$&hv fall=1 td=$&tev
    let dutyrx[j] = abs((tcf - tcr)/125e-12 - 0.5)*100
    let dutyd[j] = abs((tdf - tev)/125e-12 - 0.5)*100
  end
  let j = j + 1
end

* ---------------------------------------------------------------
* phase tables for the model
* ---------------------------------------------------------------
let j = 0
while j < 64
  let xe = even[j]*1e12
  let xo = odd[j]*1e12
  let xm = mon[j]*1e12
  echo "khafe_phase_table data_even 0 $&j $&xe"
  echo "khafe_phase_table data_odd 0 $&j $&xo"
  echo "khafe_phase_table monitor 0 $&j $&xm"
  let j = j + 1
end
let j = 64
while j < 69
  let code = 63
  if j eq 66
    let code = 32
  end
  if j eq 68
    let code = 0
  end
  let xe = even[j]*1e12
  let xo = odd[j]*1e12
  let xm = mon[j]*1e12
  echo "khafe_phase_table data_even 1 $&code $&xe"
  echo "khafe_phase_table data_odd 1 $&code $&xo"
  echo "khafe_phase_table monitor 1 $&code $&xm"
  let j = j + 2
end

* ---------------------------------------------------------------
* monitor span and steps, select and even-odd spacing
* ---------------------------------------------------------------
let best = 0
let start = 0
let stepmax = 0
let k = 1
while k < 64
  let d = mon[k] - mon[k-1]
  if abs(d) > stepmax
    let stepmax = abs(d)
  end
  if d <= 0
    let start = k
  end
  let runspan = mon[k] - mon[start]
  if runspan > best
    let best = runspan
  end
  let k = k + 1
end
let eomax = 0
let k = 0
while k < 69
  let eo = abs(odd[k] - even[k] - 62.5e-12)
  if eo > eomax
    let eomax = eo
  end
  let k = k + 1
end
let selmax = abs(even[64] - even[63] - 62.5e-12)
if abs(even[66] - even[32] - 62.5e-12) > selmax
  let selmax = abs(even[66] - even[32] - 62.5e-12)
end
if abs(even[68] - even[0] - 62.5e-12) > selmax
  let selmax = abs(even[68] - even[0] - 62.5e-12)
end
let spanps = best*1e12
let stepps = stepmax*1e12
let insps = even[0]*1e12
let supps = abs(even[74] - even[70])*1e12
let eoui = eomax/62.5e-12
let selps = selmax*1e12
let dutymax = vecmax(dutyrx)
let dutydmax = vecmax(dutyd)
let dspan = (even[63] - even[0])*1e12
echo "monotonic_span_ps = $&spanps"
echo "step_max_ps = $&stepps"
echo "insertion_delay_ps = $&insps"
echo "data_span_ps = $&dspan"
echo "supply_ps_per_10mv = $&supps"
echo "duty_error_pct = $&dutymax"
echo "ckd_duty_error_pct = $&dutydmax"
echo "even_odd_ui = $&eoui"
echo "select_error_ps = $&selps"
echo "edge_errors = $&errors"
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
