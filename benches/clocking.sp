Khafe clocking bench: monitor word alignment at phase codes 0 and 63
* ---------------------------------------------------------------
* clocking.sp    monitor against data word alignment
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
* The corner header sets vdd, rscale, cscale and the temperature. A
* .temp line here would replace the corner's, so the deck sets none.
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_div2.sp
.include ../circuits/khafe_rstsync.sp
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_deser.sp
.include ../circuits/khafe_retime.sp
.csparam vddc={vdd}

* ---------------------------------------------------------------
* supply and reset
* ---------------------------------------------------------------
Vdd      vdd    0     {vdd}
Vrst     rst    0     pwl(0 {vdd} 0.4n {vdd} 0.42n 0)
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
* data phase and skew trim at code 32, monitor phase set by the
* control block
Vpd0     pd0    0     0
Vpd1     pd1    0     0
Vpd2     pd2    0     0
Vpd3     pd3    0     0
Vpd4     pd4    0     0
Vpd5     pd5    0     {vdd}
Vpds     pds    0     0
Vsk0     sk0    0     0
Vsk1     sk1    0     0
Vsk2     sk2    0     0
Vsk3     sk3    0     0
Vsk4     sk4    0     0
Vsk5     sk5    0     {vdd}
Vpm0     pm0    0     0
Vpm1     pm1    0     0
Vpm2     pm2    0     0
Vpm3     pm3    0     0
Vpm4     pm4    0     0
Vpm5     pm5    0     0
Vpms     pms    0     0

* ---------------------------------------------------------------
* PRBS7 at the slicer inputs, 50 ohm per side
* ---------------------------------------------------------------
* Real slicers add 92 devices, the dummy on ckmb included, to about 1,180.
* Stand-in sources for qe, qo and qm would need every slicer clock edge at
* each monitor code from a run of its own, and the phase delays would lose
* their real clock load.
* tdat is set from the data clock so that the even slicer samples the
* middle of its bits. The bits come from a behavioural source for the
* same reason as the clock. Its pwl() extends the end segments linearly,
* so flat points at -1 s and 1 s hold the idle and last levels.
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
* Trim and threshold DACs stay off tp and tn: at mid code they carry no
* current, and they take no clock.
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
* Flop storage nodes start at zero and the receiver output low, its own
* fail-safe level, which cuts the operating point's iterations to a third.
* Every flop is flushed before the first word is read.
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

* The lane's step limit and charge tolerance. At ff a charge tolerance of
* 1e-15 or above, or a relative tolerance of 2e-3, stops the run at the
* clock pads, and a 3 ps step limit stops it at the data inputs.
.options klu chgtol=1e-16

.control
set noaskquit
let vd = vddc
let half = vd/2
let ui = 62.5e-12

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

* Words are read 125 ps after falling edges 3 to 6 of clk2g after reset,
* the first with every flop of both paths flushed. Data and monitor lines
* change on those edges and settle within 35 ps at tt, so the words read
* are those held at rising edges 4 to 7.
let nword = 4
let firstedge = 4
let ndata = 8*nword
let nmon = 4*nword

* ---------------------------------------------------------------
* data timing
* ---------------------------------------------------------------
* A short run from zero state times the data clock and the first word
* clock edge. Its receiver starts near its trip point, which moves ckd by
* a few ps at most. The word clock edge is sought from the reset on,
* because clk2g rises almost to the threshold at power-up in this run.
* The retimer releases the dividers two or three ckd periods after the
* bench reset falls, so the run reaches past 0.8 ns.
tran 1p 0.85n 0 2p uic
let tckd = -1
let tword = -1
meas tran tckd when v(ckd)=$&half rise=last
meas tran tword when v(clk2g)=$&half rise=1 td=0.4n
if tckd < 0
  echo "error: no data clock edge in the timing run"
  quit 1
end
if tword < 0
  echo "error: no word clock edge in the timing run"
  quit 1
end
let tbit = tckd - ui/2
let tstart = tbit - ui*floor((tbit - 20e-12)/ui)
let tps = tstart*1e12
echo "data start $&tps ps, even sampling mid-bit"

* The monitor runs stop 50 ps after the last word is read. A run whose
* word clock starts later than here fails on its missing edge.
let tend = tword + (firstedge + nword - 3)*500e-12 + 250e-12 + 125e-12 + 50e-12
let tendps = tend*1e12
echo "word clock edge 1 at $&tword s, runs end at $&tendps ps"
set tend = "$&tend"
alterparam tdat = $&tstart
reset

* ---------------------------------------------------------------
* monitor runs
* ---------------------------------------------------------------
* Vectors made after a tran belong to its plot and vanish at the next,
* so the loop runs on a shell variable and each pass starts afresh.
foreach code 0 63
  let rest = $code
  let level = vd*(rest - 2*floor(rest/2))
  alter vpm0 dc = level
  let rest = floor(rest/2)
  let level = vd*(rest - 2*floor(rest/2))
  alter vpm1 dc = level
  let rest = floor(rest/2)
  let level = vd*(rest - 2*floor(rest/2))
  alter vpm2 dc = level
  let rest = floor(rest/2)
  let level = vd*(rest - 2*floor(rest/2))
  alter vpm3 dc = level
  let rest = floor(rest/2)
  let level = vd*(rest - 2*floor(rest/2))
  alter vpm4 dc = level
  let rest = floor(rest/2)
  let level = vd*(rest - 2*floor(rest/2))
  alter vpm5 dc = level
  tran 1p $tend 0 2p

  * words, lines in serial order with the earliest bit first
  let data = vector(ndata)
  let mon = vector(nmon)
  let bad = 0
  let w = 0
  while w < nword
    let edge = firstedge + w - 1
    let tk = -1
    meas tran tk when v(clk2g)=$&half fall=$&edge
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

  * offset within one PRBS7 period, rounded half to even as in Python
  let offset = monlag - expected + 63
  let offset = offset - 127*floor(offset/127) - 63
  let ratio = offset/8
  let slip = floor(ratio + 0.5)
  if slip - ratio = 0.5
    if slip - 2*floor(slip/2) = 1
      let slip = slip - 1
    end
  end

  echo "monitor code $code: data lag $&datalag with $&dataerr errors, monitor lag $&monlag against $&expected"
  let valid = 1
  if bad > 0
    echo "monitor code $code: $&bad samples unreadable or missing"
    let valid = 0
  end
  if dataerr > 0
    echo "monitor code $code: data words differ from the sent bits"
    let valid = 0
  end
  if datalag < 8
    echo "monitor code $code: data lag leaves no room for the monitor"
    let valid = 0
  end
  if monlag < 0
    echo "monitor code $code: no monitor alignment"
    let valid = 0
  end
  if valid = 1
    echo "monitor_slip_words_code$code = $&slip"
    echo "monitor_bits_code$code = $&nmon"
    echo "monitor_errors_code$code = $&monerr"
    echo "data_bits_code$code = $&ndata"
  else
    echo "monitor code $code: no figures"
  end
end

* ---------------------------------------------------------------
* CPU time of this ngspice process
* ---------------------------------------------------------------
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
