khafe dac bench: slicer switching offset against trim and threshold codes
* ---------------------------------------------------------------
* dac.sp    trim reach and threshold step by bisection
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.temp 25
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp
.include ../circuits/khafe_vth.sp

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
Vdd    vdd   0  {vdd}

* ---------------------------------------------------------------
* 8 GHz clock: 50 ohm source, 15 ps edges, two CMOS inverters
* ---------------------------------------------------------------
Vclk   clksrc  0       pulse(0 {vdd} 40p 15p 15p 47.5p 125p)
Rclk   clksrc  clk0    {50*rscale}
Nck1p  clk1    clk0    vdd  vdd  pmos_lvt  nfin=2  l=20n
Nck1n  clk1    clk0    0    0    nmos_lvt  nfin=2  l=20n
Nck2p  clk     clk1    vdd  vdd  pmos_lvt  nfin=6  l=20n
Nck2n  clk     clk1    0    0    nmos_lvt  nfin=6  l=20n

* ---------------------------------------------------------------
* static input at the FFE common mode
* ---------------------------------------------------------------
Ncmp   vcm   vcm  vdd  vdd  pmos_lvt  nfin=4  l=20n
Ncmn   vcm   vcm  0    0    nmos_lvt  nfin=4  l=20n
Ccm    vcm   0    100f
Ehp    sp_src  vcm  vdiff 0  0.5
Ehn    sn_src  vcm  vdiff 0  -0.5
Vdiff  vdiff   0    dc 0
Rsp    sp_src  sp   {200*rscale}
Rsn    sn_src  sn   {200*rscale}

* ---------------------------------------------------------------
* monitor slicer: trim and threshold DACs on the integrating nodes
* ---------------------------------------------------------------
Xslc   sp sn clk tp tn q qb vdd 0  khafe_slicer
Xtrim  clk t0 t1 t2 t3 t4 t5 tp tn vdd 0  khafe_dac
Xvth   clk h0 h1 h2 h3 h4 h5 tp tn vdd 0  khafe_vth
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Vh3 h3 0 0
Vh4 h4 0 0
Vh5 h5 0 0

* deserialiser flip-flop input
Nldqp  ql    q    vdd  vdd  pmos_lvt  nfin=2  l=20n
Nldqn  ql    q    0    0    nmos_lvt  nfin=2  l=20n
Nldqbp qbl   qb   vdd  vdd  pmos_lvt  nfin=2  l=20n
Nldqbn qbl   qb   0    0    nmos_lvt  nfin=2  l=20n

* the latch starts each trial holding a 0, so every threshold is taken after a 0
.nodeset v(q)=0 v(qb)={vdd}

.control
* every result vector lives in the const plot, each transient is read and destroyed
op
let opsupply = v(vdd)
setplot const
let supply = op1.opsupply
let half = supply/2
destroy op1

* ---------------------------------------------------------------
* trim codes 0, 32, 63 with the threshold DAC at 32
* ---------------------------------------------------------------
alter vh5 dc = $&supply
let trimcodes = vector(3)
compose trimcodes values 0 32 63
let trimoffset = vector(3)
let n = 0
while n lt 3
  let code = trimcodes[n]
  let bitno = 0
  while bitno lt 6
    let level = floor(code/2^bitno) - 2*floor(code/2^(bitno+1))
    let level = level*supply
    alter vt$&bitno dc = $&level
    let bitno = bitno + 1
  end
  let low = -0.15
  let high = 0.15
  let iter = 0
  while iter lt 13
    let mid = (low + high)/2
    alter vdiff dc = $&mid
    tran 1p 150p
    let qlast = v(q)[length(v(q))-1]
    setplot const
    let qend = tran1.qlast
    destroy tran1
    if qend gt half
      let high = mid
    else
      let low = mid
    end
    let iter = iter + 1
  end
  let trimoffset[n] = (low + high)/2
  let n = n + 1
end
print trimoffset

* ---------------------------------------------------------------
* threshold codes 0 to 63 with the trim DAC at 32
* ---------------------------------------------------------------
let bitno = 0
while bitno lt 5
  alter vt$&bitno dc = 0
  let bitno = bitno + 1
end
alter vt5 dc = $&supply
let thoffset = vector(64)
let code = 0
let previous = -0.15
while code lt 64
  let bitno = 0
  while bitno lt 6
    let level = floor(code/2^bitno) - 2*floor(code/2^(bitno+1))
    let level = level*supply
    alter vh$&bitno dc = $&level
    let bitno = bitno + 1
  end
  if code eq 0
    let low = -0.15
    let high = 0.15
    let count = 13
  else
    let low = previous - 0.001
    let high = previous + 0.005
    let count = 7
  end
  let iter = 0
  while iter lt count
    let mid = (low + high)/2
    alter vdiff dc = $&mid
    tran 1p 150p
    let qlast = v(q)[length(v(q))-1]
    setplot const
    let qend = tran1.qlast
    destroy tran1
    if qend gt half
      let high = mid
    else
      let low = mid
    end
    let iter = iter + 1
  end
  let thoffset[code] = (low + high)/2
  let previous = thoffset[code]
  let code = code + 1
end
print thoffset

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
  let step = thoffset[code] - thoffset[code-1]
  if step gt worststep
    let worststep = step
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
let trim_offset_code32_mv = 1000*trimoffset[1]
let threshold_zero_code = zerocode
print trim_range_mv trim_offset_code32_mv trim_zero_code
print threshold_step_mv threshold_smallest_step_mv threshold_reach_neg_mv threshold_reach_pos_mv threshold_zero_code
.endc
.end
