Khafe start-state bench: divider chains from each start state, with and without reset
* ---------------------------------------------------------------
* startstate.sp    monitor against data after the divider reset
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
* The corner header sets vdd, rscale, cscale and the temperature.
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_rstsync.sp
.include ../circuits/khafe_div2.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_deser.sp
.include ../circuits/khafe_retime.sp
.csparam vddc={vdd}

* ---------------------------------------------------------------
* run parameters
* ---------------------------------------------------------------
* m4 and m2 set the monitor chain's start state. With pulse at 1 the
* bench reset is asserted at tassert and released at trel.
.param code=0
.param m4=0 m2=0 pulse=1 tassert=350p trel=450p
.param mstore={m4*m2 + (1-m4)*(1-m2)}
.csparam tassertc={tassert}

* ---------------------------------------------------------------
* supply and reset
* ---------------------------------------------------------------
Vdd      vdd    0     {vdd}
Vrst     rst    0     pwl(0 0 {tassert} 0 {tassert+20p} {vdd*pulse} {trel} {vdd*pulse}
+                     {trel+20p} 0)
Vcmx     cmx    0     {vdd/2}

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm and 50 fF per side
* ---------------------------------------------------------------
* Both sides rest at the mean until the first edge, which crosses at
* 20 ps; 18.75 ps full ramps give 15 ps from 10 to 90 %. The sides are
* behavioural sources because a repeating PWL source puts a breakpoint on
* every corner, and the short steps after them cost a tenth of the
* Newton iterations.
.param ckmean=0.35 ckhigh=0.55 cklow=0.15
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
* phase codes
* ---------------------------------------------------------------
* Data and monitor take the same code at select 0, and the data skew
* trim code 32, as the logic's reset leaves them.
.param c0={code - 2*floor(code/2)}
.param c1={floor(code/2) - 2*floor(code/4)}
.param c2={floor(code/4) - 2*floor(code/8)}
.param c3={floor(code/8) - 2*floor(code/16)}
.param c4={floor(code/16) - 2*floor(code/32)}
.param c5={floor(code/32) - 2*floor(code/64)}
Vpd0     pd0    0     {vdd*c0}
Vpd1     pd1    0     {vdd*c1}
Vpd2     pd2    0     {vdd*c2}
Vpd3     pd3    0     {vdd*c3}
Vpd4     pd4    0     {vdd*c4}
Vpd5     pd5    0     {vdd*c5}
Vpds     pds    0     0
Vsk0     sk0    0     0
Vsk1     sk1    0     0
Vsk2     sk2    0     0
Vsk3     sk3    0     0
Vsk4     sk4    0     0
Vsk5     sk5    0     {vdd}
Vpm0     pm0    0     {vdd*c0}
Vpm1     pm1    0     {vdd*c1}
Vpm2     pm2    0     {vdd*c2}
Vpm3     pm3    0     {vdd*c3}
Vpm4     pm4    0     {vdd*c4}
Vpm5     pm5    0     {vdd*c5}
Vpms     pms    0     0

* ---------------------------------------------------------------
* PRBS7 at the slicer inputs, 50 ohm per side
* ---------------------------------------------------------------
* as in the clocking bench
.param vdc=0.35 vds=0.025 tdat=50p
Bbit     bit    0     v = pwl(time - {tdat}, -1, 0,
+                     -9.375p, 0, 9.375p, 1, 428.125p, 1, 446.875p, -1, 803.125p, -1,
+                     821.875p, 1, 865.625p, 1, 884.375p, -1, 1178.125p, -1, 1196.875p, 1,
+                     1303.125p, 1, 1321.875p, -1, 1553.125p, -1, 1571.875p, 1,
+                     1615.625p, 1, 1634.375p, -1, 1678.125p, -1, 1696.875p, 1,
+                     1740.625p, 1, 1759.375p, -1, 1928.125p, -1, 1946.875p, 1,
+                     2178.125p, 1, 2196.875p, -1, 2303.125p, -1, 2321.875p, 1,
+                     2365.625p, 1, 2384.375p, -1, 2553.125p, -1, 2571.875p, 1,
+                     2615.625p, 1, 2634.375p, -1, 2678.125p, -1, 2696.875p, 1,
+                     2803.125p, 1, 2821.875p, -1, 2928.125p, -1, 2946.875p, 1,
+                     3115.625p, 1, 3134.375p, -1, 3178.125p, -1, 3196.875p, 1,
+                     3240.625p, 1, 3259.375p, -1, 3303.125p, -1, 3321.875p, 1,
+                     3365.625p, 1, 3384.375p, -1, 3490.625p, -1, 3509.375p, 1,
+                     3803.125p, 1, 3821.875p, -1, 3865.625p, -1, 3884.375p, 1,
+                     3928.125p, 1, 3946.875p, -1, 4178.125p, -1, 4196.875p, 1,
+                     4365.625p, 1, 4384.375p, -1, 4553.125p, -1, 4571.875p, 1,
+                     4615.625p, 1, 4634.375p, -1, 4740.625p, -1, 4759.375p, 1,
+                     4803.125p, 1, 4821.875p, -1, 4928.125p, -1, 4946.875p, 1, 1, 1)
Bdp      dp     0     v = {vdc} + {vds}*v(bit)
Bdn      dn     0     v = {vdc} - {vds}*v(bit)
Rdp      dp     sp    50
Rdn      dn     sn    50
Cw_sp    sp     0     {0.15f*cscale}
Cw_sn    sn     0     {0.15f*cscale}

* ---------------------------------------------------------------
* receive slice clocking, as in khafe_rx
* ---------------------------------------------------------------
Xseven   sp sn ckd  tpe tne qe qeb vdd 0                     khafe_slicer
Xsodd    sp sn ckdb tpo tno qo qob vdd 0                     khafe_slicer
Xsmon    sp sn ckm  tpm tnm qm qmb vdd 0                     khafe_slicer
Xckrx    ckp ckn ck vdd 0                                    khafe_clkrx
Xpdata   ck pd0 pd1 pd2 pd3 pd4 pd5 pds sk0 sk1 sk2 sk3 sk4 sk5 ckd ckdb vdd 0 khafe_phase
Xpmon    ck pm0 pm1 pm2 pm3 pm4 pm5 pms 0 0 0 0 0 vdd ckm ckmb vdd 0 khafe_phase
Xrsync   rst  ckd  ckdb rsd   vdd 0                         khafe_rstsync
Xdiv4    ckd  rsd ck4  ck4b  vdd 0                           khafe_div2
Xdiv2    ck4  rsd clk2g ck2b vdd 0                           khafe_div2
Xmdiv4   ckm  rsd ckm4 ckm4b vdd 0                           khafe_div2
Xmdiv2   ckm4 rsd ckm2 ckm2b vdd 0                           khafe_div2
Xdiv4x   ckdb rsd ck4x  ck4xb  vdd 0                         khafe_div2
Xmdiv4x  ckmb rsd ckm4x ckm4xb vdd 0                         khafe_div2
Xsmonx   vdd  cmx ckmb tpx tnx qx qxb vdd 0                  khafe_slicer
Xdeven   qe ck4b  clk2g d0 d1 d2 d3 vdd 0                    khafe_deser
Xdodd    qo ck4   clk2g d4 d5 d6 d7 vdd 0                    khafe_deser
Xdmon    qm ckm4b ckm2  mr0 mr1 mr2 mr3 vdd 0                khafe_deser
Xretime  mr0 mr1 mr2 mr3 ckm2 clk2g m0 m1 m2 m3 vdd 0        khafe_retime

* ---------------------------------------------------------------
* start states
* ---------------------------------------------------------------
* The clock receiver starts low, so ckd and ckm start low and every
* divider on them sits with its master open. Each chain of two dividers
* steps through the states (q4, q2) = 00, 11, 01, 10 on successive rising
* edges of its clock, so monitor state k starts k clock periods, or 2k UI,
* ahead of the data chain. The second divider of a chain whose first
* output is high sits with its master closed, which sets its master
* nodes apart from its slave's (mstore).
* data chain in its first state
.ic v(xdiv4.ma)={vdd} v(xdiv4.mb)={0} v(xdiv4.mf)={vdd} v(xdiv4.sa)={vdd} v(xdiv4.s2)={0}
.ic v(xdiv4.qx)={vdd}
.ic v(xdiv2.ma)={vdd} v(xdiv2.mb)={0} v(xdiv2.mf)={vdd} v(xdiv2.sa)={vdd} v(xdiv2.s2)={0}
.ic v(xdiv2.qx)={vdd}
* monitor chain in start state m4, m2
.ic v(xmdiv4.ma)={vdd*(1-m4)} v(xmdiv4.mb)={vdd*m4} v(xmdiv4.mf)={vdd*(1-m4)}
.ic v(xmdiv4.sa)={vdd*(1-m4)} v(xmdiv4.s2)={vdd*m4} v(xmdiv4.qx)={vdd*(1-m4)}
.ic v(xmdiv2.ma)={vdd*mstore} v(xmdiv2.mb)={vdd*(1-mstore)} v(xmdiv2.mf)={vdd*mstore}
.ic v(xmdiv2.sa)={vdd*(1-m2)} v(xmdiv2.s2)={vdd*m2} v(xmdiv2.qx)={vdd*(1-m2)}
* dummy dividers, clocked high at the start
.ic v(xdiv4x.ma)={0} v(xdiv4x.mb)={vdd} v(xdiv4x.mf)={0} v(xdiv4x.sa)={vdd}
.ic v(xdiv4x.s2)={0} v(xdiv4x.qx)={vdd}
.ic v(xmdiv4x.ma)={0} v(xmdiv4x.mb)={vdd} v(xmdiv4x.mf)={0} v(xmdiv4x.sa)={vdd}
.ic v(xmdiv4x.s2)={0} v(xmdiv4x.qx)={vdd}
* retimer released
.ic v(xrsync.a1)={0} v(xrsync.b1)={vdd} v(xrsync.f1)={0} v(xrsync.c1)={vdd}
.ic v(xrsync.q1)={0} v(xrsync.e1)={vdd} v(xrsync.a2)={0} v(xrsync.b2)={vdd}
.ic v(xrsync.f2)={0} v(xrsync.c2)={vdd} v(xrsync.q2)={0} v(xrsync.e2)={vdd}

* deserialiser and retimer flops, flushed before the first word is read
.ic v(ck)=0 v(qe)=0 v(qo)=0 v(qm)=0
.ic v(xdeven.fam1)=0 v(xdeven.fas1)=0 v(xdeven.fbm1)=0 v(xdeven.fbs1)=0
.ic v(xdeven.fcm1)=0 v(xdeven.fcs1)=0 v(xdeven.fdm1)=0 v(xdeven.fds1)=0
.ic v(xdeven.fem1)=0 v(xdeven.fes1)=0 v(xdeven.ffm1)=0 v(xdeven.ffs1)=0
.ic v(xdeven.fgm1)=0 v(xdeven.fgs1)=0 v(xdeven.fhm1)=0 v(xdeven.fhs1)=0
.ic v(xdeven.fim1)=0 v(xdeven.fis1)=0 v(xdodd.fam1)=0 v(xdodd.fas1)=0
.ic v(xdodd.fbm1)=0 v(xdodd.fbs1)=0 v(xdodd.fcm1)=0 v(xdodd.fcs1)=0
.ic v(xdodd.fdm1)=0 v(xdodd.fds1)=0 v(xdodd.fem1)=0 v(xdodd.fes1)=0
.ic v(xdodd.ffm1)=0 v(xdodd.ffs1)=0 v(xdodd.fgm1)=0 v(xdodd.fgs1)=0
.ic v(xdodd.fhm1)=0 v(xdodd.fhs1)=0 v(xdodd.fim1)=0 v(xdodd.fis1)=0
.ic v(xdmon.fam1)=0 v(xdmon.fas1)=0 v(xdmon.fbm1)=0 v(xdmon.fbs1)=0
.ic v(xdmon.fcm1)=0 v(xdmon.fcs1)=0 v(xdmon.fdm1)=0 v(xdmon.fds1)=0
.ic v(xdmon.fem1)=0 v(xdmon.fes1)=0 v(xdmon.ffm1)=0 v(xdmon.ffs1)=0
.ic v(xdmon.fgm1)=0 v(xdmon.fgs1)=0 v(xdmon.fhm1)=0 v(xdmon.fhs1)=0
.ic v(xdmon.fim1)=0 v(xdmon.fis1)=0 v(xretime.r0m1)=0 v(xretime.r0s1)=0
.ic v(xretime.g0m1)=0 v(xretime.g0s1)=0 v(xretime.r1m1)=0 v(xretime.r1s1)=0
.ic v(xretime.g1m1)=0 v(xretime.g1s1)=0 v(xretime.r2m1)=0 v(xretime.r2s1)=0
.ic v(xretime.g2m1)=0 v(xretime.g2s1)=0 v(xretime.r3m1)=0 v(xretime.r3s1)=0
.ic v(xretime.g3m1)=0 v(xretime.g3s1)=0


* the clocking bench's step limit and charge tolerance
.options klu chgtol=1e-16

.control
set noaskquit
let vd = vddc
let half = vd/2
let ui = 62.5e-12
let period = 125e-12

* ---------------------------------------------------------------
* sent bits, PRBS7 from seed 0x7F
* ---------------------------------------------------------------
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let nsent = length(sent)
let even = vector(nsent/2)
let odd = vector(nsent/2)
let k = 0
while k < nsent/2
  let even[k] = sent[2*k]
  let odd[k] = sent[2*k+1]
  let k = k + 1
end

* ---------------------------------------------------------------
* runs
* ---------------------------------------------------------------
* The first four runs take no reset pulse. The next eight release the
* reset at eight instants 15.625 ps apart, over one clock period, each
* start state at two of them half a period apart. Vectors made after a
* tran vanish at the next, so each pass reads its run again after its
* tran from vectors made before the first.
compose runstate values 0 1 2 3 0 1 2 3 0 1 2 3
compose runpulse values 0 0 0 0 1 1 1 1 1 1 1 1
compose runslot  values 0 0 0 0 0 1 2 3 4 5 6 7
let nrun = length(runstate)
let offsets = vector(nrun)
let valid = vector(nrun)
let afterdata = vector(nrun)
let aftermon = vector(nrun)
let trel0 = tassertc + 100e-12

* Words are read 125 ps after falling edges 3 to 5 of clk2g after the
* release, or after the same instant with no pulse, as in the clocking
* bench. Three words give 12 monitor bits, which place the monitor
* within one PRBS7 period when none is in error.
let nword = 3
let firstedge = 4
let ndata = 8*nword
let nmon = 4*nword

* ---------------------------------------------------------------
* data timing
* ---------------------------------------------------------------
* A short run from zero state times the data clock, as in the clocking
* bench, so that the even slicer samples the middle of its bits.
tran 1p 0.45n 0 2p uic
let tckd = -1
meas tran tckd when v(ckd)=$&half rise=last
if tckd < 0
  echo "error: no data clock edge in the timing run"
  quit 1
end
let tbit = tckd - ui/2
let tstart = tbit - ui*floor((tbit - 20e-12)/ui)
let tps = tstart*1e12
echo "data start $&tps ps, even sampling mid-bit"
alterparam tdat = $&tstart

foreach run 0 1 2 3 4 5 6 7 8 9 10 11
  let state = runstate[$run]
  let pulse = runpulse[$run]
  let tr = trel0 + runslot[$run]*period/8
  let q4 = state - 2*floor(state/2)
  let q2 = q4 + floor(state/2) - 2*q4*floor(state/2)
  alterparam m4 = $&q4
  alterparam m2 = $&q2
  alterparam pulse = $&pulse
  alterparam trel = $&tr
  reset
  let tend = tr + 3.0e-9
  set tend = "$&tend"
  tran 1p $tend 0 2p

  * At ff one release instant in twelve stopped on a time step too small
  * at the clock pads, and a 1 Gohm shunt on every node moved the stop to
  * other runs. Such a run is repeated with gear integration, which passed
  * at ff but takes 40 % more time points.
  let tlast = vecmax(time)
  if tlast < $tend - 1e-12
    let tstop = tlast*1e12
    echo "run $run: trapezoidal run stopped at $&tstop ps, repeated with gear integration"
    option method=gear
    tran 1p $tend 0 2p
    option method=trap
  end
  let state = runstate[$run]
  let pulse = runpulse[$run]
  let tr = trel0 + runslot[$run]*period/8

  * release against the last falling edge of ckd and of ckm
  let tref = tr + 3*period
  let afterdata[$run] = -1
  let aftermon[$run] = -1
  if pulse = 1
    let trsd = -1
    meas tran trsd when v(rsd)=$&half fall=1 td=$&tr
    let tfrom = trsd - period
    let tdf = -1
    let tmf = -1
    meas tran tdf when v(ckd)=$&half fall=1 td=$&tfrom
    meas tran tmf when v(ckm)=$&half fall=1 td=$&tfrom
    let afterdata[$run] = trsd - tdf
    let aftermon[$run] = trsd - tmf
    let tref = trsd
  end

  * words, lines in serial order with the earliest bit first
  let data = vector(ndata)
  let mon = vector(nmon)
  let bad = 0
  let w = 0
  while w < nword
    let edge = firstedge + w - 1
    let tk = -1
    meas tran tk when v(clk2g)=$&half fall=$&edge td=$&tref
    if tk < 0
      let bad = bad + 12
    else
      let tk = tk + 125e-12
      let slot = 0
      foreach line d0 d4 d1 d5 d2 d6 d3 d7 m0 m1 m2 m3
        let vs = -1
        meas tran vs find v($line) at=$&tk
        let b = 0
        if vs > 0.8*vd
          let b = 1
        else
          if vs > 0.2*vd
            let bad = bad + 1
          end
        end
        if slot < 8
          let data[8*w + slot] = b
        else
          let mon[4*w + slot - 8] = b
        end
        let slot = slot + 1
      end
    end
    let w = w + 1
  end

  * data lag, fewest errors and ties to the smaller lag
  let datalag = -1
  let dataerr = ndata + 1
  let lag = 0
  while lag <= nsent - ndata
    let errors = ndata*mean(abs(data - sent[lag,lag+ndata-1]))
    if errors < dataerr
      let dataerr = errors
      let datalag = lag
    end
    let lag = lag + 1
  end

  * Monitor bit i stands for sent[lag + 2 i], and the expected lag trails
  * the data lag by one word. Fewest errors wins, then the lag nearest
  * the expected one.
  let expected = datalag - 8
  let monlag = -99
  let monerr = nmon + 1
  let lag = 0
  while lag + 2*(nmon - 1) < nsent
    let start = floor(lag/2)
    if lag - 2*start = 0
      let errors = nmon*mean(abs(mon - even[start,start+nmon-1]))
    else
      let errors = nmon*mean(abs(mon - odd[start,start+nmon-1]))
    end
    if errors < monerr
      let monerr = errors
      let monlag = lag
    else
      if errors = monerr
        if abs(lag - expected) < abs(monlag - expected)
          let monlag = lag
        end
      end
    end
    let lag = lag + 1
  end

  * offset in UI within one PRBS7 period
  let offset = monlag - expected + 63
  let offset = offset - 127*floor(offset/127) - 63
  let offsets[$run] = offset

  let ok = 1
  if bad > 0
    let ok = 0
  end
  if dataerr > 0
    let ok = 0
  end
  if monerr > 0
    let ok = 0
  end
  if datalag < 8
    let ok = 0
  end
  if monlag < 0
    let ok = 0
  end
  let valid[$run] = ok
  let slotps = (tr - trel0)*1e12
  let dps = afterdata[$run]*1e12
  let mps = aftermon[$run]*1e12
  echo "run $run: start state $&state, reset pulse $&pulse, release $&slotps ps into the period, rsd falls $&dps ps after ckd and $&mps ps after ckm"
  echo "run $run: data lag $&datalag with $&dataerr errors, monitor lag $&monlag with $&monerr errors against $&expected, $&bad samples unreadable, offset $&offset UI"
end

* ---------------------------------------------------------------
* figures
* ---------------------------------------------------------------
* Every run must read clean words, or no figure is printed.
if vecmin(valid) < 1
  let nbad = nrun*(1 - mean(valid))
  echo "error: $&nbad runs without clean words"
else
  foreach run 0 1 2 3
    let o = offsets[$run]
    echo "free_offset_ui_state$run = $&o"
  end
  let rmin = vecmin(offsets[4,nrun-1])
  let rmax = vecmax(offsets[4,nrun-1])
  let dmin = 1e12*vecmin(afterdata[4,nrun-1])
  let dmax = 1e12*vecmax(afterdata[4,nrun-1])
  let mmin = 1e12*vecmin(aftermon[4,nrun-1])
  let mmax = 1e12*vecmax(aftermon[4,nrun-1])
  echo "reset_offset_min_ui = $&rmin"
  echo "reset_offset_max_ui = $&rmax"
  echo "release_after_ckd_min_ps = $&dmin"
  echo "release_after_ckd_max_ps = $&dmax"
  echo "release_after_ckm_min_ps = $&mmin"
  echo "release_after_ckm_max_ps = $&mmax"
end

* ---------------------------------------------------------------
* CPU time of this ngspice process
* ---------------------------------------------------------------
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
