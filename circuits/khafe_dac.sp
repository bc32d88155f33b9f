* ---------------------------------------------------------------
* khafe_dac.sp    6-bit offset-trim DAC, replica-biased current steering
* ---------------------------------------------------------------
.subckt khafe_dac clk b0 b1 b2 b3 b4 b5 tp tn vdd vss

* clk is left unused: the mirror outputs cannot conduct while tp and tn
* sit at vdd in precharge, so the current already flows only in evaluation.

* ---------------------------------------------------------------
* replica bias
* ---------------------------------------------------------------
* common mode from a self-biased inverter, like the summing node
Nbiasn    vcm      vcm      vss      vss  nmos_lvt   nfin=1   l=20n  $ trip point replica
Nbiasp    vcm      vcm      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ trip point replica
* slice of the slicer input pair with its share of the tail
Nreptail  rtail    vdd      vss      vss  nmos_slvt  nfin=10  l=20n  $ tail share of the slice
Nrepin    pcoarse  vcm      rtail    vss  nmos_slvt  nfin=5   l=20n  $ 5 fins of pair current
Ndiode    pcoarse  pcoarse  vdd      vdd  pmos_lvt   nfin=4   l=20n  $ sets the unit current and so the reach
Cdecapc   pcoarse  vdd      {40f*cscale}                             $ holds the bias against kicks from tp and tn
* fine bias at one eighth of the coarse fin current
* The divider runs at eight coarse fins, so that the fine bias settles
* within two clock cycles after a code change rather than several ns.
Ndivp     ndiv     pcoarse  vdd      vdd  pmos_lvt   nfin=8   l=20n  $ eight coarse fins
Ndivn     ndiv     ndiv     vss      vss  nmos_lvt   nfin=96  l=20n  $ eight, plus mirror error
Nfinen    pfine    ndiv     vss      vss  nmos_lvt   nfin=8   l=20n  $ divide by eight
Nfinep    pfine    pfine    vdd      vdd  pmos_lvt   nfin=8   l=20n  $ eight fine fins
Cdecapf   pfine    vdd      {20f*cscale}                             $ holds the bias against kicks from tp and tn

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
* gate-switched mirrors
* ---------------------------------------------------------------
* Offset binary is used as sign (b5) and magnitude: above 32 the set low bits
* feed tp, below 32 the clear low bits feed tn, so codes 31 and 32 both give zero.
* Only one side ever carries DAC current, so mid codes leave the discharge of
* tp and tn untouched. Current into tp slows its fall, so a code above 32
* moves the trip point up.
* Each mirror gate is a NAND whose pull-down reaches the decoupled bias
* through two series passes. The pass next to the bias is switched by the
* sign alone, so the edges of the magnitude bits do not couple into it.
* bit 0
Nupa0     gp0      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b0
Nupb0     gp0      b0       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b0
Npsa0     gp0      b0       sp0      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Npsb0     sp0      b5       pfine    vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirp0    tp       gp0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ 1 fine unit
Nuna0     gn0      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b0 are low
Nunb0     gn0      nb0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b0 are low
Nnsa0     gn0      nb0      sn0      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Nnsb0     sn0      nb5      pfine    vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirn0    tn       gn0      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ 1 fine unit
* bit 1
Nupa1     gp1      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b1
Nupb1     gp1      b1       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b1
Npsa1     gp1      b1       sp1      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Npsb1     sp1      b5       pfine    vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirp1    tp       gp1      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ 2 fine units
Nuna1     gn1      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b1 are low
Nunb1     gn1      nb1      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b1 are low
Nnsa1     gn1      nb1      sn1      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Nnsb1     sn1      nb5      pfine    vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirn1    tn       gn1      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ 2 fine units
* bit 2
Nupa2     gp2      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b2
Nupb2     gp2      b2       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b2
Npsa2     gp2      b2       sp2      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Npsb2     sp2      b5       pfine    vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirp2    tp       gp2      vdd      vdd  pmos_lvt   nfin=4   l=20n  $ 4 fine units
Nuna2     gn2      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b2 are low
Nunb2     gn2      nb2      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b2 are low
Nnsa2     gn2      nb2      sn2      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Nnsb2     sn2      nb5      pfine    vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirn2    tn       gn2      vdd      vdd  pmos_lvt   nfin=4   l=20n  $ 4 fine units
* bit 3
Nupa3     gp3      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b3
Nupb3     gp3      b3       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b3
Npsa3     gp3      b3       sp3      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Npsb3     sp3      b5       pcoarse  vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirp3    tp       gp3      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ 1 coarse unit
Nuna3     gn3      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b3 are low
Nunb3     gn3      nb3      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b3 are low
Nnsa3     gn3      nb3      sn3      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Nnsb3     sn3      nb5      pcoarse  vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirn3    tn       gn3      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ 1 coarse unit
* bit 4
Nupa4     gp4      b5       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b4
Nupb4     gp4      b4       vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b4
Npsa4     gp4      b4       sp4      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Npsb4     sp4      b5       pcoarse  vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirp4    tp       gp4      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ 2 coarse units
Nuna4     gn4      nb5      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b4 are low
Nunb4     gn4      nb4      vdd      vdd  pmos_lvt   nfin=1   l=20n  $ gate off unless b5 and b4 are low
Nnsa4     gn4      nb4      sn4      vss  nmos_slvt  nfin=2   l=20n  $ low resistance to the bias
Nnsb4     sn4      nb5      pcoarse  vss  nmos_slvt  nfin=2   l=20n  $ code edges kept off the bias
Nmirn4    tn       gn4      vdd      vdd  pmos_lvt   nfin=2   l=20n  $ 2 coarse units

* ---------------------------------------------------------------
* bleeders
* ---------------------------------------------------------------
* With both series passes of a bit open, the node between them sits on
* leakage alone and the operating point fails at ff cold. 100 Mohm to the
* bias sets it and draws under a nanoampere.
Rbsp0     sp0      pfine    {100meg*rscale}
Rbsn0     sn0      pfine    {100meg*rscale}
Rbsp1     sp1      pfine    {100meg*rscale}
Rbsn1     sn1      pfine    {100meg*rscale}
Rbsp2     sp2      pfine    {100meg*rscale}
Rbsn2     sn2      pfine    {100meg*rscale}
Rbsp3     sp3      pcoarse  {100meg*rscale}
Rbsn3     sn3      pcoarse  {100meg*rscale}
Rbsp4     sp4      pcoarse  {100meg*rscale}
Rbsn4     sn4      pcoarse  {100meg*rscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_vcm     vcm      vss  {0.15f*cscale}
Cw_rtail   rtail    vss  {0.15f*cscale}
Cw_pcoarse pcoarse  vss  {0.15f*cscale}
Cw_ndiv    ndiv     vss  {0.15f*cscale}
Cw_pfine   pfine    vss  {0.15f*cscale}
Cw_nb0     nb0      vss  {0.15f*cscale}
Cw_nb1     nb1      vss  {0.15f*cscale}
Cw_nb2     nb2      vss  {0.15f*cscale}
Cw_nb3     nb3      vss  {0.15f*cscale}
Cw_nb4     nb4      vss  {0.15f*cscale}
Cw_nb5     nb5      vss  {0.15f*cscale}
Cw_gp0     gp0      vss  {0.15f*cscale}
Cw_sp0     sp0      vss  {0.15f*cscale}
Cw_gn0     gn0      vss  {0.15f*cscale}
Cw_sn0     sn0      vss  {0.15f*cscale}
Cw_gp1     gp1      vss  {0.15f*cscale}
Cw_sp1     sp1      vss  {0.15f*cscale}
Cw_gn1     gn1      vss  {0.15f*cscale}
Cw_sn1     sn1      vss  {0.15f*cscale}
Cw_gp2     gp2      vss  {0.15f*cscale}
Cw_sp2     sp2      vss  {0.15f*cscale}
Cw_gn2     gn2      vss  {0.15f*cscale}
Cw_sn2     sn2      vss  {0.15f*cscale}
Cw_gp3     gp3      vss  {0.15f*cscale}
Cw_sp3     sp3      vss  {0.15f*cscale}
Cw_gn3     gn3      vss  {0.15f*cscale}
Cw_sn3     sn3      vss  {0.15f*cscale}
Cw_gp4     gp4      vss  {0.15f*cscale}
Cw_sp4     sp4      vss  {0.15f*cscale}
Cw_gn4     gn4      vss  {0.15f*cscale}
Cw_sn4     sn4      vss  {0.15f*cscale}
.ends khafe_dac
