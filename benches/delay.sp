khafe delay bench: loaded tap delays, 8 GHz droop and linearity over the 32 codes
* ---------------------------------------------------------------
* delay.sp    Tap delay, droop and linearity of the loaded FFE
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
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
Vd0     dly0   0      0
Vd1     dly1   0      0
Vd2     dly2   0      0
Vd3     dly3   0      0
Vd4     dly4   0      0
* every tap at full code, the heaviest array input load
Vtap    full   0      {vdd}

* ---------------------------------------------------------------
* source
* ---------------------------------------------------------------
* 50 ohm per side around the termination's own common mode, so the
* DC sweep and the .ac share one deck
Vdiff   diff   0      dc 0 ac 1
Esp     srcp   vcm    diff   0   0.5
Esn     srcn   vcm    diff   0  -0.5
Rsp     srcp   inp    50
Rsn     srcn   inn    50

* ---------------------------------------------------------------
* FFE as in the receive slice
* ---------------------------------------------------------------
Xterm   inp inn inp_t inn_t vcm vdd 0 khafe_term
Xffe    inp_t inn_t sp sn dly0 dly1 dly2 dly3 dly4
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
let supply = v(vdd)
setplot const
let vsupply = op1.supply
destroy all
let delays = vector(128)*0
let droops = vector(128)*0
let phases = vector(32)*0
let code = 0
while code < 32
  let level0 = vsupply*(code - 2*floor(code/2))
  let level1 = vsupply*(floor(code/2) - 2*floor(code/4))
  let level2 = vsupply*(floor(code/4) - 2*floor(code/8))
  let level3 = vsupply*(floor(code/8) - 2*floor(code/16))
  let level4 = vsupply*floor(code/16)
  alter vd0 dc = $&level0
  alter vd1 dc = $&level1
  alter vd2 dc = $&level2
  alter vd3 dc = $&level3
  alter vd4 dc = $&level4

  * one sweep gives 1 MHz, the phase slope across 0.981 to 1.021 GHz and
  * 8.001 GHz, so that each code costs a single operating point
  ac lin 401 1meg 8.001g
  let h1 = (v(xffe.tap1p)-v(xffe.tap1n))/(v(xffe.tap0p)-v(xffe.tap0n))
  let h2 = (v(xffe.tap2p)-v(xffe.tap2n))/(v(xffe.tap1p)-v(xffe.tap1n))
  let h3 = (v(xffe.tap3p)-v(xffe.tap3n))/(v(xffe.tap2p)-v(xffe.tap2n))
  let h4 = (v(xffe.tap4p)-v(xffe.tap4n))/(v(xffe.tap3p)-v(xffe.tap3n))
  let p1 = cph(h1)
  let p2 = cph(h2)
  let p3 = cph(h3)
  let p4 = cph(h4)
  let const.droops[4*const.code]   = 20*log10(mag(h1[0])/mag(h1[400]))
  let const.droops[4*const.code+1] = 20*log10(mag(h2[0])/mag(h2[400]))
  let const.droops[4*const.code+2] = 20*log10(mag(h3[0])/mag(h3[400]))
  let const.droops[4*const.code+3] = 20*log10(mag(h4[0])/mag(h4[400]))
  let const.delays[4*const.code]   = -(p1[51]-p1[49])/(2*pi*0.04e9)*1e12
  let const.delays[4*const.code+1] = -(p2[51]-p2[49])/(2*pi*0.04e9)*1e12
  let const.delays[4*const.code+2] = -(p3[51]-p3[49])/(2*pi*0.04e9)*1e12
  let const.delays[4*const.code+3] = -(p4[51]-p4[49])/(2*pi*0.04e9)*1e12
  * phase delay that the taps see, counted from the 1 MHz phase of the cell
  let turns = floor(p1[0]/(2*pi) + 0.5)
  let const.phases[const.code] = -(p1[400]-2*pi*turns)/(2*pi*8.001e9)*1e12
  destroy all
  setplot const
  let code = code + 1
end

* ---------------------------------------------------------------
* delay rows
* ---------------------------------------------------------------
* Each row takes the worst of the four cells: the longest shortest delay,
* the shortest longest delay and the largest step between adjacent codes.
* The step ratio is the worst cell's largest step over its mean step.
let dmin = 0
let dmax = 1e6
let smax = 0
let ratio = 0
let cell = 0
while cell < 4
  let shortest = delays[cell]
  let longest = delays[cell]
  let largest = 0
  let code = 1
  while code < 32
    let value = delays[4*code+cell]
    let step = abs(value - delays[4*code-4+cell])
    if step > smax
      let smax = step
    end
    if step > largest
      let largest = step
    end
    if value < shortest
      let shortest = value
    end
    if value > longest
      let longest = value
    end
    let code = code + 1
  end
  if shortest > dmin
    let dmin = shortest
  end
  if longest < dmax
    let dmax = longest
  end
  let mean_step = abs(delays[124+cell] - delays[cell])/31
  if largest/mean_step > ratio
    let ratio = largest/mean_step
  end
  let cell = cell + 1
end

* first cell's table
let code = 0
while code < 32
  let value = delays[4*code]
  let phase = phases[code]
  echo delay_code{$&code}_ps = $&value
  echo phase8g_code{$&code}_ps = $&phase
  let code = code + 1
end
let droop = vecmax(droops)
let droop_least = vecmin(droops)
echo delay_min_ps = $&dmin
echo delay_max_ps = $&dmax
echo step_max_ps = $&smax
echo step_ratio = $&ratio
echo droop_db = $&droop
echo droop_min_db = $&droop_least

* ---------------------------------------------------------------
* linearity at +-0.4 V differential at the pads
* ---------------------------------------------------------------
* Delay code 16. Each stage's gain across the +-0.4 V points is held
* against its slope at zero, and the worst loss of the input stage and
* the four cells is the figure.
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = $&vsupply
dc vdiff -1.0 1.0 0.01
let pad = v(inp)-v(inn)
let n0 = v(xffe.tap0p)-v(xffe.tap0n)
let n1 = v(xffe.tap1p)-v(xffe.tap1n)
let n2 = v(xffe.tap2p)-v(xffe.tap2n)
let n3 = v(xffe.tap3p)-v(xffe.tap3n)
let n4 = v(xffe.tap4p)-v(xffe.tap4n)
meas dc vhi when pad=0.4
meas dc vlo when pad=-0.4
let vzp = 0.01
let vzm = -0.01
let nodes = vector(24)*0
let point = 0
foreach node pad n0 n1 n2 n3 n4
  meas dc at_hi find $node at=vhi
  meas dc at_lo find $node at=vlo
  meas dc at_zp find $node at=vzp
  meas dc at_zm find $node at=vzm
  let nodes[point]   = at_hi
  let nodes[point+1] = at_lo
  let nodes[point+2] = at_zp
  let nodes[point+3] = at_zm
  let point = point + 4
end
let loss = 0
let stage = 0
while stage < 5
  let base = 4*stage
  let large = (nodes[base+4]-nodes[base+5])/(nodes[base]-nodes[base+1])
  let small = (nodes[base+6]-nodes[base+7])/(nodes[base+2]-nodes[base+3])
  let stage_loss = 100*(1 - large/small)
  echo gain_loss_stage{$&stage}_pct = $&stage_loss
  if stage_loss > loss
    let loss = stage_loss
  end
  let stage = stage + 1
end
echo gain_loss_pct = $&loss

* input stage and pad-to-tap-0 gains, signed slopes at zero
let stage_in = v(inp_t)-v(inn_t)
meas dc stage_in_zp find stage_in at=vzp
meas dc stage_in_zm find stage_in at=vzm
let input_gain = (nodes[6]-nodes[7])/(stage_in_zp-stage_in_zm)
let pad_gain = (nodes[6]-nodes[7])/(nodes[2]-nodes[3])
echo input_gain = $&input_gain
echo pad_gain = $&pad_gain

* supply current at code 16
op
let iffe = -i(vsup)*1e3
echo ffe_supply_ma = $&iffe
echo
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print('%s %s %.3f' % ('cpu_minutes', chr(61), (int(s[13]) + int(s[14])) / 6000))"
.endc
.end
