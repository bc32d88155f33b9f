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
.include ../circuits/khafe_rstsync.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp
.include ../circuits/khafe_vth.sp

* ---------------------------------------------------------------
* schedule
* ---------------------------------------------------------------
* Rising mid-level crossing k of the bench clock is at 20 ps + k*125 ps.
* A code changes from tcode(k), settles before crossing k and is held
* until both edges launched there have left the last loaded stage.
* Changing it later moves the instants at the carries, by 0.7 ps at ss
* for a change 10 ps after the crossing, and breaks the span at ff.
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
Vck      vck    0     pwl(0 {vdd} {tcode(280)} {vdd} {tcode(280)+20p} {vdd-10m})

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm and pad per side
* ---------------------------------------------------------------
* Each side rests at its mean level until the first edge, as in the lane.
* 18.75 ps ramps give 15 ps from 10 to 90 %. The sides are behavioural
* sources because a repeating PWL source puts a breakpoint on every corner,
* and the short steps after them cost 15 % of the time points at ss.
.param ckmean=0.35 ckhigh=0.55 cklow=0.15
.csparam ckmeanc={ckmean}
Bckp     ckps   0     v = time < 73.125p
+                     ? pwl(time, 0, {ckmean}, 10.625p, {ckmean}, 29.375p, {ckhigh},
+                           73.125p, {ckhigh})
+                     : pwl(time - 73.125p - 125p*floor((time - 73.125p)/125p),
+                           0, {ckhigh}, 18.75p, {cklow}, 62.5p, {cklow},
+                           81.25p, {ckhigh}, 125p, {ckhigh})
Bckn     ckns   0     v = time < 73.125p
+                     ? pwl(time, 0, {ckmean}, 10.625p, {ckmean}, 29.375p, {cklow},
+                           73.125p, {cklow})
+                     : pwl(time - 73.125p - 125p*floor((time - 73.125p)/125p),
+                           0, {cklow}, 18.75p, {ckhigh}, 62.5p, {ckhigh},
+                           81.25p, {cklow}, 125p, {cklow})
Rckp     ckps   ckp   50
Rckn     ckns   ckn   50
Cckp     ckp    0     50f
Cckn     ckn    0     50f

* ---------------------------------------------------------------
* divider reset, phase codes and select
* ---------------------------------------------------------------
* Both phase delays take the same code: 0 to 63 at select 0, then
* 63, 32 and 0 at select 1, then 32 for the supply step. The data
* skew trim stays at code 32.
Vrst     rst    0     pwl(0 {vdd} 400p {vdd} 420p 0)
Vp0      p0     0     pwl(0 0 {tcode(11)} 0 {tcode(11)+tedge} {vdd}
+ {tcode(14)} {vdd} {tcode(14)+tedge} 0 {tcode(17)} 0 {tcode(17)+tedge} {vdd}
+ {tcode(20)} {vdd} {tcode(20)+tedge} 0 {tcode(23)} 0 {tcode(23)+tedge} {vdd}
+ {tcode(26)} {vdd} {tcode(26)+tedge} 0 {tcode(29)} 0 {tcode(29)+tedge} {vdd}
+ {tcode(32)} {vdd} {tcode(32)+tedge} 0 {tcode(35)} 0 {tcode(35)+tedge} {vdd}
+ {tcode(38)} {vdd} {tcode(38)+tedge} 0 {tcode(41)} 0 {tcode(41)+tedge} {vdd}
+ {tcode(45)} {vdd} {tcode(45)+tedge} 0 {tcode(49)} 0 {tcode(49)+tedge} {vdd}
+ {tcode(53)} {vdd} {tcode(53)+tedge} 0 {tcode(57)} 0 {tcode(57)+tedge} {vdd}
+ {tcode(61)} {vdd} {tcode(61)+tedge} 0 {tcode(65)} 0 {tcode(65)+tedge} {vdd}
+ {tcode(69)} {vdd} {tcode(69)+tedge} 0 {tcode(73)} 0 {tcode(73)+tedge} {vdd}
+ {tcode(77)} {vdd} {tcode(77)+tedge} 0 {tcode(81)} 0 {tcode(81)+tedge} {vdd}
+ {tcode(85)} {vdd} {tcode(85)+tedge} 0 {tcode(89)} 0 {tcode(89)+tedge} {vdd}
+ {tcode(93)} {vdd} {tcode(93)+tedge} 0 {tcode(97)} 0 {tcode(97)+tedge} {vdd}
+ {tcode(101)} {vdd} {tcode(101)+tedge} 0 {tcode(105)} 0 {tcode(105)+tedge} {vdd}
+ {tcode(109)} {vdd} {tcode(109)+tedge} 0 {tcode(113)} 0 {tcode(113)+tedge} {vdd}
+ {tcode(117)} {vdd} {tcode(117)+tedge} 0 {tcode(121)} 0 {tcode(121)+tedge} {vdd}
+ {tcode(125)} {vdd} {tcode(125)+tedge} 0 {tcode(129)} 0 {tcode(129)+tedge} {vdd}
+ {tcode(133)} {vdd} {tcode(133)+tedge} 0 {tcode(137)} 0 {tcode(137)+tedge} {vdd}
+ {tcode(141)} {vdd} {tcode(141)+tedge} 0 {tcode(145)} 0 {tcode(145)+tedge} {vdd}
+ {tcode(149)} {vdd} {tcode(149)+tedge} 0 {tcode(153)} 0 {tcode(153)+tedge} {vdd}
+ {tcode(157)} {vdd} {tcode(157)+tedge} 0 {tcode(161)} 0 {tcode(161)+tedge} {vdd}
+ {tcode(165)} {vdd} {tcode(165)+tedge} 0 {tcode(169)} 0 {tcode(169)+tedge} {vdd}
+ {tcode(173)} {vdd} {tcode(173)+tedge} 0 {tcode(177)} 0 {tcode(177)+tedge} {vdd}
+ {tcode(181)} {vdd} {tcode(181)+tedge} 0 {tcode(185)} 0 {tcode(185)+tedge} {vdd}
+ {tcode(189)} {vdd} {tcode(189)+tedge} 0 {tcode(193)} 0 {tcode(193)+tedge} {vdd}
+ {tcode(197)} {vdd} {tcode(197)+tedge} 0 {tcode(201)} 0 {tcode(201)+tedge} {vdd}
+ {tcode(205)} {vdd} {tcode(205)+tedge} 0 {tcode(209)} 0 {tcode(209)+tedge} {vdd}
+ {tcode(213)} {vdd} {tcode(213)+tedge} 0 {tcode(218)} 0 {tcode(218)+tedge} {vdd}
+ {tcode(223)} {vdd} {tcode(223)+tedge} 0 {tcode(228)} 0 {tcode(228)+tedge} {vdd}
+ {tcode(233)} {vdd} {tcode(233)+tedge} 0 {tcode(238)} 0 {tcode(238)+tedge} {vdd}
+ {tcode(243)} {vdd} {tcode(243)+tedge} 0 {tcode(248)} 0 {tcode(248)+tedge} {vdd}
+ {tcode(253)} {vdd} {tcode(253)+tedge} 0 {tcode(258)} 0 {tcode(258)+tedge} {vdd}
+ {tcode(268)} {vdd} {tcode(268)+tedge} 0)
Vp1      p1     0     pwl(0 0 {tcode(14)} 0 {tcode(14)+tedge} {vdd}
+ {tcode(20)} {vdd} {tcode(20)+tedge} 0 {tcode(26)} 0 {tcode(26)+tedge} {vdd}
+ {tcode(32)} {vdd} {tcode(32)+tedge} 0 {tcode(38)} 0 {tcode(38)+tedge} {vdd}
+ {tcode(45)} {vdd} {tcode(45)+tedge} 0 {tcode(53)} 0 {tcode(53)+tedge} {vdd}
+ {tcode(61)} {vdd} {tcode(61)+tedge} 0 {tcode(69)} 0 {tcode(69)+tedge} {vdd}
+ {tcode(77)} {vdd} {tcode(77)+tedge} 0 {tcode(85)} 0 {tcode(85)+tedge} {vdd}
+ {tcode(93)} {vdd} {tcode(93)+tedge} 0 {tcode(101)} 0 {tcode(101)+tedge} {vdd}
+ {tcode(109)} {vdd} {tcode(109)+tedge} 0 {tcode(117)} 0 {tcode(117)+tedge} {vdd}
+ {tcode(125)} {vdd} {tcode(125)+tedge} 0 {tcode(133)} 0 {tcode(133)+tedge} {vdd}
+ {tcode(141)} {vdd} {tcode(141)+tedge} 0 {tcode(149)} 0 {tcode(149)+tedge} {vdd}
+ {tcode(157)} {vdd} {tcode(157)+tedge} 0 {tcode(165)} 0 {tcode(165)+tedge} {vdd}
+ {tcode(173)} {vdd} {tcode(173)+tedge} 0 {tcode(181)} 0 {tcode(181)+tedge} {vdd}
+ {tcode(189)} {vdd} {tcode(189)+tedge} 0 {tcode(197)} 0 {tcode(197)+tedge} {vdd}
+ {tcode(205)} {vdd} {tcode(205)+tedge} 0 {tcode(213)} 0 {tcode(213)+tedge} {vdd}
+ {tcode(223)} {vdd} {tcode(223)+tedge} 0 {tcode(233)} 0 {tcode(233)+tedge} {vdd}
+ {tcode(243)} {vdd} {tcode(243)+tedge} 0 {tcode(253)} 0 {tcode(253)+tedge} {vdd}
+ {tcode(268)} {vdd} {tcode(268)+tedge} 0)
Vp2      p2     0     pwl(0 0 {tcode(20)} 0 {tcode(20)+tedge} {vdd}
+ {tcode(32)} {vdd} {tcode(32)+tedge} 0 {tcode(45)} 0 {tcode(45)+tedge} {vdd}
+ {tcode(61)} {vdd} {tcode(61)+tedge} 0 {tcode(77)} 0 {tcode(77)+tedge} {vdd}
+ {tcode(93)} {vdd} {tcode(93)+tedge} 0 {tcode(109)} 0 {tcode(109)+tedge} {vdd}
+ {tcode(125)} {vdd} {tcode(125)+tedge} 0 {tcode(141)} 0 {tcode(141)+tedge} {vdd}
+ {tcode(157)} {vdd} {tcode(157)+tedge} 0 {tcode(173)} 0 {tcode(173)+tedge} {vdd}
+ {tcode(189)} {vdd} {tcode(189)+tedge} 0 {tcode(205)} 0 {tcode(205)+tedge} {vdd}
+ {tcode(223)} {vdd} {tcode(223)+tedge} 0 {tcode(243)} 0 {tcode(243)+tedge} {vdd}
+ {tcode(268)} {vdd} {tcode(268)+tedge} 0)
Vp3      p3     0     pwl(0 0 {tcode(32)} 0 {tcode(32)+tedge} {vdd}
+ {tcode(61)} {vdd} {tcode(61)+tedge} 0 {tcode(93)} 0 {tcode(93)+tedge} {vdd}
+ {tcode(125)} {vdd} {tcode(125)+tedge} 0 {tcode(157)} 0 {tcode(157)+tedge} {vdd}
+ {tcode(189)} {vdd} {tcode(189)+tedge} 0 {tcode(223)} 0 {tcode(223)+tedge} {vdd}
+ {tcode(268)} {vdd} {tcode(268)+tedge} 0)
Vp4      p4     0     pwl(0 0 {tcode(61)} 0 {tcode(61)+tedge} {vdd}
+ {tcode(125)} {vdd} {tcode(125)+tedge} 0 {tcode(189)} 0 {tcode(189)+tedge} {vdd}
+ {tcode(268)} {vdd} {tcode(268)+tedge} 0)
Vp5      p5     0     pwl(0 0 {tcode(125)} 0 {tcode(125)+tedge} {vdd}
+ {tcode(272)} {vdd} {tcode(272)+tedge} 0 {tcode(276)} 0 {tcode(276)+tedge} {vdd})
Vsel     sel    0     pwl(0 0 {tcode(263)} 0 {tcode(263)+tedge} {vdd}
+ {tcode(276)} {vdd} {tcode(276)+tedge} 0)
Vsk0     sk0    0     0
Vsk1     sk1    0     0
Vsk2     sk2    0     0
Vsk3     sk3    0     0
Vsk4     sk4    0     0
Vsk5     sk5    0     {vdd}

* ---------------------------------------------------------------
* clock path as in the receive slice
* ---------------------------------------------------------------
* The deserialisers load only the divider outputs and are left out. The
* reset retimer, the dummy dividers on ckdb and ckmb and the dummy slicer
* on ckmb are those of the receive slice.
Xckrx    ckp ckn ck vck 0                                khafe_clkrx
Xpdata   ck p0 p1 p2 p3 p4 p5 sel sk0 sk1 sk2 sk3 sk4 sk5 ckd ckdb vck 0 khafe_phase
Xpmon    ck p0 p1 p2 p3 p4 p5 sel 0 0 0 0 0 vck ckm ckmb vck 0 khafe_phase
Xrsync   rst  ckd  ckdb rsd   vck 0                     khafe_rstsync
Xdiv4    ckd  rsd ck4  ck4b  vck 0                       khafe_div2
Xdiv2    ck4  rsd clk2g ck2b vck 0                       khafe_div2
Xmdiv4   ckm  rsd ckm4 ckm4b vck 0                       khafe_div2
Xmdiv2   ckm4 rsd ckm2 ckm2b vck 0                       khafe_div2
Xdiv4x   ckdb rsd ck4x  ck4xb  vck 0                     khafe_div2
Xmdiv4x  ckmb rsd ckm4x ckm4xb vck 0                     khafe_div2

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
compose change values 8 11 14 17 20 23 26 29 32 35 38 41 45 49 53 57 61 65 69 73 77 81
+ 85 89 93 97 101 105 109 113 117 121 125 129 133 137 141 145 149 153 157 161 165 169
+ 173 177 181 185 189 193 197 201 205 209 213 218 223 228 233 238 243 248 253 258 263
+ 268 272 276 280 288
compose launch values 8 11 14 17 20 23 26 29 32 35 38 41 45 49 53 57 61 65 69 73 77 81
+ 85 89 93 97 101 105 109 113 117 121 125 129 133 137 141 145 149 153 157 161 165 169
+ 173 177 181 185 189 193 197 201 205 209 213 218 223 228 233 238 243 248 253 258 263
+ 268 272 276 284 288
compose code   values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
+ 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53
+ 54 55 56 57 58 59 60 61 62 63 63 32 0 32 32 32
compose sel    values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0
let nwin = 70
let tstop = 20e-12 + 292*125e-12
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
