khafe delay bench: group delay of one tap delay over the 32 codes
* ---------------------------------------------------------------
* delay.sp    Tap delay group delay versus capacitor code
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.include ../circuits/khafe_delay.sp

* ---------------------------------------------------------------
* supplies and code
* ---------------------------------------------------------------
.param b0=0 b1=0 b2=0 b3=0 b4=0
Vsup    vdd    0      {vdd}
Vdut    vddd   0      {vdd}
Vd0     d0     0      {b0*vdd}
Vd1     d1     0      {b1*vdd}
Vd2     d2     0      {b2*vdd}
Vd3     d3     0      {b3*vdd}
Vd4     d4     0      {b4*vdd}

* ---------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------
* common mode from a self-biased replica inverter
Nrn     vcm    vcm    0      0      nmos_lvt  nfin=4  l=20n
Nrp     vcm    vcm    vdd    vdd    pmos_lvt  nfin=4  l=20n
Cvcm    vcm    0      10p
Vinp    srcp   vcm    dc 0 ac  0.5
Vinn    srcn   vcm    dc 0 ac -0.5
Rsp     srcp   inp    50
Rsn     srcn   inn    50

* driver: unity-gain stage sized as the cell buffer
Ndpn    ap     inp    0      0      nmos_lvt  nfin=13 l=20n
Ndpp    ap     inp    vdd    vdd    pmos_lvt  nfin=13 l=20n
Nlpn    ap     ap     0      0      nmos_lvt  nfin=12 l=20n
Nlpp    ap     ap     vdd    vdd    pmos_lvt  nfin=12 l=20n
Ndnn    an     inn    0      0      nmos_lvt  nfin=13 l=20n
Ndnp    an     inn    vdd    vdd    pmos_lvt  nfin=13 l=20n
Nlnn    an     an     0      0      nmos_lvt  nfin=12 l=20n
Nlnp    an     an     vdd    vdd    pmos_lvt  nfin=12 l=20n
Cwap    ap     0      {0.15f*cscale*ffe_wire}
Cwan    an     0      {0.15f*cscale*ffe_wire}

* ---------------------------------------------------------------
* device under test and next cell
* ---------------------------------------------------------------
Xdut    ap an yp yn d0 d1 d2 d3 d4 vddd 0 khafe_delay
Xnext   yp yn zp zn d0 d1 d2 d3 d4 vdd  0 khafe_delay

* ---------------------------------------------------------------
* coefficient array gate loads
* ---------------------------------------------------------------
* 31 unit inverters of 2+2 fins a side, merged into one device,
* driving a self-biased summing load of equal size
.subckt coefload in out vdd vss
Nn      out    in     vss    vss    nmos_lvt  nfin=62 l=20n
Np      out    in     vdd    vdd    pmos_lvt  nfin=62 l=20n
Nln     out    out    vss    vss    nmos_lvt  nfin=62 l=20n
Nlp     out    out    vdd    vdd    pmos_lvt  nfin=62 l=20n
.ends coefload
Xcyp    yp     syp    vdd    0      coefload
Xcyn    yn     syn    vdd    0      coefload
Xczp    zp     szp    vdd    0      coefload
Xczn    zn     szn    vdd    0      coefload

* ---------------------------------------------------------------
* code sweep
* ---------------------------------------------------------------
.control
set noaskquit
setplot const
let delays = vector(32)*0
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  * group delay from the phase slope around 1 GHz
  ac lin 3 0.99g 1.01g
  let tf = (v(yp)-v(yn))/(v(ap)-v(an))
  let phase = cph(tf)
  let const.delays[const.code] = -(phase[2]-phase[0])/(2*pi*0.02e9)*1e12
  if const.code = 0
    ac lin 1 1meg 1meg
    let gain = mag((v(yp)-v(yn))/(v(ap)-v(an)))
    echo dc_gain_code0 = $&gain
  end
  if const.code = 31
    ac lin 1 1meg 1meg
    let gain = mag((v(yp)-v(yn))/(v(ap)-v(an)))
    echo dc_gain_code31 = $&gain
  end
  destroy all
  setplot const
  let code = code + 1
end
op
let idut = -i(vdut)*1e3
echo supply_ma = $&idut
echo vx_v = $&v(xdut.xp) vy_v = $&v(yp)
destroy all
setplot const
let steps = vector(31)*0
let code = 0
while code < 32
  let value = delays[code]
  echo delay_code{$&code}_ps = $&value
  if code > 0
    let steps[code-1] = abs(delays[code]-delays[code-1])
  end
  let code = code + 1
end
let dmin = vecmin(delays)
let dmax = vecmax(delays)
let smax = vecmax(steps)
echo delay_min_ps = $&dmin
echo delay_max_ps = $&dmax
echo step_max_ps = $&smax
.endc
.end
