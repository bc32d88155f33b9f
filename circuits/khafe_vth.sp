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
Nbiasn    vcm      vcm      vss           vss  nmos_lvt   nfin=1   l=20n  $ trip point replica
Nbiasp    vcm      vcm      vdd           vdd  pmos_lvt   nfin=1   l=20n  $ trip point replica
* slice of the slicer input pair with its share of the tail
Nreptail  rtail    vdd      vss           vss  nmos_slvt  nfin=16  l=20n  $ tail share of the slice
Nrepin    pcoarse  vcm      rtail         vss  nmos_slvt  nfin=8   l=20n  $ 8 fins of pair current
Ndiode    pcoarse  pcoarse  vdd           vdd  pmos_lvt   nfin=8   l=20n  $ sets the unit current and so the step
Cdecapc   pcoarse  vdd      {40f*cscale}                                  $ holds the bias against kicks from tp and tn
* fine bias at one eighth of the coarse fin current
Ndivp     ndiv     pcoarse  vdd           vdd  pmos_lvt   nfin=1   l=20n  $ one coarse fin
Ndivn     ndiv     ndiv     vss           vss  nmos_lvt   nfin=12  l=20n  $ eight, plus mirror error
Nfinen    pfine    ndiv     vss           vss  nmos_lvt   nfin=1   l=20n  $ divide by eight
Nfinep    pfine    pfine    vdd           vdd  pmos_lvt   nfin=1   l=20n  $ one fine fin
Cdecapf   pfine    vdd      {40f*cscale}                                  $ holds the bias against kicks from tp and tn

* ---------------------------------------------------------------
* sign and magnitude decoder
* ---------------------------------------------------------------
* Offset binary is used as sign (b5) and magnitude: above 32 the set low bits
* feed tp, below 32 the clear low bits feed tn, so codes 31 and 32 both give zero.
* Only one side ever carries DAC current, so mid codes leave the discharge of
* tp and tn untouched.
* current into tp slows its fall, so a code above 32 raises the threshold
* bit 0: onp0 = b5 and b0, onn0 = not b5 and not b0
Nndpa0    offp0    b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndpb0    offp0    b0       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndna0    offp0    b5       xp0           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nndnb0    xp0      b0       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nivpp0    onp0     offp0    vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivpn0    onp0     offp0    vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
Nnrpa0    xn0      b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrpb0    onn0     b0       xn0           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrna0    onn0     b5       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nnrnb0    onn0     b0       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nivnp0    offn0    onn0     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivnn0    offn0    onn0     vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
* bit 1: onp1 = b5 and b1, onn1 = not b5 and not b1
Nndpa1    offp1    b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndpb1    offp1    b1       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndna1    offp1    b5       xp1           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nndnb1    xp1      b1       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nivpp1    onp1     offp1    vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivpn1    onp1     offp1    vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
Nnrpa1    xn1      b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrpb1    onn1     b1       xn1           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrna1    onn1     b5       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nnrnb1    onn1     b1       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nivnp1    offn1    onn1     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivnn1    offn1    onn1     vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
* bit 2: onp2 = b5 and b2, onn2 = not b5 and not b2
Nndpa2    offp2    b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndpb2    offp2    b2       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndna2    offp2    b5       xp2           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nndnb2    xp2      b2       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nivpp2    onp2     offp2    vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivpn2    onp2     offp2    vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
Nnrpa2    xn2      b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrpb2    onn2     b2       xn2           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrna2    onn2     b5       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nnrnb2    onn2     b2       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nivnp2    offn2    onn2     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivnn2    offn2    onn2     vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
* bit 3: onp3 = b5 and b3, onn3 = not b5 and not b3
Nndpa3    offp3    b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndpb3    offp3    b3       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndna3    offp3    b5       xp3           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nndnb3    xp3      b3       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nivpp3    onp3     offp3    vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivpn3    onp3     offp3    vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
Nnrpa3    xn3      b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrpb3    onn3     b3       xn3           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrna3    onn3     b5       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nnrnb3    onn3     b3       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nivnp3    offn3    onn3     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivnn3    offn3    onn3     vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
* bit 4: onp4 = b5 and b4, onn4 = not b5 and not b4
Nndpa4    offp4    b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndpb4    offp4    b4       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nand
Nndna4    offp4    b5       xp4           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nndnb4    xp4      b4       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nand
Nivpp4    onp4     offp4    vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivpn4    onp4     offp4    vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter
Nnrpa4    xn4      b5       vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrpb4    onn4     b4       xn4           vdd  pmos_lvt   nfin=1   l=20n  $ static nor
Nnrna4    onn4     b5       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nnrnb4    onn4     b4       vss           vss  nmos_lvt   nfin=1   l=20n  $ static nor
Nivnp4    offn4    onn4     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ static inverter
Nivnn4    offn4    onn4     vss           vss  nmos_lvt   nfin=1   l=20n  $ static inverter

* ---------------------------------------------------------------
* gate-switched mirrors
* ---------------------------------------------------------------
* Both halves of every bit stay on tp and tn and only their gates switch, so the
* capacitance at the integrating nodes does not depend on the code. Switching the
* sources instead leaves floating source nets that tp and tn charge and discharge.
* An on gate reaches the decoupled bias through a transmission gate, so the kick
* from tp and tn does not linger on it into the next decision.
* bit 0
Ntgpp0    gp0      offp0    pfine         vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgpn0    gp0      onp0     pfine         vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupp0     gp0      onp0     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirp0    tp       gp0      vdd           vdd  pmos_lvt   nfin=1   l=20n  $ 1 fine unit
Ntgnp0    gn0      offn0    pfine         vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgnn0    gn0      onn0     pfine         vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupn0     gn0      onn0     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirn0    tn       gn0      vdd           vdd  pmos_lvt   nfin=1   l=20n  $ 1 fine unit
* bit 1
Ntgpp1    gp1      offp1    pfine         vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgpn1    gp1      onp1     pfine         vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupp1     gp1      onp1     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirp1    tp       gp1      vdd           vdd  pmos_lvt   nfin=2   l=20n  $ 2 fine units
Ntgnp1    gn1      offn1    pfine         vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgnn1    gn1      onn1     pfine         vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupn1     gn1      onn1     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirn1    tn       gn1      vdd           vdd  pmos_lvt   nfin=2   l=20n  $ 2 fine units
* bit 2
Ntgpp2    gp2      offp2    pfine         vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgpn2    gp2      onp2     pfine         vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupp2     gp2      onp2     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirp2    tp       gp2      vdd           vdd  pmos_lvt   nfin=4   l=20n  $ 4 fine units
Ntgnp2    gn2      offn2    pfine         vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgnn2    gn2      onn2     pfine         vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupn2     gn2      onn2     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirn2    tn       gn2      vdd           vdd  pmos_lvt   nfin=4   l=20n  $ 4 fine units
* bit 3
Ntgpp3    gp3      offp3    pcoarse       vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgpn3    gp3      onp3     pcoarse       vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupp3     gp3      onp3     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirp3    tp       gp3      vdd           vdd  pmos_lvt   nfin=1   l=20n  $ 1 coarse unit
Ntgnp3    gn3      offn3    pcoarse       vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgnn3    gn3      onn3     pcoarse       vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupn3     gn3      onn3     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirn3    tn       gn3      vdd           vdd  pmos_lvt   nfin=1   l=20n  $ 1 coarse unit
* bit 4
Ntgpp4    gp4      offp4    pcoarse       vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgpn4    gp4      onp4     pcoarse       vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupp4     gp4      onp4     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirp4    tp       gp4      vdd           vdd  pmos_lvt   nfin=2   l=20n  $ 2 coarse units
Ntgnp4    gn4      offn4    pcoarse       vdd  pmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Ntgnn4    gn4      onn4     pcoarse       vss  nmos_lvt   nfin=2   l=20n  $ low resistance to the bias
Nupn4     gn4      onn4     vdd           vdd  pmos_lvt   nfin=1   l=20n  $ gate off, static
Nmirn4    tn       gn4      vdd           vdd  pmos_lvt   nfin=2   l=20n  $ 2 coarse units

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_vcm      vcm      vss  {0.15f*cscale}
Cw_rtail    rtail    vss  {0.15f*cscale}
Cw_pcoarse  pcoarse  vss  {0.15f*cscale}
Cw_ndiv     ndiv     vss  {0.15f*cscale}
Cw_pfine    pfine    vss  {0.15f*cscale}
Cw_offp0    offp0    vss  {0.15f*cscale}
Cw_xp0      xp0      vss  {0.15f*cscale}
Cw_onp0     onp0     vss  {0.15f*cscale}
Cw_xn0      xn0      vss  {0.15f*cscale}
Cw_onn0     onn0     vss  {0.15f*cscale}
Cw_offn0    offn0    vss  {0.15f*cscale}
Cw_gp0      gp0      vss  {0.15f*cscale}
Cw_gn0      gn0      vss  {0.15f*cscale}
Cw_offp1    offp1    vss  {0.15f*cscale}
Cw_xp1      xp1      vss  {0.15f*cscale}
Cw_onp1     onp1     vss  {0.15f*cscale}
Cw_xn1      xn1      vss  {0.15f*cscale}
Cw_onn1     onn1     vss  {0.15f*cscale}
Cw_offn1    offn1    vss  {0.15f*cscale}
Cw_gp1      gp1      vss  {0.15f*cscale}
Cw_gn1      gn1      vss  {0.15f*cscale}
Cw_offp2    offp2    vss  {0.15f*cscale}
Cw_xp2      xp2      vss  {0.15f*cscale}
Cw_onp2     onp2     vss  {0.15f*cscale}
Cw_xn2      xn2      vss  {0.15f*cscale}
Cw_onn2     onn2     vss  {0.15f*cscale}
Cw_offn2    offn2    vss  {0.15f*cscale}
Cw_gp2      gp2      vss  {0.15f*cscale}
Cw_gn2      gn2      vss  {0.15f*cscale}
Cw_offp3    offp3    vss  {0.15f*cscale}
Cw_xp3      xp3      vss  {0.15f*cscale}
Cw_onp3     onp3     vss  {0.15f*cscale}
Cw_xn3      xn3      vss  {0.15f*cscale}
Cw_onn3     onn3     vss  {0.15f*cscale}
Cw_offn3    offn3    vss  {0.15f*cscale}
Cw_gp3      gp3      vss  {0.15f*cscale}
Cw_gn3      gn3      vss  {0.15f*cscale}
Cw_offp4    offp4    vss  {0.15f*cscale}
Cw_xp4      xp4      vss  {0.15f*cscale}
Cw_onp4     onp4     vss  {0.15f*cscale}
Cw_xn4      xn4      vss  {0.15f*cscale}
Cw_onn4     onn4     vss  {0.15f*cscale}
Cw_offn4    offn4    vss  {0.15f*cscale}
Cw_gp4      gp4      vss  {0.15f*cscale}
Cw_gn4      gn4      vss  {0.15f*cscale}
.ends khafe_vth
