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
Ndiode    pbias    pbias    vdd      vdd  pmos_lvt   nfin=230 l=20n  $ sets the unit current and so the step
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
Ninvp5    nb5      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static, shared by both sides
Ninvn5    nb5      b5       vss      vss  nmos_lvt   nfin=1   l=20n  $ static, shared by both sides

* ---------------------------------------------------------------
* source-switched mirrors
* ---------------------------------------------------------------
* Offset binary is used as sign (b5) and magnitude: above 32 the set low bits
* feed tp, below 32 the clear low bits feed tn, so codes 31 and 32 both give zero.
* Only one side ever carries DAC current, so mid codes leave the discharge of
* tp and tn untouched. Current into tp slows its fall, so a code above 32
* raises the threshold.
* Every mirror gate sits on the decoupled bias and every mirror drain stays
* on tp or tn, so the load on tp and tn and the kick into the bias do not
* depend on the code. The code switches the mirror source between vdd and
* the bias, where the mirror is off. A switch at the drain would add its
* own capacitance to tp or tn and step the threshold by over 10 mV a fin.
* Every device of bit k scales with 2^k, so the bits match by fin count.
* bit 0: 1 fin a side
Nupa0     gp0      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b0
Nupb0     gp0      b0       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b0
Npsa0     gp0      b0       ap0      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npsb0     ap0      b5       vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npip0     hp0      gp0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Npin0     hp0      gp0      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Npon0     sp0      gp0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source to vdd, matches its mirror
Npof0     sp0      hp0      pbias    vdd  pmos_lvt   nfin=1   l=20n  $ source to the bias, matches its mirror
Nmirp0    tp       pbias    sp0      vdd  pmos_lvt   nfin=1   l=20n  $ 1 unit
Nuna0     gn0      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b0 are low
Nunb0     gn0      nb0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b0 are low
Nnsa0     gn0      nb0      an0      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnsb0     an0      nb5      vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnip0     hn0      gn0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Nnin0     hn0      gn0      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Nnon0     sn0      gn0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source to vdd, matches its mirror
Nnof0     sn0      hn0      pbias    vdd  pmos_lvt   nfin=1   l=20n  $ source to the bias, matches its mirror
Nmirn0    tn       pbias    sn0      vdd  pmos_lvt   nfin=1   l=20n  $ 1 unit
* bit 1: 2 fins a side
Nupa1     gp1      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b1
Nupb1     gp1      b1       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b1
Npsa1     gp1      b1       ap1      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npsb1     ap1      b5       vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npip1     hp1      gp1      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Npin1     hp1      gp1      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Npon1     sp1      gp1      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ source to vdd, matches its mirror
Npof1     sp1      hp1      pbias    vdd  pmos_lvt   nfin=2   l=20n  $ source to the bias, matches its mirror
Nmirp1    tp       pbias    sp1      vdd  pmos_lvt   nfin=2   l=20n  $ 2 units
Nuna1     gn1      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b1 are low
Nunb1     gn1      nb1      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b1 are low
Nnsa1     gn1      nb1      an1      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnsb1     an1      nb5      vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnip1     hn1      gn1      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Nnin1     hn1      gn1      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Nnon1     sn1      gn1      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ source to vdd, matches its mirror
Nnof1     sn1      hn1      pbias    vdd  pmos_lvt   nfin=2   l=20n  $ source to the bias, matches its mirror
Nmirn1    tn       pbias    sn1      vdd  pmos_lvt   nfin=2   l=20n  $ 2 units
* bit 2: 4 fins a side
Nupa2     gp2      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b2
Nupb2     gp2      b2       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b2
Npsa2     gp2      b2       ap2      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npsb2     ap2      b5       vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npip2     hp2      gp2      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Npin2     hp2      gp2      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Npon2     sp2      gp2      vdd      vdd  pmos_lvt   nfin=4   l=20n  $ source to vdd, matches its mirror
Npof2     sp2      hp2      pbias    vdd  pmos_lvt   nfin=4   l=20n  $ source to the bias, matches its mirror
Nmirp2    tp       pbias    sp2      vdd  pmos_lvt   nfin=4   l=20n  $ 4 units
Nuna2     gn2      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b2 are low
Nunb2     gn2      nb2      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b2 are low
Nnsa2     gn2      nb2      an2      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnsb2     an2      nb5      vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnip2     hn2      gn2      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Nnin2     hn2      gn2      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Nnon2     sn2      gn2      vdd      vdd  pmos_lvt   nfin=4   l=20n  $ source to vdd, matches its mirror
Nnof2     sn2      hn2      pbias    vdd  pmos_lvt   nfin=4   l=20n  $ source to the bias, matches its mirror
Nmirn2    tn       pbias    sn2      vdd  pmos_lvt   nfin=4   l=20n  $ 4 units
* bit 3: 8 fins a side
Nupa3     gp3      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b3
Nupb3     gp3      b3       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b3
Npsa3     gp3      b3       ap3      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npsb3     ap3      b5       vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npip3     hp3      gp3      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Npin3     hp3      gp3      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Npon3     sp3      gp3      vdd      vdd  pmos_lvt   nfin=8   l=20n  $ source to vdd, matches its mirror
Npof3     sp3      hp3      pbias    vdd  pmos_lvt   nfin=8   l=20n  $ source to the bias, matches its mirror
Nmirp3    tp       pbias    sp3      vdd  pmos_lvt   nfin=8   l=20n  $ 8 units
Nuna3     gn3      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b3 are low
Nunb3     gn3      nb3      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b3 are low
Nnsa3     gn3      nb3      an3      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnsb3     an3      nb5      vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnip3     hn3      gn3      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Nnin3     hn3      gn3      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Nnon3     sn3      gn3      vdd      vdd  pmos_lvt   nfin=8   l=20n  $ source to vdd, matches its mirror
Nnof3     sn3      hn3      pbias    vdd  pmos_lvt   nfin=8   l=20n  $ source to the bias, matches its mirror
Nmirn3    tn       pbias    sn3      vdd  pmos_lvt   nfin=8   l=20n  $ 8 units
* bit 4: 16 fins a side
Nupa4     gp4      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b4
Nupb4     gp4      b4       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b4
Npsa4     gp4      b4       ap4      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npsb4     ap4      b5       vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Npip4     hp4      gp4      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Npin4     hp4      gp4      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Npon4     sp4      gp4      vdd      vdd  pmos_lvt   nfin=16  l=20n  $ source to vdd, matches its mirror
Npof4     sp4      hp4      pbias    vdd  pmos_lvt   nfin=16  l=20n  $ source to the bias, matches its mirror
Nmirp4    tp       pbias    sp4      vdd  pmos_lvt   nfin=16  l=20n  $ 16 units
Nuna4     gn4      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b4 are low
Nunb4     gn4      nb4      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ source off unless b5 and b4 are low
Nnsa4     gn4      nb4      an4      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnsb4     an4      nb5      vss      vss  nmos_lvt   nfin=1   l=20n  $ static NAND pull-down
Nnip4     hn4      gn4      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ static
Nnin4     hn4      gn4      vss      vss  nmos_lvt   nfin=1   l=20n  $ static
Nnon4     sn4      gn4      vdd      vdd  pmos_lvt   nfin=16  l=20n  $ source to vdd, matches its mirror
Nnof4     sn4      hn4      pbias    vdd  pmos_lvt   nfin=16  l=20n  $ source to the bias, matches its mirror
Nmirn4    tn       pbias    sn4      vdd  pmos_lvt   nfin=16  l=20n  $ 16 units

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
Cw_gp0     gp0      vss  {0.15f*cscale}
Cw_ap0     ap0      vss  {0.15f*cscale}
Cw_hp0     hp0      vss  {0.15f*cscale}
Cw_gn0     gn0      vss  {0.15f*cscale}
Cw_an0     an0      vss  {0.15f*cscale}
Cw_hn0     hn0      vss  {0.15f*cscale}
Cw_gp1     gp1      vss  {0.15f*cscale}
Cw_ap1     ap1      vss  {0.15f*cscale}
Cw_hp1     hp1      vss  {0.15f*cscale}
Cw_gn1     gn1      vss  {0.15f*cscale}
Cw_an1     an1      vss  {0.15f*cscale}
Cw_hn1     hn1      vss  {0.15f*cscale}
Cw_gp2     gp2      vss  {0.15f*cscale}
Cw_ap2     ap2      vss  {0.15f*cscale}
Cw_hp2     hp2      vss  {0.15f*cscale}
Cw_gn2     gn2      vss  {0.15f*cscale}
Cw_an2     an2      vss  {0.15f*cscale}
Cw_hn2     hn2      vss  {0.15f*cscale}
Cw_gp3     gp3      vss  {0.15f*cscale}
Cw_ap3     ap3      vss  {0.15f*cscale}
Cw_hp3     hp3      vss  {0.15f*cscale}
Cw_gn3     gn3      vss  {0.15f*cscale}
Cw_an3     an3      vss  {0.15f*cscale}
Cw_hn3     hn3      vss  {0.15f*cscale}
Cw_gp4     gp4      vss  {0.15f*cscale}
Cw_ap4     ap4      vss  {0.15f*cscale}
Cw_hp4     hp4      vss  {0.15f*cscale}
Cw_gn4     gn4      vss  {0.15f*cscale}
Cw_an4     an4      vss  {0.15f*cscale}
Cw_hn4     hn4      vss  {0.15f*cscale}
Cw_sp0     sp0      vss  {0.15f*cscale}
Cw_sn0     sn0      vss  {0.15f*cscale}
Cw_sp1     sp1      vss  {0.3f*cscale}
Cw_sn1     sn1      vss  {0.3f*cscale}
Cw_sp2     sp2      vss  {0.6f*cscale}
Cw_sn2     sn2      vss  {0.6f*cscale}
Cw_sp3     sp3      vss  {1.2f*cscale}
Cw_sn3     sn3      vss  {1.2f*cscale}
Cw_sp4     sp4      vss  {2.4f*cscale}
Cw_sn4     sn4      vss  {2.4f*cscale}
.ends khafe_vth
