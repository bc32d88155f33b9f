Khafe phase bench: clock receiver into one phase delay, 64 codes
* ---------------------------------------------------------------
* phase.sp    phase delay span, steps and output skew
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_div2.sp
.csparam vddc={vdd}

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
Vdd      vdd    0     {vdd}
Vrx      vrx    0     {vdd}
Vph      vph    0     {vdd}

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm per side, 50 fF pads
* ---------------------------------------------------------------
* Each side starts at mid-swing so the coupling capacitors begin at their
* settled charge. 18.75 ps full ramps give 15 ps from 10 to 90 %.
.param vcm=0.35 vsw=0.2
Vsp      sp     0     pwl(0 {vcm} 9.375p {vcm+vsw} 53.125p {vcm+vsw} 71.875p {vcm-vsw}
+                     115.625p {vcm-vsw} 134.375p {vcm+vsw}) r=9.375p
Vsn      sn     0     pwl(0 {vcm} 9.375p {vcm-vsw} 53.125p {vcm-vsw} 71.875p {vcm+vsw}
+                     115.625p {vcm+vsw} 134.375p {vcm-vsw}) r=9.375p
Rsp      sp     ckp   50
Rsn      sn     ckn   50
Cpadp    ckp    0     50f
Cpadn    ckn    0     50f

* ---------------------------------------------------------------
* device under test
* ---------------------------------------------------------------
Xrx      ckp ckn ck vrx 0                            khafe_clkrx
Xph      ck p0 p1 p2 p3 p4 p5 ckd ckdb vph 0         khafe_phase
* second phase delay input, as in the receive slice
Nnl0     ckl    ck    0     0     nmos_lvt nfin=1 l=20n
Npl0     ckl    ck    vdd   vdd   pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------
* loads: slicer clock inputs and the first divider
* ---------------------------------------------------------------
Nnse     xe     ckd   0     0     nmos_lvt nfin=8 l=20n
Npse     xe     ckd   vdd   vdd   pmos_lvt nfin=8 l=20n
Nnso     xo     ckdb  0     0     nmos_lvt nfin=8 l=20n
Npso     xo     ckdb  vdd   vdd   pmos_lvt nfin=8 l=20n
Vrst     rst    0     0
Xdv      ckd rst q4 q4b vdd 0                        khafe_div2

* ---------------------------------------------------------------
* code bits
* ---------------------------------------------------------------
Vp0      p0     0     0
Vp1      p1     0     0
Vp2      p2     0     0
Vp3      p3     0     0
Vp4      p4     0     0
Vp5      p5     0     0

* The receiver output is held low while the operating point is found,
* so the first clock edge is a clean rising edge through the delay line.
.ic v(ck)=0
.tran 1p 1.3n 0 1p

.control
set noaskquit
let vd = vddc
let half = vd/2
let ncode = 64
let delay = vector(64)
let skew = vector(64)
let oddoff = vector(64)
let iph = vector(64)
let code = 0
while code < ncode
  let b = code
  let k = 0
  while k < 6
    let bit = b - 2*floor(b/2)
    let b = floor(b/2)
    let lv = bit*vd
    if k = 0
      alter vp0 dc = lv
    end
    if k = 1
      alter vp1 dc = lv
    end
    if k = 2
      alter vp2 dc = lv
    end
    if k = 3
      alter vp3 dc = lv
    end
    if k = 4
      alter vp4 dc = lv
    end
    if k = 5
      alter vp5 dc = lv
    end
    let k = k + 1
  end
  run
  * The line is longer than a clock period, so the edge is followed in
  * hops of two stages, each shorter than a period.
  meas tran t0 when v(ck)=$&half rise=1 td=0.4n
  let tnext = t0
  let st = 1
  while st < 33
    meas tran th when v(xph.n$&st)=$&half rise=1 td=$&tnext
    let tnext = th
    let st = st + 2
  end
  meas tran tckd when v(ckd)=$&half rise=1 td=$&tnext
  meas tran tbf  when v(ckdb)=$&half fall=1 td=$&tnext
  meas tran tbr  when v(ckdb)=$&half rise=1 td=$&tckd
  meas tran iavg avg i(vph) from=1.05n to=1.3n
  let delay[code] = tckd - t0
  let skew[code] = tbf - tckd
  let oddoff[code] = tbr - tckd - 62.5e-12
  let iph[code] = -iavg
  let code = code + 1
end
* ---------------------------------------------------------------
* span of the longest monotonic run and the largest step
* ---------------------------------------------------------------
let best = 0
let start = 0
let stepmax = 0
let k = 1
while k < ncode
  let d = delay[k] - delay[k-1]
  if abs(d) > stepmax
    let stepmax = abs(d)
  end
  if d <= 0
    let start = k
  end
  let runspan = delay[k] - delay[start]
  if runspan > best
    let best = runspan
  end
  let k = k + 1
end
let k = 0
while k < ncode
  let dk = delay[k]*1e12
  let sk = skew[k]*1e12
  let ok = oddoff[k]*1e12
  echo "code $&k delay_ps $&dk skew_ps $&sk odd_offset_ps $&ok"
  let k = k + 1
end
let dmin = delay[0]*1e12
let dmax = delay[ncode-1]*1e12
let spanps = best*1e12
let stepps = stepmax*1e12
let skmax = vecmax(abs(skew))*1e12
let odmax = vecmax(abs(oddoff))*1e12
let imin = vecmin(iph)*1e3
let imax = vecmax(iph)*1e3
echo "delay_code0_ps = $&dmin"
echo "delay_code63_ps = $&dmax"
echo "monotonic_span_ps = $&spanps"
echo "step_max_ps = $&stepps"
echo "skew_max_ps = $&skmax"
echo "odd_offset_max_ps = $&odmax"
echo "phase_current_ma = $&imin to $&imax"
.endc
.end
