* ---------------------------------------------------------------
* khafe_channel.sp    Host-to-module RLGC ladder with receiver pads
* ---------------------------------------------------------------
* Values do not follow rscale or cscale: the channel is the bench's
* environment, so it loses the same at every corner.

* ---------------------------------------------------------------
* 10 ps cell
* ---------------------------------------------------------------
* Two 5 ps L-C segments carry the line; one skin pair and one
* dielectric branch follow. Cells alternate between band 1 (skin
* corner 1 GHz, dielectric corner 3 GHz) and band 2 (8 GHz, 25 GHz)
* so that two neighbours give the full frequency shape with one
* branch of each kind per cell, which halves the transient cost.
.subckt khafe_channel_cell a b vss z=50 loss=1 band=1
.param seg = 5p
.param rs  = {band == 1 ? 3.56*loss  : 3.46*loss}
.param ls  = {band == 1 ? 566p*loss  : 68.9p*loss}
.param rg  = {band == 1 ? 560/loss   : 154/loss}
.param cg  = {band == 1 ? 94.7f*loss : 41.5f*loss}
* line segments
L1    a    n1    {z*seg}
C1    n1   vss   {seg/z}
L2    n1   n2    {z*seg}
C2    n2   vss   {seg/z}
* skin pair and dc resistance
Rs    n2   n3    {rs}
Ls    n2   n3    {ls}
Rdc   n3   b     {0.1*loss}
* dielectric branch
Rg    b    n4    {rg}
Cg    n4   vss   {cg}
.ends

* ---------------------------------------------------------------
* 40 ps span of trace
* ---------------------------------------------------------------
.subckt khafe_channel_span a b vss
X1    a    m1    vss   khafe_channel_cell band=1
X2    m1   m2    vss   khafe_channel_cell band=2
X3    m2   m3    vss   khafe_channel_cell band=1
X4    m3   b     vss   khafe_channel_cell band=2
.ends

* ---------------------------------------------------------------
* one side
* ---------------------------------------------------------------
.subckt khafe_channel_side a b vss
* host trace 200 ps
Xh1   a    h1    vss   khafe_channel_span
Xh2   h1   h2    vss   khafe_channel_span
Xh3   h2   h3    vss   khafe_channel_span
Xh4   h3   h4    vss   khafe_channel_span
Xh5   h4   h5    vss   khafe_channel_span
* edge connector 20 ps at 45 ohm
Xc1   h5   c1    vss   khafe_channel_cell z=45 loss=0.5 band=1
Xc2   c1   c2    vss   khafe_channel_cell z=45 loss=0.5 band=2
* module trace 80 ps
Xm1   c2   m1    vss   khafe_channel_span
Xm2   m1   b     vss   khafe_channel_span
* receiver pad and esd
Cpad  b    vss   150f
.ends

* ---------------------------------------------------------------
* differential channel
* ---------------------------------------------------------------
.subckt khafe_channel ip in op on vss
Xp    ip   op    vss   khafe_channel_side
Xn    in   on    vss   khafe_channel_side
.ends
