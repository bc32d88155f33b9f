Khafe phase bench: lane-loaded clock path over every phase code and the select
* ---------------------------------------------------------------
* phase.sp    lane-loaded phase tables, span, steps and supply
* ---------------------------------------------------------------
* Written by python3 -m khafe.phasedeck; edit the generator, not the deck.
* vdd, rscale, cscale and the temperature come from the corner header.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_div2.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp
.include ../circuits/khafe_vth.sp

* ---------------------------------------------------------------
* schedule
* ---------------------------------------------------------------
* Rising mid-level crossing k of the bench clock is at 20 ps + k*125 ps.
* A code changes from tcode(k), settles before crossing k and is held
* until both edges launched there have left the last loaded stage.
.param tlead=15p tedge=5p
.func tcode(k) {20p + k*125p - tlead}
.csparam vddc={vdd}
.csparam tleadc={tlead}

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
* vck feeds the whole clock path (receiver, both phase delays and the
* dividers) and drops 10 mV for the last two windows.
Vdd      vdd    0     {vdd}
Vck      vck    0     pwl(0 {vdd} {tcode(292)} {vdd} {tcode(292)+20p} {vdd-10m})

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm and pad per side
* ---------------------------------------------------------------
* Each side rests at its mean level until the first edge, as in the lane.
* 18.75 ps ramps give 15 ps from 10 to 90 %.
.param ckmean=0.35 ckhigh=0.55 cklow=0.15
.csparam ckmeanc={ckmean}
Vckp     ckps   0     pwl(0 {ckmean} 10.625p {ckmean} 29.375p {ckhigh} 73.125p {ckhigh}
+                     91.875p {cklow} 135.625p {cklow} 154.375p {ckhigh}
+                     198.125p {ckhigh}) r=73.125p
Vckn     ckns   0     pwl(0 {ckmean} 10.625p {ckmean} 29.375p {cklow} 73.125p {cklow}
+                     91.875p {ckhigh} 135.625p {ckhigh} 154.375p {cklow}
+                     198.125p {cklow}) r=73.125p
Rckp     ckps   ckp   50
Rckn     ckns   ckn   50
Cckp     ckp    0     50f
Cckn     ckn    0     50f

* ---------------------------------------------------------------
* divider reset, phase codes and select
* ---------------------------------------------------------------
* Both phase delays take the same code: 0 to 63 at select 0, then
* 63, 32 and 0 at select 1, then 32 for the supply step.
Vrst     rst    0     pwl(0 {vdd} 400p {vdd} 420p 0)
Vp0      p0     0     pwl(0 0 {tcode(11)} 0 {tcode(11)+tedge} {vdd}
+ {tcode(14)} {vdd} {tcode(14)+tedge} 0 {tcode(17)} 0 {tcode(17)+tedge} {vdd}
+ {tcode(20)} {vdd} {tcode(20)+tedge} 0 {tcode(23)} 0 {tcode(23)+tedge} {vdd}
+ {tcode(26)} {vdd} {tcode(26)+tedge} 0 {tcode(29)} 0 {tcode(29)+tedge} {vdd}
+ {tcode(32)} {vdd} {tcode(32)+tedge} 0 {tcode(35)} 0 {tcode(35)+tedge} {vdd}
+ {tcode(39)} {vdd} {tcode(39)+tedge} 0 {tcode(43)} 0 {tcode(43)+tedge} {vdd}
+ {tcode(47)} {vdd} {tcode(47)+tedge} 0 {tcode(51)} 0 {tcode(51)+tedge} {vdd}
+ {tcode(55)} {vdd} {tcode(55)+tedge} 0 {tcode(59)} 0 {tcode(59)+tedge} {vdd}
+ {tcode(63)} {vdd} {tcode(63)+tedge} 0 {tcode(67)} 0 {tcode(67)+tedge} {vdd}
+ {tcode(71)} {vdd} {tcode(71)+tedge} 0 {tcode(75)} 0 {tcode(75)+tedge} {vdd}
+ {tcode(79)} {vdd} {tcode(79)+tedge} 0 {tcode(83)} 0 {tcode(83)+tedge} {vdd}
+ {tcode(87)} {vdd} {tcode(87)+tedge} 0 {tcode(91)} 0 {tcode(91)+tedge} {vdd}
+ {tcode(95)} {vdd} {tcode(95)+tedge} 0 {tcode(99)} 0 {tcode(99)+tedge} {vdd}
+ {tcode(103)} {vdd} {tcode(103)+tedge} 0 {tcode(107)} 0 {tcode(107)+tedge} {vdd}
+ {tcode(111)} {vdd} {tcode(111)+tedge} 0 {tcode(115)} 0 {tcode(115)+tedge} {vdd}
+ {tcode(119)} {vdd} {tcode(119)+tedge} 0 {tcode(123)} 0 {tcode(123)+tedge} {vdd}
+ {tcode(127)} {vdd} {tcode(127)+tedge} 0 {tcode(131)} 0 {tcode(131)+tedge} {vdd}
+ {tcode(135)} {vdd} {tcode(135)+tedge} 0 {tcode(139)} 0 {tcode(139)+tedge} {vdd}
+ {tcode(143)} {vdd} {tcode(143)+tedge} 0 {tcode(147)} 0 {tcode(147)+tedge} {vdd}
+ {tcode(151)} {vdd} {tcode(151)+tedge} 0 {tcode(155)} 0 {tcode(155)+tedge} {vdd}
+ {tcode(159)} {vdd} {tcode(159)+tedge} 0 {tcode(163)} 0 {tcode(163)+tedge} {vdd}
+ {tcode(167)} {vdd} {tcode(167)+tedge} 0 {tcode(171)} 0 {tcode(171)+tedge} {vdd}
+ {tcode(175)} {vdd} {tcode(175)+tedge} 0 {tcode(179)} 0 {tcode(179)+tedge} {vdd}
+ {tcode(183)} {vdd} {tcode(183)+tedge} 0 {tcode(187)} 0 {tcode(187)+tedge} {vdd}
+ {tcode(191)} {vdd} {tcode(191)+tedge} 0 {tcode(195)} 0 {tcode(195)+tedge} {vdd}
+ {tcode(199)} {vdd} {tcode(199)+tedge} 0 {tcode(203)} 0 {tcode(203)+tedge} {vdd}
+ {tcode(208)} {vdd} {tcode(208)+tedge} 0 {tcode(213)} 0 {tcode(213)+tedge} {vdd}
+ {tcode(218)} {vdd} {tcode(218)+tedge} 0 {tcode(223)} 0 {tcode(223)+tedge} {vdd}
+ {tcode(228)} {vdd} {tcode(228)+tedge} 0 {tcode(233)} 0 {tcode(233)+tedge} {vdd}
+ {tcode(238)} {vdd} {tcode(238)+tedge} 0 {tcode(243)} 0 {tcode(243)+tedge} {vdd}
+ {tcode(248)} {vdd} {tcode(248)+tedge} 0 {tcode(253)} 0 {tcode(253)+tedge} {vdd}
+ {tcode(258)} {vdd} {tcode(258)+tedge} 0 {tcode(263)} 0 {tcode(263)+tedge} {vdd}
+ {tcode(273)} {vdd} {tcode(273)+tedge} 0)
Vp1      p1     0     pwl(0 0 {tcode(14)} 0 {tcode(14)+tedge} {vdd}
+ {tcode(20)} {vdd} {tcode(20)+tedge} 0 {tcode(26)} 0 {tcode(26)+tedge} {vdd}
+ {tcode(32)} {vdd} {tcode(32)+tedge} 0 {tcode(39)} 0 {tcode(39)+tedge} {vdd}
+ {tcode(47)} {vdd} {tcode(47)+tedge} 0 {tcode(55)} 0 {tcode(55)+tedge} {vdd}
+ {tcode(63)} {vdd} {tcode(63)+tedge} 0 {tcode(71)} 0 {tcode(71)+tedge} {vdd}
+ {tcode(79)} {vdd} {tcode(79)+tedge} 0 {tcode(87)} 0 {tcode(87)+tedge} {vdd}
+ {tcode(95)} {vdd} {tcode(95)+tedge} 0 {tcode(103)} 0 {tcode(103)+tedge} {vdd}
+ {tcode(111)} {vdd} {tcode(111)+tedge} 0 {tcode(119)} 0 {tcode(119)+tedge} {vdd}
+ {tcode(127)} {vdd} {tcode(127)+tedge} 0 {tcode(135)} 0 {tcode(135)+tedge} {vdd}
+ {tcode(143)} {vdd} {tcode(143)+tedge} 0 {tcode(151)} 0 {tcode(151)+tedge} {vdd}
+ {tcode(159)} {vdd} {tcode(159)+tedge} 0 {tcode(167)} 0 {tcode(167)+tedge} {vdd}
+ {tcode(175)} {vdd} {tcode(175)+tedge} 0 {tcode(183)} 0 {tcode(183)+tedge} {vdd}
+ {tcode(191)} {vdd} {tcode(191)+tedge} 0 {tcode(199)} 0 {tcode(199)+tedge} {vdd}
+ {tcode(208)} {vdd} {tcode(208)+tedge} 0 {tcode(218)} 0 {tcode(218)+tedge} {vdd}
+ {tcode(228)} {vdd} {tcode(228)+tedge} 0 {tcode(238)} 0 {tcode(238)+tedge} {vdd}
+ {tcode(248)} {vdd} {tcode(248)+tedge} 0 {tcode(258)} 0 {tcode(258)+tedge} {vdd}
+ {tcode(273)} {vdd} {tcode(273)+tedge} 0)
Vp2      p2     0     pwl(0 0 {tcode(20)} 0 {tcode(20)+tedge} {vdd}
+ {tcode(32)} {vdd} {tcode(32)+tedge} 0 {tcode(47)} 0 {tcode(47)+tedge} {vdd}
+ {tcode(63)} {vdd} {tcode(63)+tedge} 0 {tcode(79)} 0 {tcode(79)+tedge} {vdd}
+ {tcode(95)} {vdd} {tcode(95)+tedge} 0 {tcode(111)} 0 {tcode(111)+tedge} {vdd}
+ {tcode(127)} {vdd} {tcode(127)+tedge} 0 {tcode(143)} 0 {tcode(143)+tedge} {vdd}
+ {tcode(159)} {vdd} {tcode(159)+tedge} 0 {tcode(175)} 0 {tcode(175)+tedge} {vdd}
+ {tcode(191)} {vdd} {tcode(191)+tedge} 0 {tcode(208)} 0 {tcode(208)+tedge} {vdd}
+ {tcode(228)} {vdd} {tcode(228)+tedge} 0 {tcode(248)} 0 {tcode(248)+tedge} {vdd}
+ {tcode(273)} {vdd} {tcode(273)+tedge} 0)
Vp3      p3     0     pwl(0 0 {tcode(32)} 0 {tcode(32)+tedge} {vdd}
+ {tcode(63)} {vdd} {tcode(63)+tedge} 0 {tcode(95)} 0 {tcode(95)+tedge} {vdd}
+ {tcode(127)} {vdd} {tcode(127)+tedge} 0 {tcode(159)} 0 {tcode(159)+tedge} {vdd}
+ {tcode(191)} {vdd} {tcode(191)+tedge} 0 {tcode(228)} 0 {tcode(228)+tedge} {vdd}
+ {tcode(273)} {vdd} {tcode(273)+tedge} 0)
Vp4      p4     0     pwl(0 0 {tcode(63)} 0 {tcode(63)+tedge} {vdd}
+ {tcode(127)} {vdd} {tcode(127)+tedge} 0 {tcode(191)} 0 {tcode(191)+tedge} {vdd}
+ {tcode(273)} {vdd} {tcode(273)+tedge} 0)
Vp5      p5     0     pwl(0 0 {tcode(127)} 0 {tcode(127)+tedge} {vdd}
+ {tcode(280)} {vdd} {tcode(280)+tedge} 0 {tcode(286)} 0 {tcode(286)+tedge} {vdd})
Vsel     sel    0     pwl(0 0 {tcode(268)} 0 {tcode(268)+tedge} {vdd}
+ {tcode(286)} {vdd} {tcode(286)+tedge} 0)

* ---------------------------------------------------------------
* clock path as in the receive slice
* ---------------------------------------------------------------
* The deserialisers load only the divider outputs and are left out. The
* dummy dividers on ckdb and ckmb and the dummy slicer on ckmb are those of
* the receive slice.
Xckrx    ckp ckn ck vck 0                                khafe_clkrx
Xpdata   ck p0 p1 p2 p3 p4 p5 sel ckd ckdb vck 0         khafe_phase
Xpmon    ck p0 p1 p2 p3 p4 p5 sel ckm ckmb vck 0         khafe_phase
Xdiv4    ckd  rst ck4  ck4b  vck 0                       khafe_div2
Xdiv2    ck4  rst clk2g ck2b vck 0                       khafe_div2
Xmdiv4   ckm  rst ckm4 ckm4b vck 0                       khafe_div2
Xmdiv2   ckm4 rst ckm2 ckm2b vck 0                       khafe_div2
Xdiv4x   ckdb rst ck4x  ck4xb  vck 0                     khafe_div2
Xmdiv4x  ckmb rst ckm4x ckm4xb vck 0                     khafe_div2

* ---------------------------------------------------------------
* slicers with their trim and threshold DACs
* ---------------------------------------------------------------
* A fixed 50 mV input makes every slicer regenerate each cycle. Trims
* and threshold sit at code 32, which steers no current.
Vinp     sp     0     {vdd/2+25m}
Vinn     sn     0     {vdd/2-25m}
Vcmx     cmx    0     {vdd/2}
Xseven   sp sn ckd  tpe tne qe qeb vdd 0                 khafe_slicer
Xsodd    sp sn ckdb tpo tno qo qob vdd 0                 khafe_slicer
Xsmon    sp sn ckm  tpm tnm qm qmb vdd 0                 khafe_slicer
Xteven   ckd  0 0 0 0 0 vdd tpe tne vdd 0                khafe_dac
Xtodd    ckdb 0 0 0 0 0 vdd tpo tno vdd 0                khafe_dac
Xtmon    ckm  0 0 0 0 0 vdd tpm tnm vdd 0                khafe_dac
Xvth     ckm  0 0 0 0 0 vdd tpm tnm vdd 0                khafe_vth
Xsmonx   vdd  cmx ckmb tpx tnx qx qxb vdd 0               khafe_slicer

* The lane's step limit and charge tolerance, so that the instants come from
* the same integration; the default charge tolerance stops ff at the clock pads.
.options klu chgtol=1e-16

.control
* ---------------------------------------------------------------
* windows: code change, launching crossing, code and select
* ---------------------------------------------------------------
* Windows 0 to 63 sweep the codes, 64 to 66 take select 1, 67 is the
* supply reference and 68 and 69 run 10 mV lower.
compose change values 8 11 14 17 20 23 26 29 32 35 39 43 47 51 55 59 63 67 71 75 79 83
+ 87 91 95 99 103 107 111 115 119 123 127 131 135 139 143 147 151 155 159 163 167 171
+ 175 179 183 187 191 195 199 203 208 213 218 223 228 233 238 243 248 253 258 263 268
+ 273 280 286 292 298
compose launch values 8 11 14 17 20 23 26 29 32 35 39 43 47 51 55 59 63 67 71 75 79 83
+ 87 91 95 99 103 107 111 115 119 123 127 131 135 139 143 147 151 155 159 163 167 171
+ 175 179 183 187 191 195 199 203 208 213 218 223 228 233 238 243 248 253 258 263 268
+ 275 282 288 294 298
compose code   values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
+ 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53
+ 54 55 56 57 58 59 60 61 62 63 63 32 0 32 32 32
compose sel    values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0
let nwin = 70
let tstop = 20e-12 + 302*125e-12
let half = vddc/2
let mean = ckmeanc
let lead = tleadc

save v(ckps) v(ck) v(ckd) v(ckdb) v(ckm)
+ v(xpdata.n3) v(xpdata.n7) v(xpdata.n11) v(xpdata.n15)
+ v(xpdata.n19) v(xpdata.n23) v(xpdata.n27) v(xpdata.n31)
+ v(xpmon.n3) v(xpmon.n7) v(xpmon.n11) v(xpmon.n15)
+ v(xpmon.n19) v(xpmon.n23) v(xpmon.n27) v(xpmon.n31)
tran 0.5p $&tstop 0 2p
rusage all

* ---------------------------------------------------------------
* sampling instants
* ---------------------------------------------------------------
* Every edge is followed from its launching crossing of the bench clock
* through every fourth stage, far less than a period apart, so it is never
* taken for the edge of another period. A hop that fails, or an edge
* still in the loaded stages at the next code change, voids the window.
let even = vector(nwin)
let odd = vector(nwin)
let mon = vector(nwin)
let duty = vector(nwin)
let good = vector(nwin)
let errors = 0
let j = 0
while j < nwin
  let good[j] = 1
  let tlaunch = 20e-12 + launch[j]*125e-12
  let tnext = tstop
  if j < nwin - 1
    let tnext = 20e-12 + change[j+1]*125e-12 - lead
  end

  * launching crossings
  let tfind = tlaunch - lead
  let trise = 0
  meas tran trise when v(ckps)=$&mean rise=1 td=$&tfind
  if abs(trise - tlaunch) > 1e-12
    let good[j] = 0
  end
  let tfall = 0
  meas tran tfall when v(ckps)=$&mean fall=1 td=$&trise
  let trise2 = 0
  meas tran trise2 when v(ckps)=$&mean rise=1 td=$&tfall

  * data even, data odd and monitor
  * At select 1 the even and monitor clocks rise on the falling clock
  * edge, and the odd clock on the next rising one.
  let path = 0
  while path < 3
    set stagenode = xpdata.n
    set out = ckd
    let tstart = trise
    let up = 1
    if path = 1
      set out = ckdb
      let tstart = tfall
      let up = 0
    end
    if path = 2
      set stagenode = xpmon.n
      set out = ckm
    end
    if sel[j] = 1
      let up = 1 - up
      let tstart = tfall
      if path = 1
        let tstart = trise2
      end
    end
    set dir = fall
    if up = 1
      set dir = rise
    end
    let thop = 0
    meas tran thop when v(ck)=$&half $dir=1 td=$&tstart
    if thop <= tstart
      let good[j] = 0
    end
    let stage = 3
    while stage < 32
      let tlast = thop
      meas tran thop when v($stagenode$&stage)=$&half $dir=1 td=$&tlast
      if thop <= tlast
        let good[j] = 0
      end
      let stage = stage + 4
    end
    if thop >= tnext
      let good[j] = 0
    end
    let tlast = thop
    let tout = 0
    meas tran tout when v($out)=$&half rise=1 td=$&tlast
    if tout <= tlast
      let good[j] = 0
    end
    if path = 0
      let even[j] = tout - trise
      let tlow = 0
      meas tran tlow when v(ckd)=$&half fall=1 td=$&tout
      if tlow <= tout
        let good[j] = 0
      end
      let duty[j] = 100*abs((tlow - tout)/125e-12 - 0.5)
    end
    if path = 1
      let odd[j] = tout - trise
    end
    if path = 2
      let mon[j] = tout - trise
    end
    let path = path + 1
  end

  if good[j] = 0
    let errors = errors + 1
    let c = code[j]
    let s = sel[j]
    echo "phase window $&j at code $&c and select $&s is void"
  end
  let j = j + 1
end

* ---------------------------------------------------------------
* phase tables
* ---------------------------------------------------------------
if errors = 0
  let j = 0
  while j < 67
    let c = code[j]
    let s = sel[j]
    let te = even[j]*1e12
    let to = odd[j]*1e12
    let tm = mon[j]*1e12
    echo "khafe_phase_table data_even $&s $&c $&te"
    echo "khafe_phase_table data_odd $&s $&c $&to"
    echo "khafe_phase_table monitor $&s $&c $&tm"
    let j = j + 1
  end
end

* ---------------------------------------------------------------
* span and steps at select 0
* ---------------------------------------------------------------
* The span is the longest strictly rising run of codes, and both figures
* take the worse of the monitor and the even data path.
let span = 1
let stepmax = 0
let path = 0
while path < 2
  let t = mon
  if path = 1
    let t = even
  end
  let best = 0
  let start = 0
  let k = 1
  while k < 64
    let d = t[k] - t[k-1]
    if abs(d) > stepmax
      let stepmax = abs(d)
    end
    if d <= 0
      let start = k
    end
    if t[k] - t[start] > best
      let best = t[k] - t[start]
    end
    let k = k + 1
  end
  if best < span
    let span = best
  end
  let path = path + 1
end

* ---------------------------------------------------------------
* even-odd spacing, duty cycle and select
* ---------------------------------------------------------------
let spacing = 0
let dutymax = 0
let selmax = 0
let j = 0
while j < 67
  if abs(odd[j] - even[j] - 62.5e-12) > spacing
    let spacing = abs(odd[j] - even[j] - 62.5e-12)
  end
  if duty[j] > dutymax
    let dutymax = duty[j]
  end
  if sel[j] = 1
    let c = code[j]
    let e = abs(even[j] - even[c] - 62.5e-12)
    let o = abs(odd[j] - odd[c] - 62.5e-12)
    let m = abs(mon[j] - mon[c] - 62.5e-12)
    let selmax = max(selmax, max(e, max(o, m)))
  end
  let j = j + 1
end

* ---------------------------------------------------------------
* figures
* ---------------------------------------------------------------
* The supply figure needs the two lowered windows to agree, which shows
* that the step has settled.
if errors = 0
  let spanps = span*1e12
  let stepps = stepmax*1e12
  let insertion = even[0]*1e12
  let eoui = spacing/62.5e-12
  let selps = selmax*1e12
  echo "monotonic_span_ps = $&spanps"
  echo "step_max_ps = $&stepps"
  echo "insertion_delay_ps = $&insertion"
  echo "even_odd_ui = $&eoui"
  echo "sel_error_ps = $&selps"
  echo "duty_error_pct = $&dutymax"
  let supply = (even[69] - even[67])*1e12
  let drift = (even[69] - even[68])*1e12
  if abs(drift) < 0.2
    echo "supply_ps_per_10mv = $&supply"
  else
    echo "supply step not settled: $&drift ps between the lowered windows"
  end
end
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
