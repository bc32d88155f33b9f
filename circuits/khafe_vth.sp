* ---------------------------------------------------------------
* khafe_vth.sp    6-bit monitor threshold DAC, replica-biased
* ---------------------------------------------------------------
.subckt khafe_vth clk b0 b1 b2 b3 b4 b5 tp tn vdd vss

* clk is left unused: the mirror outputs cannot conduct while tp and tn
* sit at vdd in precharge, so the current already flows only in evaluation.

* ---------------------------------------------------------------
* replica bias
* ---------------------------------------------------------------
* common mode from a self-biased inverter, like the summing node
Nbiasn    vcm      vcm      vss      vss  nmos_lvt   nfin=1   l=20n  $ trip point replica
Nbiasp    vcm      vcm      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ trip point replica
* slice of the slicer input pair with its share of the tail
Nreptail  rtail    vdd      vss      vss  nmos_slvt  nfin=32  l=20n  $ tail share of the slice
Nrepin    pbias    vcm      rtail    vss  nmos_slvt  nfin=16  l=20n  $ 16 fins of pair current
Ndiode    pbias    pbias    vdd      vdd  pmos_lvt   nfin=210 l=20n  $ sets the unit current and so the step
Cdecap    pbias    vdd      {80f*cscale}                             $ holds the bias against kicks from tp and tn

* ---------------------------------------------------------------
* code inverters
* ---------------------------------------------------------------
Ninvp0    nb0      b0       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvn0    nb0      b0       vss      vss  nmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvp1    nb1      b1       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvn1    nb1      b1       vss      vss  nmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvp2    nb2      b2       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvn2    nb2      b2       vss      vss  nmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvp3    nb3      b3       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvn3    nb3      b3       vss      vss  nmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvp4    nb4      b4       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvn4    nb4      b4       vss      vss  nmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvp5    nb5      b5       vdd      vdd  pmos_lvt   nfin=4   l=20n  $ drives the sign switches of every bit
Ninvn5    nb5      b5       vss      vss  nmos_lvt   nfin=4   l=20n  $ drives the sign switches of every bit

* ---------------------------------------------------------------
* source-switched mirrors
* ---------------------------------------------------------------
* Offset binary is used as sign (b5) and magnitude: above 32 the set low bits
* feed tp, below 32 the clear low bits feed tn, so codes 31 and 32 both give zero.
* Only one side ever carries DAC current, so mid codes leave the discharge of
* tp and tn untouched. Current into tp slows its fall, so a code above 32
* raises the threshold.
* Every mirror gate sits on the decoupled bias and every mirror drain stays
* on tp or tn, so neither the load on tp and tn nor the coupling of their
* swing into the bias changes with the code. The code switches the mirror
* source between vdd, through two series devices, and the bias, where the
* mirror is off. A switch at the drain would add its own capacitance to tp
* or tn and step the threshold by over 10 mV a fin.
* Every device and local wire of bit k scales with 2^k, so the bits match
* by fin count.
* bit 0: 1 fin a side
Npona0    pm0      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source to vdd on the sign
Nponb0    sp0      nb0      pm0      vdd  pmos_lvt   nfin=1   l=20n  $ and on the bit
Npofa0    sp0      b5       pbias    vdd  pmos_lvt   nfin=1   l=20n  $ source to the bias off the sign
Npofb0    sp0      b0       pbias    vdd  pmos_lvt   nfin=1   l=20n  $ or off the bit
Nmirp0    tp       pbias    sp0      vdd  pmos_lvt   nfin=1   l=20n  $ 1 unit
Nnona0    nm0      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source to vdd on the sign
Nnonb0    sn0      b0       nm0      vdd  pmos_lvt   nfin=1   l=20n  $ and on the bit
Nnofa0    sn0      nb5      pbias    vdd  pmos_lvt   nfin=1   l=20n  $ source to the bias off the sign
Nnofb0    sn0      nb0      pbias    vdd  pmos_lvt   nfin=1   l=20n  $ or off the bit
Nmirn0    tn       pbias    sn0      vdd  pmos_lvt   nfin=1   l=20n  $ 1 unit
* bit 1: 2 fins a side
Npona1    pm1      nb5      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ source to vdd on the sign
Nponb1    sp1      nb1      pm1      vdd  pmos_lvt   nfin=2   l=20n  $ and on the bit
Npofa1    sp1      b5       pbias    vdd  pmos_lvt   nfin=2   l=20n  $ source to the bias off the sign
Npofb1    sp1      b1       pbias    vdd  pmos_lvt   nfin=2   l=20n  $ or off the bit
Nmirp1    tp       pbias    sp1      vdd  pmos_lvt   nfin=2   l=20n  $ 2 units
Nnona1    nm1      b5       vdd      vdd  pmos_lvt   nfin=2   l=20n  $ source to vdd on the sign
Nnonb1    sn1      b1       nm1      vdd  pmos_lvt   nfin=2   l=20n  $ and on the bit
Nnofa1    sn1      nb5      pbias    vdd  pmos_lvt   nfin=2   l=20n  $ source to the bias off the sign
Nnofb1    sn1      nb1      pbias    vdd  pmos_lvt   nfin=2   l=20n  $ or off the bit
Nmirn1    tn       pbias    sn1      vdd  pmos_lvt   nfin=2   l=20n  $ 2 units
* bit 2: 4 fins a side
Npona2    pm2      nb5      vdd      vdd  pmos_lvt   nfin=4   l=20n  $ source to vdd on the sign
Nponb2    sp2      nb2      pm2      vdd  pmos_lvt   nfin=4   l=20n  $ and on the bit
Npofa2    sp2      b5       pbias    vdd  pmos_lvt   nfin=4   l=20n  $ source to the bias off the sign
Npofb2    sp2      b2       pbias    vdd  pmos_lvt   nfin=4   l=20n  $ or off the bit
Nmirp2    tp       pbias    sp2      vdd  pmos_lvt   nfin=4   l=20n  $ 4 units
Nnona2    nm2      b5       vdd      vdd  pmos_lvt   nfin=4   l=20n  $ source to vdd on the sign
Nnonb2    sn2      b2       nm2      vdd  pmos_lvt   nfin=4   l=20n  $ and on the bit
Nnofa2    sn2      nb5      pbias    vdd  pmos_lvt   nfin=4   l=20n  $ source to the bias off the sign
Nnofb2    sn2      nb2      pbias    vdd  pmos_lvt   nfin=4   l=20n  $ or off the bit
Nmirn2    tn       pbias    sn2      vdd  pmos_lvt   nfin=4   l=20n  $ 4 units
* bit 3: 8 fins a side
Npona3    pm3      nb5      vdd      vdd  pmos_lvt   nfin=8   l=20n  $ source to vdd on the sign
Nponb3    sp3      nb3      pm3      vdd  pmos_lvt   nfin=8   l=20n  $ and on the bit
Npofa3    sp3      b5       pbias    vdd  pmos_lvt   nfin=8   l=20n  $ source to the bias off the sign
Npofb3    sp3      b3       pbias    vdd  pmos_lvt   nfin=8   l=20n  $ or off the bit
Nmirp3    tp       pbias    sp3      vdd  pmos_lvt   nfin=8   l=20n  $ 8 units
Nnona3    nm3      b5       vdd      vdd  pmos_lvt   nfin=8   l=20n  $ source to vdd on the sign
Nnonb3    sn3      b3       nm3      vdd  pmos_lvt   nfin=8   l=20n  $ and on the bit
Nnofa3    sn3      nb5      pbias    vdd  pmos_lvt   nfin=8   l=20n  $ source to the bias off the sign
Nnofb3    sn3      nb3      pbias    vdd  pmos_lvt   nfin=8   l=20n  $ or off the bit
Nmirn3    tn       pbias    sn3      vdd  pmos_lvt   nfin=8   l=20n  $ 8 units
* bit 4: 16 fins a side
Npona4    pm4      nb5      vdd      vdd  pmos_lvt   nfin=16  l=20n  $ source to vdd on the sign
Nponb4    sp4      nb4      pm4      vdd  pmos_lvt   nfin=16  l=20n  $ and on the bit
Npofa4    sp4      b5       pbias    vdd  pmos_lvt   nfin=16  l=20n  $ source to the bias off the sign
Npofb4    sp4      b4       pbias    vdd  pmos_lvt   nfin=16  l=20n  $ or off the bit
Nmirp4    tp       pbias    sp4      vdd  pmos_lvt   nfin=16  l=20n  $ 16 units
Nnona4    nm4      b5       vdd      vdd  pmos_lvt   nfin=16  l=20n  $ source to vdd on the sign
Nnonb4    sn4      b4       nm4      vdd  pmos_lvt   nfin=16  l=20n  $ and on the bit
Nnofa4    sn4      nb5      pbias    vdd  pmos_lvt   nfin=16  l=20n  $ source to the bias off the sign
Nnofb4    sn4      nb4      pbias    vdd  pmos_lvt   nfin=16  l=20n  $ or off the bit
Nmirn4    tn       pbias    sn4      vdd  pmos_lvt   nfin=16  l=20n  $ 16 units

* ---------------------------------------------------------------
* bleeders
* ---------------------------------------------------------------
* With both series devices of an on path open, the node between them sits
* on leakage alone. 100 Mohm to vdd sets it and draws under a nanoampere.
Rbpm0     pm0      vdd      {100meg*rscale}
Rbnm0     nm0      vdd      {100meg*rscale}
Rbpm1     pm1      vdd      {100meg*rscale}
Rbnm1     nm1      vdd      {100meg*rscale}
Rbpm2     pm2      vdd      {100meg*rscale}
Rbnm2     nm2      vdd      {100meg*rscale}
Rbpm3     pm3      vdd      {100meg*rscale}
Rbnm3     nm3      vdd      {100meg*rscale}
Rbpm4     pm4      vdd      {100meg*rscale}
Rbnm4     nm4      vdd      {100meg*rscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_vcm     vcm      vss  {0.15f*cscale}
Cw_rtail   rtail    vss  {0.15f*cscale}
Cw_pbias   pbias    vss  {0.15f*cscale}
Cw_nb0     nb0      vss  {0.15f*cscale}
Cw_nb1     nb1      vss  {0.15f*cscale}
Cw_nb2     nb2      vss  {0.15f*cscale}
Cw_nb3     nb3      vss  {0.15f*cscale}
Cw_nb4     nb4      vss  {0.15f*cscale}
Cw_nb5     nb5      vss  {0.15f*cscale}
Cw_pm0     pm0      vss  {0.15f*cscale}
Cw_sp0     sp0      vss  {0.15f*cscale}
Cw_nm0     nm0      vss  {0.15f*cscale}
Cw_sn0     sn0      vss  {0.15f*cscale}
Cw_pm1     pm1      vss  {0.3f*cscale}
Cw_sp1     sp1      vss  {0.3f*cscale}
Cw_nm1     nm1      vss  {0.3f*cscale}
Cw_sn1     sn1      vss  {0.3f*cscale}
Cw_pm2     pm2      vss  {0.6f*cscale}
Cw_sp2     sp2      vss  {0.6f*cscale}
Cw_nm2     nm2      vss  {0.6f*cscale}
Cw_sn2     sn2      vss  {0.6f*cscale}
Cw_pm3     pm3      vss  {1.2f*cscale}
Cw_sp3     sp3      vss  {1.2f*cscale}
Cw_nm3     nm3      vss  {1.2f*cscale}
Cw_sn3     sn3      vss  {1.2f*cscale}
Cw_pm4     pm4      vss  {2.4f*cscale}
Cw_sp4     sp4      vss  {2.4f*cscale}
Cw_nm4     nm4      vss  {2.4f*cscale}
Cw_sn4     sn4      vss  {2.4f*cscale}
.ends khafe_vth
