khafe dac bench: slicer trip point against trim and threshold codes
* ---------------------------------------------------------------
* dac.sp    trim reach and threshold steps by in-run bisection
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp
.include ../circuits/khafe_vth.sp
.include ../circuits/khafe_deser.sp

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
* vdd, rscale and cscale come from the corner's header; a .param of the
* deck's own would come after it and override the corner.
Vdd    vdd   0  {vdd}

* ---------------------------------------------------------------
* 8 GHz clock: 50 ohm source, 15 ps edges, two CMOS inverters
* ---------------------------------------------------------------
* Every source starts at its mean level, on a falling edge. Rising edges
* of clk0 cross mid-supply at 62.5 ps + n * 125 ps.
Vclk   clksrc  0       pulse(0 {vdd} -70p 15p 15p 47.5p 125p)
Rclk   clksrc  clk0    {50*rscale}
Nck1p  clk1    clk0    vdd  vdd  pmos_lvt  nfin=2  l=20n
Nck1n  clk1    clk0    0    0    nmos_lvt  nfin=2  l=20n
Nck2p  clk     clk1    vdd  vdd  pmos_lvt  nfin=6  l=20n
Nck2n  clk     clk1    0    0    nmos_lvt  nfin=6  l=20n

* deserialiser clocks at 4 and 2 GHz, switching on falling clock edges
Vck4   ck4     0       pulse(0 {vdd} -132.5p 15p 15p 110p 250p)
Vck2   ck2     0       pulse(0 {vdd} -257.5p 15p 15p 235p 500p)

* ---------------------------------------------------------------
* input at the FFE common mode
* ---------------------------------------------------------------
* common mode from a self-biased inverter, like the summing node
Ncmp   vcm     vcm   vdd  vdd  pmos_lvt  nfin=4  l=20n
Ncmn   vcm     vcm   0    0    nmos_lvt  nfin=4  l=20n
Ccm    vcm     0     100f
Ehp    sp_src  vcm   vdiff  0  0.5
Ehn    sn_src  vcm   vdiff  0  -0.5
Vdiff  vdiff   0     dc 0
* summing node output resistance
Rsp    sp_src  sp    {200*rscale}
Rsn    sn_src  sn    {200*rscale}

* ---------------------------------------------------------------
* monitor slicer as in the receive slice
* ---------------------------------------------------------------
Xslc   sp sn clk tp tn q qb vdd 0                 khafe_slicer
Xtrim  clk t0 t1 t2 t3 t4 t5 tp tn vdd 0          khafe_dac
Xvth   clk h0 h1 h2 h3 h4 h5 tp tn vdd 0          khafe_vth
Xdes   q ck4 ck2 o0 o1 o2 o3 vdd 0                khafe_deser
Vt0    t0  0  0
Vt1    t1  0  0
Vt2    t2  0  0
Vt3    t3  0  0
Vt4    t4  0  0
Vt5    t5  0  {vdd}
Vh0    h0  0  0
Vh1    h1  0  0
Vh2    h2  0  0
Vh3    h3  0  0
Vh4    h4  0  0
Vh5    h5  0  {vdd}

.control
* ---------------------------------------------------------------
* settings
* ---------------------------------------------------------------
* One transient runs the whole search. It pauses in every precharge
* phase, 92.5 ps after a rising edge of clk0, where q holds the decision
* of that cycle, and the next input and codes are written there. A pause
* on a clock edge restarts the integration with tiny steps.
let period = 125e-12
let firstread = 155e-12
let warmup = 2
let maxstep = 2e-12
let resolution = 0.05e-3
let trimresolution = 0.1e-3
* windows around the predicted trip point: the zero code, the first step,
* every later step, the upper trim end and the lower trim end mirrored from
* it, with the guesses for the first step and for the trim reach
let zerowindow = 0.4e-3
let widewindow = 0.4e-3
let narrowwindow = 0.2e-3
let trimwindow = 3.2e-3
let mirrorwindow = 0.4e-3
let firststep = 1.8e-3
let trimreach = 72e-3
let retries = 3
* Cycles held at a new code before its first decision, once three or more
* bits change. The logic waits out a word clock (four cycles) after a code
* write. The threshold mirror gates never move with the code, but the
* switched sources kick the shared bias, and a carry read at once comes out
* about 0.15 mV small. The trim DAC's fine bias needs two cycles.
let settle = 1
let trimsettle = 2
let tstop = firstread + 600*period

save v(q) v(vdd)
let stoptime = firstread + warmup*period
stop when time = $&stoptime
tran 1p $&tstop 0 $&maxstep

* results live in the transient plot, which stays open to the end
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let cycle = warmup
let decisions = 0
let thoffset = vector(64)
let trimoffset = vector(3)
* last measured step of each carry on the upper and lower halves
let upstep = vector(5)
let downstep = vector(5)
let upseen = vector(5)
let downseen = vector(5)
let upstep = 0*upstep
let downstep = 0*downstep
let upseen = 0*upseen
let downseen = 0*downseen

* ---------------------------------------------------------------
* jobs: zero, threshold 33 to 63, threshold 31 to 0, trim 63 and 0
* ---------------------------------------------------------------
let lasttrim = 32
let lastth = 32
let job = 0
while job lt 66
  let trimcode = 32
  let thcode = 32
  let carry = -1
  if job eq 0
    let centre = 0
    let window = zerowindow
  end
  if job ge 1
    if job le 31
      let thcode = 32 + job
      let magnitude = job
      let carry = 0
      while magnitude - 2*floor(magnitude/2) eq 0
        let magnitude = magnitude/2
        let carry = carry + 1
      end
      if upseen[carry] gt 0
        let centre = thoffset[thcode-1] + upstep[carry]
        let window = narrowwindow
      else
        let centre = thoffset[thcode-1] + upstep[0]
        let window = narrowwindow
      end
      if job eq 1
        let centre = thoffset[32] + firststep
        let window = widewindow
      end
    end
  end
  if job ge 32
    if job le 63
      let thcode = 63 - job
      let magnitude = job - 32
      if magnitude eq 0
        let centre = thoffset[32]
        let window = narrowwindow
      else
        let carry = 0
        while magnitude - 2*floor(magnitude/2) eq 0
          let magnitude = magnitude/2
          let carry = carry + 1
        end
        if downseen[carry] gt 0
          let centre = thoffset[thcode+1] - downstep[carry]
          let window = narrowwindow
        else
          let centre = thoffset[thcode+1] - downstep[0]
          let window = narrowwindow
        end
        if job eq 33
          let centre = thoffset[31] - upstep[0]
        end
      end
    end
  end
  if job eq 64
    let trimcode = 63
    let centre = trimreach
    let window = trimwindow
  end
  if job eq 65
    let trimcode = 0
    let centre = -trimoffset[2]
    let window = mirrorwindow
  end

  * codes
  let changed = 0
  let bitno = 0
  while bitno lt 6
    let trimbit = floor(trimcode/2^bitno) - 2*floor(trimcode/2^(bitno+1))
    let thbit = floor(thcode/2^bitno) - 2*floor(thcode/2^(bitno+1))
    let oldtrimbit = floor(lasttrim/2^bitno) - 2*floor(lasttrim/2^(bitno+1))
    let oldthbit = floor(lastth/2^bitno) - 2*floor(lastth/2^(bitno+1))
    let changed = changed + abs(trimbit - oldtrimbit) + abs(thbit - oldthbit)
    let level = supply*trimbit
    alter vt$&bitno dc = $&level
    let level = supply*thbit
    alter vh$&bitno dc = $&level
    let bitno = bitno + 1
  end
  let lasttrim = trimcode
  let lastth = thcode
  let hold = 0
  if changed gt 2
    let hold = settle
  end
  if trimcode ne 32
    let hold = trimsettle
  end
  alter vdiff dc = $&centre
  while hold gt 0
    delete all
    let cycle = cycle + 1
    let stoptime = firstread + cycle*period
    stop when time = $&stoptime
    resume
    let hold = hold - 1
  end

  * bisection, moved past its end and then widened while every decision
  * points one way
  let attempt = 0
  let open = 1
  while open gt 0
    let low = centre - window
    let high = centre + window
    let step = resolution
    if trimcode ne 32
      let step = trimresolution
    end
    let count = ceil(log(2*window/step)/log(2))
    let ups = 0
    let iter = 0
    while iter lt count
      let mid = (low + high)/2
      alter vdiff dc = $&mid
      delete all
      let cycle = cycle + 1
      if cycle gt 595
        echo dac bench: the search ran past the end of the transient
        quit 1
      end
      let stoptime = firstread + cycle*period
      stop when time = $&stoptime
      resume
      let qend = v(q)[length(v(q))-1]
      if qend gt half
        let high = mid
        let ups = ups + 1
      else
        let low = mid
      end
      let iter = iter + 1
    end
    let decisions = decisions + count
    let open = 0
    if ups eq 0
      let open = 1
    end
    if ups eq count
      let open = 1
    end
    if open gt 0
      let attempt = attempt + 1
      if ups eq 0
        let centre = low + window
      else
        let centre = high - window
      end
      if attempt gt 1
        let window = 2*window
      end
      if attempt gt retries
        echo dac bench: no trip point within the widened window, job $&job
        quit 1
      end
    end
  end
  let found = (low + high)/2
  let foundmv = 1000*found
  echo dac job $&job trim $&trimcode threshold $&thcode trip $&foundmv mV after $&count decisions

  * store and learn the step of this carry
  if job eq 0
    let thoffset[32] = found
    let trimoffset[1] = found
  end
  if job ge 1
    if job le 31
      let thoffset[thcode] = found
      if job gt 1
        let upstep[carry] = found - thoffset[thcode-1]
        let upseen[carry] = 1
      else
        let upstep[0] = found - thoffset[32]
        let upseen[0] = 1
      end
    end
  end
  if job ge 32
    if job le 63
      let thoffset[thcode] = found
      if carry ge 0
        let downstep[carry] = thoffset[thcode+1] - found
        let downseen[carry] = 1
      end
    end
  end
  if job eq 64
    let trimoffset[2] = found
  end
  if job eq 65
    let trimoffset[0] = found
  end
  let job = job + 1
end

* ---------------------------------------------------------------
* figures
* ---------------------------------------------------------------
let reachneg = -trimoffset[0]
let reachpos = trimoffset[2]
let trim_range_mv = 1000*reachneg
if reachpos lt reachneg
  let trim_range_mv = 1000*reachpos
end
let trimstep = (trimoffset[2] - trimoffset[0])/63
let trim_zero_code = 32 - trimoffset[1]/trimstep
let worststep = 0
let smalleststep = 1
let zerocode = 0
let code = 1
while code lt 64
  * a falling step counts by its size, so a non-monotonic code fails the row
  let step = thoffset[code] - thoffset[code-1]
  if abs(step) gt worststep
    let worststep = abs(step)
  end
  if step lt smalleststep
    let smalleststep = step
  end
  if abs(thoffset[code]) lt abs(thoffset[zerocode])
    let zerocode = code
  end
  let code = code + 1
end
let threshold_step_mv = 1000*worststep
let threshold_smallest_step_mv = 1000*smalleststep
let threshold_reach_neg_mv = -1000*thoffset[0]
let threshold_reach_pos_mv = 1000*thoffset[63]
let trim_reach_neg_mv = 1000*reachneg
let trim_reach_pos_mv = 1000*reachpos
let trim_offset_code32_mv = 1000*trimoffset[1]
let threshold_zero_code = zerocode
let dac_decisions = decisions
let dac_cycles = cycle
print trim_range_mv trim_reach_neg_mv trim_reach_pos_mv trim_offset_code32_mv trim_zero_code
print threshold_step_mv threshold_smallest_step_mv threshold_reach_neg_mv threshold_reach_pos_mv
print threshold_zero_code dac_decisions dac_cycles
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
