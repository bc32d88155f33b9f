Khafe clocking bench: clock path, dividers, deserialisers and retiming
* ---------------------------------------------------------------
* clocking.sp    clock path hookup with modelled slicer data
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.temp 25
.include ../circuits/khafe_clkrx.sp
.include ../circuits/khafe_phase.sp
.include ../circuits/khafe_div2.sp
.include ../circuits/khafe_deser.sp
.include ../circuits/khafe_retime.sp
.csparam vddc={vdd}

* ---------------------------------------------------------------
* codes and timing
* ---------------------------------------------------------------
* cd: data code; cm: monitor code after the move; the monitor starts at
* the data code, is released from reset with it, then ramps to cm.
* tde, tdo, tdm: times of edge 0 of each modelled slicer output, set
* by the first pass from the measured clock delays.
.param cd=63 cm=0 tde=100p tdo=162.5p tdm=100p
.param trel=0.45n tmove=0.8n tramp=1.2n

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
Vdd      vdd    0     {vdd}
* block supplies, for the current of each block
Vrx      vrx    0     {vdd}
Vph      vph    0     {vdd}
Vdv      vdv    0     {vdd}
Vds      vds    0     {vdd}
Vrt      vrt    0     {vdd}

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm per side, 50 fF pads
* ---------------------------------------------------------------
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
* code bits
* ---------------------------------------------------------------
Vpd0     pd0    0     {vdd*floor(cd/1)-2*vdd*floor(cd/2)}
Vpd1     pd1    0     {vdd*floor(cd/2)-2*vdd*floor(cd/4)}
Vpd2     pd2    0     {vdd*floor(cd/4)-2*vdd*floor(cd/8)}
Vpd3     pd3    0     {vdd*floor(cd/8)-2*vdd*floor(cd/16)}
Vpd4     pd4    0     {vdd*floor(cd/16)-2*vdd*floor(cd/32)}
Vpd5     pd5    0     {vdd*floor(cd/32)-2*vdd*floor(cd/64)}
Vpm0     pm0    0     pwl(0 {vdd*(floor(cd/1)-2*floor(cd/2))} {tmove} {vdd*(floor(cd/1)-2*floor(cd/2))} {tmove+tramp} {vdd*(floor(cm/1)-2*floor(cm/2))})
Vpm1     pm1    0     pwl(0 {vdd*(floor(cd/2)-2*floor(cd/4))} {tmove} {vdd*(floor(cd/2)-2*floor(cd/4))} {tmove+tramp} {vdd*(floor(cm/2)-2*floor(cm/4))})
Vpm2     pm2    0     pwl(0 {vdd*(floor(cd/4)-2*floor(cd/8))} {tmove} {vdd*(floor(cd/4)-2*floor(cd/8))} {tmove+tramp} {vdd*(floor(cm/4)-2*floor(cm/8))})
Vpm3     pm3    0     pwl(0 {vdd*(floor(cd/8)-2*floor(cd/16))} {tmove} {vdd*(floor(cd/8)-2*floor(cd/16))} {tmove+tramp} {vdd*(floor(cm/8)-2*floor(cm/16))})
Vpm4     pm4    0     pwl(0 {vdd*(floor(cd/16)-2*floor(cd/32))} {tmove} {vdd*(floor(cd/16)-2*floor(cd/32))} {tmove+tramp} {vdd*(floor(cm/16)-2*floor(cm/32))})
Vpm5     pm5    0     pwl(0 {vdd*(floor(cd/32)-2*floor(cd/64))} {tmove} {vdd*(floor(cd/32)-2*floor(cd/64))} {tmove+tramp} {vdd*(floor(cm/32)-2*floor(cm/64))})

* ---------------------------------------------------------------
* reset, released once with equal codes
* ---------------------------------------------------------------
Vrst     rst    0     pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)

* ---------------------------------------------------------------
* clock path
* ---------------------------------------------------------------
Xrx      ckp ckn ck vrx 0                               khafe_clkrx
Xpd      ck pd0 pd1 pd2 pd3 pd4 pd5 clkd clkdb vph 0     khafe_phase
Xpm      ck pm0 pm1 pm2 pm3 pm4 pm5 clkm clkmb vph 0     khafe_phase
* data dividers: q4 moves on clkd rising, q4b on clkd falling
Xda      clkd rst q4 q4b vdv 0                          khafe_div2
Xdb      q4 rst clk2g c2b vdv 0                         khafe_div2
* monitor dividers
Xma      clkm rst m4 m4b vdv 0                          khafe_div2
Xmb      m4 rst ck2m c2mb vdv 0                         khafe_div2

* ---------------------------------------------------------------
* slicer clock inputs (8 fins each way)
* ---------------------------------------------------------------
Nnle     le     clkd  0     0     nmos_lvt nfin=8 l=20n
Nple     le     clkd  vdd   vdd   pmos_lvt nfin=8 l=20n
Nnlo     lo     clkdb 0     0     nmos_lvt nfin=8 l=20n
Nplo     lo     clkdb vdd   vdd   pmos_lvt nfin=8 l=20n
Nnlm     lm     clkm  0     0     nmos_lvt nfin=8 l=20n
Nplm     lm     clkm  vdd   vdd   pmos_lvt nfin=8 l=20n
Nnlx     lx     clkmb 0     0     nmos_lvt nfin=8 l=20n
Nplx     lx     clkmb vdd   vdd   pmos_lvt nfin=8 l=20n

* ---------------------------------------------------------------
* modelled slicer outputs: PRBS7 through 4-fin inverters
* ---------------------------------------------------------------
* even: bit 2j after clkd edge j; odd: bit 2j+1 after clkdb edge j;
* monitor: bit 2j after clkm edge j
Vse      se     0     pwl(
+ 0 {vdd*0} {tde+125p-5p} {vdd*0} {tde+125p+5p} {vdd*0} {tde+250p-5p} {vdd*0} 
+ {tde+250p+5p} {vdd*0} {tde+375p-5p} {vdd*0} {tde+375p+5p} {vdd*0} {tde+500p-5p} {vdd*0} 
+ {tde+500p+5p} {vdd*1} {tde+625p-5p} {vdd*1} {tde+625p+5p} {vdd*1} {tde+750p-5p} {vdd*1} 
+ {tde+750p+5p} {vdd*1} {tde+875p-5p} {vdd*1} {tde+875p+5p} {vdd*1} {tde+1000p-5p} {vdd*1} 
+ {tde+1000p+5p} {vdd*1} {tde+1125p-5p} {vdd*1} {tde+1125p+5p} {vdd*1} 
+ {tde+1250p-5p} {vdd*1} {tde+1250p+5p} {vdd*0} {tde+1375p-5p} {vdd*0} 
+ {tde+1375p+5p} {vdd*1} {tde+1500p-5p} {vdd*1} {tde+1500p+5p} {vdd*1} 
+ {tde+1625p-5p} {vdd*1} {tde+1625p+5p} {vdd*1} {tde+1750p-5p} {vdd*1} 
+ {tde+1750p+5p} {vdd*1} {tde+1875p-5p} {vdd*1} {tde+1875p+5p} {vdd*1} 
+ {tde+2000p-5p} {vdd*1} {tde+2000p+5p} {vdd*0} {tde+2125p-5p} {vdd*0} 
+ {tde+2125p+5p} {vdd*0} {tde+2250p-5p} {vdd*0} {tde+2250p+5p} {vdd*1} 
+ {tde+2375p-5p} {vdd*1} {tde+2375p+5p} {vdd*1} {tde+2500p-5p} {vdd*1} 
+ {tde+2500p+5p} {vdd*1} {tde+2625p-5p} {vdd*1} {tde+2625p+5p} {vdd*1} 
+ {tde+2750p-5p} {vdd*1} {tde+2750p+5p} {vdd*0} {tde+2875p-5p} {vdd*0} 
+ {tde+2875p+5p} {vdd*1} {tde+3000p-5p} {vdd*1} {tde+3000p+5p} {vdd*0} 
+ {tde+3125p-5p} {vdd*0} {tde+3125p+5p} {vdd*1} {tde+3250p-5p} {vdd*1} 
+ {tde+3250p+5p} {vdd*1} {tde+3375p-5p} {vdd*1} {tde+3375p+5p} {vdd*1} 
+ {tde+3500p-5p} {vdd*1} {tde+3500p+5p} {vdd*0} {tde+3625p-5p} {vdd*0} 
+ {tde+3625p+5p} {vdd*0} {tde+3750p-5p} {vdd*0} {tde+3750p+5p} {vdd*0} 
+ {tde+3875p-5p} {vdd*0} {tde+3875p+5p} {vdd*0} {tde+4000p-5p} {vdd*0} 
+ {tde+4000p+5p} {vdd*1} {tde+4125p-5p} {vdd*1} {tde+4125p+5p} {vdd*1} 
+ {tde+4250p-5p} {vdd*1} {tde+4250p+5p} {vdd*0} {tde+4375p-5p} {vdd*0} 
+ {tde+4375p+5p} {vdd*1} {tde+4500p-5p} {vdd*1} {tde+4500p+5p} {vdd*1} 
+ {tde+4625p-5p} {vdd*1} {tde+4625p+5p} {vdd*1} {tde+4750p-5p} {vdd*1} 
+ {tde+4750p+5p} {vdd*0} {tde+4875p-5p} {vdd*0} {tde+4875p+5p} {vdd*1} 
+ {tde+5000p-5p} {vdd*1} {tde+5000p+5p} {vdd*0} {tde+5125p-5p} {vdd*0} 
+ {tde+5125p+5p} {vdd*0} {tde+5250p-5p} {vdd*0} {tde+5250p+5p} {vdd*1} 
+ {tde+5375p-5p} {vdd*1} {tde+5375p+5p} {vdd*1})
Vso      so     0     pwl(
+ 0 {vdd*0} {tdo+125p-5p} {vdd*0} {tdo+125p+5p} {vdd*0} {tdo+250p-5p} {vdd*0} 
+ {tdo+250p+5p} {vdd*0} {tdo+375p-5p} {vdd*0} {tdo+375p+5p} {vdd*1} {tdo+500p-5p} {vdd*1} 
+ {tdo+500p+5p} {vdd*1} {tdo+625p-5p} {vdd*1} {tdo+625p+5p} {vdd*1} {tdo+750p-5p} {vdd*1} 
+ {tdo+750p+5p} {vdd*0} {tdo+875p-5p} {vdd*0} {tdo+875p+5p} {vdd*1} {tdo+1000p-5p} {vdd*1} 
+ {tdo+1000p+5p} {vdd*1} {tdo+1125p-5p} {vdd*1} {tdo+1125p+5p} {vdd*0} 
+ {tdo+1250p-5p} {vdd*0} {tdo+1250p+5p} {vdd*1} {tdo+1375p-5p} {vdd*1} 
+ {tdo+1375p+5p} {vdd*1} {tdo+1500p-5p} {vdd*1} {tdo+1500p+5p} {vdd*0} 
+ {tdo+1625p-5p} {vdd*0} {tdo+1625p+5p} {vdd*0} {tdo+1750p-5p} {vdd*0} 
+ {tdo+1750p+5p} {vdd*1} {tdo+1875p-5p} {vdd*1} {tdo+1875p+5p} {vdd*0} 
+ {tdo+2000p-5p} {vdd*0} {tdo+2000p+5p} {vdd*0} {tdo+2125p-5p} {vdd*0} 
+ {tdo+2125p+5p} {vdd*1} {tdo+2250p-5p} {vdd*1} {tdo+2250p+5p} {vdd*0} 
+ {tdo+2375p-5p} {vdd*0} {tdo+2375p+5p} {vdd*1} {tdo+2500p-5p} {vdd*1} 
+ {tdo+2500p+5p} {vdd*0} {tdo+2625p-5p} {vdd*0} {tdo+2625p+5p} {vdd*0} 
+ {tdo+2750p-5p} {vdd*0} {tdo+2750p+5p} {vdd*1} {tdo+2875p-5p} {vdd*1} 
+ {tdo+2875p+5p} {vdd*0} {tdo+3000p-5p} {vdd*0} {tdo+3000p+5p} {vdd*0} 
+ {tdo+3125p-5p} {vdd*0} {tdo+3125p+5p} {vdd*0} {tdo+3250p-5p} {vdd*0} 
+ {tdo+3250p+5p} {vdd*0} {tdo+3375p-5p} {vdd*0} {tdo+3375p+5p} {vdd*1} 
+ {tdo+3500p-5p} {vdd*1} {tdo+3500p+5p} {vdd*0} {tdo+3625p-5p} {vdd*0} 
+ {tdo+3625p+5p} {vdd*0} {tdo+3750p-5p} {vdd*0} {tdo+3750p+5p} {vdd*1} 
+ {tdo+3875p-5p} {vdd*1} {tdo+3875p+5p} {vdd*1} {tdo+4000p-5p} {vdd*1} 
+ {tdo+4000p+5p} {vdd*1} {tdo+4125p-5p} {vdd*1} {tdo+4125p+5p} {vdd*0} 
+ {tdo+4250p-5p} {vdd*0} {tdo+4250p+5p} {vdd*0} {tdo+4375p-5p} {vdd*0} 
+ {tdo+4375p+5p} {vdd*1} {tdo+4500p-5p} {vdd*1} {tdo+4500p+5p} {vdd*0} 
+ {tdo+4625p-5p} {vdd*0} {tdo+4625p+5p} {vdd*1} {tdo+4750p-5p} {vdd*1} 
+ {tdo+4750p+5p} {vdd*1} {tdo+4875p-5p} {vdd*1} {tdo+4875p+5p} {vdd*0} 
+ {tdo+5000p-5p} {vdd*0} {tdo+5000p+5p} {vdd*1} {tdo+5125p-5p} {vdd*1} 
+ {tdo+5125p+5p} {vdd*0} {tdo+5250p-5p} {vdd*0} {tdo+5250p+5p} {vdd*0} 
+ {tdo+5375p-5p} {vdd*0} {tdo+5375p+5p} {vdd*0})
Vsm      sm     0     pwl(
+ 0 {vdd*0} {tdm+125p-5p} {vdd*0} {tdm+125p+5p} {vdd*0} {tdm+250p-5p} {vdd*0} 
+ {tdm+250p+5p} {vdd*0} {tdm+375p-5p} {vdd*0} {tdm+375p+5p} {vdd*0} {tdm+500p-5p} {vdd*0} 
+ {tdm+500p+5p} {vdd*1} {tdm+625p-5p} {vdd*1} {tdm+625p+5p} {vdd*1} {tdm+750p-5p} {vdd*1} 
+ {tdm+750p+5p} {vdd*1} {tdm+875p-5p} {vdd*1} {tdm+875p+5p} {vdd*1} {tdm+1000p-5p} {vdd*1} 
+ {tdm+1000p+5p} {vdd*1} {tdm+1125p-5p} {vdd*1} {tdm+1125p+5p} {vdd*1} 
+ {tdm+1250p-5p} {vdd*1} {tdm+1250p+5p} {vdd*0} {tdm+1375p-5p} {vdd*0} 
+ {tdm+1375p+5p} {vdd*1} {tdm+1500p-5p} {vdd*1} {tdm+1500p+5p} {vdd*1} 
+ {tdm+1625p-5p} {vdd*1} {tdm+1625p+5p} {vdd*1} {tdm+1750p-5p} {vdd*1} 
+ {tdm+1750p+5p} {vdd*1} {tdm+1875p-5p} {vdd*1} {tdm+1875p+5p} {vdd*1} 
+ {tdm+2000p-5p} {vdd*1} {tdm+2000p+5p} {vdd*0} {tdm+2125p-5p} {vdd*0} 
+ {tdm+2125p+5p} {vdd*0} {tdm+2250p-5p} {vdd*0} {tdm+2250p+5p} {vdd*1} 
+ {tdm+2375p-5p} {vdd*1} {tdm+2375p+5p} {vdd*1} {tdm+2500p-5p} {vdd*1} 
+ {tdm+2500p+5p} {vdd*1} {tdm+2625p-5p} {vdd*1} {tdm+2625p+5p} {vdd*1} 
+ {tdm+2750p-5p} {vdd*1} {tdm+2750p+5p} {vdd*0} {tdm+2875p-5p} {vdd*0} 
+ {tdm+2875p+5p} {vdd*1} {tdm+3000p-5p} {vdd*1} {tdm+3000p+5p} {vdd*0} 
+ {tdm+3125p-5p} {vdd*0} {tdm+3125p+5p} {vdd*1} {tdm+3250p-5p} {vdd*1} 
+ {tdm+3250p+5p} {vdd*1} {tdm+3375p-5p} {vdd*1} {tdm+3375p+5p} {vdd*1} 
+ {tdm+3500p-5p} {vdd*1} {tdm+3500p+5p} {vdd*0} {tdm+3625p-5p} {vdd*0} 
+ {tdm+3625p+5p} {vdd*0} {tdm+3750p-5p} {vdd*0} {tdm+3750p+5p} {vdd*0} 
+ {tdm+3875p-5p} {vdd*0} {tdm+3875p+5p} {vdd*0} {tdm+4000p-5p} {vdd*0} 
+ {tdm+4000p+5p} {vdd*1} {tdm+4125p-5p} {vdd*1} {tdm+4125p+5p} {vdd*1} 
+ {tdm+4250p-5p} {vdd*1} {tdm+4250p+5p} {vdd*0} {tdm+4375p-5p} {vdd*0} 
+ {tdm+4375p+5p} {vdd*1} {tdm+4500p-5p} {vdd*1} {tdm+4500p+5p} {vdd*1} 
+ {tdm+4625p-5p} {vdd*1} {tdm+4625p+5p} {vdd*1} {tdm+4750p-5p} {vdd*1} 
+ {tdm+4750p+5p} {vdd*0} {tdm+4875p-5p} {vdd*0} {tdm+4875p+5p} {vdd*1} 
+ {tdm+5000p-5p} {vdd*1} {tdm+5000p+5p} {vdd*0} {tdm+5125p-5p} {vdd*0} 
+ {tdm+5125p+5p} {vdd*0} {tdm+5250p-5p} {vdd*0} {tdm+5250p+5p} {vdd*1} 
+ {tdm+5375p-5p} {vdd*1} {tdm+5375p+5p} {vdd*1})
Nnde     de     se    0     0     nmos_lvt nfin=4 l=20n
Npde     de     se    vdd   vdd   pmos_lvt nfin=4 l=20n
Nndo     do     so    0     0     nmos_lvt nfin=4 l=20n
Npdo     do     so    vdd   vdd   pmos_lvt nfin=4 l=20n
Nndm     dm     sm    0     0     nmos_lvt nfin=4 l=20n
Npdm     dm     sm    vdd   vdd   pmos_lvt nfin=4 l=20n

* ---------------------------------------------------------------
* deserialisers and retiming
* ---------------------------------------------------------------
* even bits are captured on clkd falling (q4b), odd bits on clkd rising
Xde      de q4b clk2g e0 e1 e2 e3 vds 0                 khafe_deser
Xdo      do q4  clk2g o0 o1 o2 o3 vds 0                 khafe_deser
Xdm      dm m4b ck2m  m0 m1 m2 m3 vds 0                 khafe_deser
Xrt      m0 m1 m2 m3 ck2m clk2g r0 r1 r2 r3 vrt 0       khafe_retime

* ---------------------------------------------------------------
* logic inputs
* ---------------------------------------------------------------
Nnxe0    xe0     e0     0     0     nmos_lvt nfin=1 l=20n
Npxe0    xe0     e0     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxe1    xe1     e1     0     0     nmos_lvt nfin=1 l=20n
Npxe1    xe1     e1     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxe2    xe2     e2     0     0     nmos_lvt nfin=1 l=20n
Npxe2    xe2     e2     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxe3    xe3     e3     0     0     nmos_lvt nfin=1 l=20n
Npxe3    xe3     e3     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxo0    xo0     o0     0     0     nmos_lvt nfin=1 l=20n
Npxo0    xo0     o0     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxo1    xo1     o1     0     0     nmos_lvt nfin=1 l=20n
Npxo1    xo1     o1     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxo2    xo2     o2     0     0     nmos_lvt nfin=1 l=20n
Npxo2    xo2     o2     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxo3    xo3     o3     0     0     nmos_lvt nfin=1 l=20n
Npxo3    xo3     o3     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxr0    xr0     r0     0     0     nmos_lvt nfin=1 l=20n
Npxr0    xr0     r0     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxr1    xr1     r1     0     0     nmos_lvt nfin=1 l=20n
Npxr1    xr1     r1     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxr2    xr2     r2     0     0     nmos_lvt nfin=1 l=20n
Npxr2    xr2     r2     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxr3    xr3     r3     0     0     nmos_lvt nfin=1 l=20n
Npxr3    xr3     r3     vdd   vdd   pmos_lvt nfin=1 l=20n
Nnxclk2g xclk2g  clk2g  0     0     nmos_lvt nfin=1 l=20n
Npxclk2g xclk2g  clk2g  vdd   vdd   pmos_lvt nfin=1 l=20n

.ic v(ck)=0

.control
set noaskquit

compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
let vd = vddc
let half = vd/2
* two cases: data code 63 with monitor code 0, and the other way round
let case = 0
while case < 2
if case eq 0
  alterparam cd=63
  alterparam cm=0
  echo "case data_code=63 monitor_code=0"
else
  alterparam cd=0
  alterparam cm=63
  echo "case data_code=0 monitor_code=63"
end
* ---------------------------------------------------------------
* first pass: clock delays at the final codes
* ---------------------------------------------------------------
alterparam trel=0.1n
alterparam tmove=0.1n
alterparam tramp=0.1n
reset
tran 1p 1.5n 0 1p
meas tran tfirst when v(ck)=$&half rise=1
meas tran t0 when v(ck)=$&half rise=1 td=0.5n
let tn = t0
let st = 1
while st < 33
  meas tran th when v(xpd.n$&st)=$&half rise=1 td=$&tn
  let tn = th
  let st = st + 2
end
meas tran tcd when v(clkd)=$&half rise=1 td=$&tn
let tn = t0
let st = 1
while st < 33
  meas tran th when v(xpm.n$&st)=$&half rise=1 td=$&tn
  let tn = th
  let st = st + 2
end
meas tran tcm when v(clkm)=$&half rise=1 td=$&tn
let dd = tcd - t0
let dm = tcm - t0
let j0 = floor((t0 - tfirst)/125e-12 + 0.5)
let tref = t0 - j0*125e-12
* slicer output about 30 ps after its clock; the model inverter takes ~5
let xe = tref + dd + 25e-12
let xo = xe + 62.5e-12
let xm = tref + dm + 25e-12
let ddp = dd*1e12
let dmp = dm*1e12
echo "data_delay_ps = $&ddp  monitor_delay_ps = $&dmp"
set trefv = "$&tref"
set ddv = "$&dd"
* ---------------------------------------------------------------
* second pass: reset at equal codes, move the monitor, read words
* ---------------------------------------------------------------
alterparam trel=0.45n
alterparam tmove=0.8n
alterparam tramp=1.2n
alterparam tde=$&xe
alterparam tdo=$&xo
alterparam tdm=$&xm
reset
tran 1p 5.3n 0 1p
meas tran irx avg i(vrx) from=3n to=5n
meas tran iph avg i(vph) from=3n to=5n
meas tran idv avg i(vdv) from=3n to=5n
meas tran ids avg i(vds) from=3n to=5n
meas tran irt avg i(vrt) from=3n to=5n
let irx = -irx*1e3
let iph = -iph*1e3/2
let idv = -idv*1e3/4
let ids = -ids*1e3/3
let irt = -irt*1e3
echo "current_ma clkrx $&irx phase_each $&iph div2_each $&idv deser_each $&ids retime $&irt"
let dataok = 0
let monok = 0
let w = 0
while w < 5
  let tw = 2.75e-9 + w*500e-12
  meas tran tk when v(clk2g)=$&half rise=1 td=$&tw
  meas tran ve0 find v(e0) at=$&tk
  meas tran vo0 find v(o0) at=$&tk
  meas tran ve1 find v(e1) at=$&tk
  meas tran vo1 find v(o1) at=$&tk
  meas tran ve2 find v(e2) at=$&tk
  meas tran vo2 find v(o2) at=$&tk
  meas tran ve3 find v(e3) at=$&tk
  meas tran vo3 find v(o3) at=$&tk
  meas tran vr0 find v(r0) at=$&tk
  meas tran vr1 find v(r1) at=$&tk
  meas tran vr2 find v(r2) at=$&tk
  meas tran vr3 find v(r3) at=$&tk
  let wd = floor(vector(8))
  let wd[0] = floor(ve0/vd + 0.5)
  let wd[1] = floor(vo0/vd + 0.5)
  let wd[2] = floor(ve1/vd + 0.5)
  let wd[3] = floor(vo1/vd + 0.5)
  let wd[4] = floor(ve2/vd + 0.5)
  let wd[5] = floor(vo2/vd + 0.5)
  let wd[6] = floor(ve3/vd + 0.5)
  let wd[7] = floor(vo3/vd + 0.5)
  let wm = floor(vector(4))
  let wm[0] = floor(vr0/vd + 0.5)
  let wm[1] = floor(vr1/vd + 0.5)
  let wm[2] = floor(vr2/vd + 0.5)
  let wm[3] = floor(vr3/vd + 0.5)
  let b0 = wd[0]
  let b1 = wd[1]
  let b2 = wd[2]
  let b3 = wd[3]
  let b4 = wd[4]
  let b5 = wd[5]
  let b6 = wd[6]
  let b7 = wd[7]
  let c0 = wm[0]
  let c1 = wm[1]
  let c2 = wm[2]
  let c3 = wm[3]
  * the first word fixes where the stream sits in the PRBS
  if w eq 0
    let start = -1
    let s = 0
    while s < 119
      let hit = 0
      let i = 0
      while i < 8
        if wd[i] eq prbs[s+i]
          let hit = hit + 1
        end
        let i = i + 1
      end
      if hit eq 8
        if start < 0
          let start = s
        end
      end
      let s = s + 1
    end
  end
  let s = start + 8*w
  let dok = 1
  let i = 0
  while i < 8
    if wd[i] ne prbs[s+i]
      let dok = 0
    end
    let i = i + 1
  end
  * retimed monitor words carry the even bits of the previous data word
  let mok = 1
  let i = 0
  while i < 4
    if wm[i] ne prbs[s-8+2*i]
      let mok = 0
    end
    let i = i + 1
  end
  let dataok = dataok + dok
  if w > 0
    let monok = monok + mok
  end
  if w eq 0
    * first bit: even decision at clkd edge s/2; last bit: odd, 62.5 ps later
    let tfirstbit = $trefv + (s/2)*125e-12 + $ddv + 30e-12
    let tlastbit = $trefv + ((s+6)/2)*125e-12 + 62.5e-12 + $ddv + 30e-12
    let lat1 = (tk - tfirstbit)/500e-12
    let lat2 = (tk - tlastbit)/500e-12
  end
  let tkp = tk*1e12
  echo "clk2g_rise_ps $&tkp data $&b0$&b1$&b2$&b3$&b4$&b5$&b6$&b7 monitor_even $&c0$&c1$&c2$&c3"
  let w = w + 1
end
echo "stream_start_bit = $&start"
echo "data_words_ok = $&dataok of 5"
echo "monitor_words_ok = $&monok of 4"
echo "latency_first_bit_clk2g_cycles = $&lat1"
echo "latency_last_bit_clk2g_cycles = $&lat2"
let case = case + 1
end

.endc
.end
