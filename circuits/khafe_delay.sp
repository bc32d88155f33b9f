* ---------------------------------------------------------------
* khafe_delay.sp    Pade-inspired tap delay with feedback buffer
* ---------------------------------------------------------------

.subckt khafe_delay ap an yp yn
+ d0 d0b d1 d1b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b vdd vss

* ---------------------------------------------------------------
* Pade section, positive half
* ---------------------------------------------------------------
* The load is matched to the Gm inverter to keep the section linear. The
* extra conductance that keeps it all-pass under load is Ri, below.
Ngpn        sp    ap    vss   vss   nmos_lvt  nfin=5        l=20n       $ Gm, sets tau with the feed-through C
Ngpp        sp    ap    vdd   vdd   pmos_lvt  nfin=5        l=20n       $ Gm, sets tau with the feed-through C
Nlpn        sp    sp    vss   vss   nmos_lvt  nfin=5        l=20n       $ matched to the Gm inverter
Nlpp        sp    sp    vdd   vdd   pmos_lvt  nfin=5        l=20n       $ matched to the Gm inverter

* feed-through capacitors
* The fixed part is small, so that code 0 reaches the short 8 GHz phase
* delays where the taps equalise best at ss. The 1 GHz group delay bends
* over as it grows, so the segments grow with the code and every step
* stays near the same size at ss.
Cfp         ap    sp    {4.0f*cscale}
Cp0         sp    mp0   {0.9f*cscale}
Cp1         sp    mp1   {1.8f*cscale}
Cp2         sp    mp2   {3.63f*cscale}
Cp3         sp    mp3   {3.67f*cscale}
Cp4         sp    mp4   {3.72f*cscale}
Cp5         sp    mp5   {4.56f*cscale}
Cp6         sp    mp6   {4.67f*cscale}
Cp7         sp    mp7   {4.84f*cscale}
Cp8         sp    mp8   {6.32f*cscale}

* transmission gates, about 1.8 fins a fF
Nsp0n       mp0   d0    ap    vss   nmos_slvt nfin=2        l=20n
Nsp0p       mp0   d0b   ap    vdd   pmos_slvt nfin=2        l=20n
Nsp1n       mp1   d1    ap    vss   nmos_slvt nfin=3        l=20n
Nsp1p       mp1   d1b   ap    vdd   pmos_slvt nfin=3        l=20n
Nsp2n       mp2   t1    ap    vss   nmos_slvt nfin=7        l=20n
Nsp2p       mp2   t1b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp3n       mp3   t2    ap    vss   nmos_slvt nfin=7        l=20n
Nsp3p       mp3   t2b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp4n       mp4   t3    ap    vss   nmos_slvt nfin=7        l=20n
Nsp4p       mp4   t3b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp5n       mp5   t4    ap    vss   nmos_slvt nfin=8        l=20n
Nsp5p       mp5   t4b   ap    vdd   pmos_slvt nfin=8        l=20n
Nsp6n       mp6   t5    ap    vss   nmos_slvt nfin=8        l=20n
Nsp6p       mp6   t5b   ap    vdd   pmos_slvt nfin=8        l=20n
Nsp7n       mp7   t6    ap    vss   nmos_slvt nfin=9        l=20n
Nsp7p       mp7   t6b   ap    vdd   pmos_slvt nfin=9        l=20n
Nsp8n       mp8   t7    ap    vss   nmos_slvt nfin=11       l=20n
Nsp8p       mp8   t7b   ap    vdd   pmos_slvt nfin=11       l=20n

* extra low-order capacitors from segments 3 and 6 upwards
* Each sits behind two gates in series, a segment gate and a low-order
* gate, so the two low-order steps grow with the segments above them.
Cp9         sp    mp9   {0.25f*cscale}
Cp10        sp    mp10  {0.5f*cscale}
Cp11        sp    mp11  {0.4f*cscale}
Cp12        sp    mp12  {0.8f*cscale}
Nsp9an      mp9   t3    kp9   vss   nmos_slvt nfin=2        l=20n       $ smallest gates, two in series
Nsp9ap      mp9   t3b   kp9   vdd   pmos_slvt nfin=2        l=20n
Nsp9bn      kp9   d0    ap    vss   nmos_slvt nfin=2        l=20n
Nsp9bp      kp9   d0b   ap    vdd   pmos_slvt nfin=2        l=20n
Nsp10an     mp10  t3    kp10  vss   nmos_slvt nfin=2        l=20n
Nsp10ap     mp10  t3b   kp10  vdd   pmos_slvt nfin=2        l=20n
Nsp10bn     kp10  d1    ap    vss   nmos_slvt nfin=2        l=20n
Nsp10bp     kp10  d1b   ap    vdd   pmos_slvt nfin=2        l=20n
Nsp11an     mp11  t6    kp11  vss   nmos_slvt nfin=2        l=20n
Nsp11ap     mp11  t6b   kp11  vdd   pmos_slvt nfin=2        l=20n
Nsp11bn     kp11  d0    ap    vss   nmos_slvt nfin=2        l=20n
Nsp11bp     kp11  d0b   ap    vdd   pmos_slvt nfin=2        l=20n
Nsp12an     mp12  t6    kp12  vss   nmos_slvt nfin=2        l=20n
Nsp12ap     mp12  t6b   kp12  vdd   pmos_slvt nfin=2        l=20n
Nsp12bn     kp12  d1    ap    vss   nmos_slvt nfin=2        l=20n
Nsp12bp     kp12  d1b   ap    vdd   pmos_slvt nfin=2        l=20n
* An open switch leaves its capacitor node on leakage alone, so 100 Mohm
* bleeders set its operating point without loading the delay.
Rbp0        mp0   ap    {100meg*rscale}
Rbp1        mp1   ap    {100meg*rscale}
Rbp2        mp2   ap    {100meg*rscale}
Rbp3        mp3   ap    {100meg*rscale}
Rbp4        mp4   ap    {100meg*rscale}
Rbp5        mp5   ap    {100meg*rscale}
Rbp6        mp6   ap    {100meg*rscale}
Rbp7        mp7   ap    {100meg*rscale}
Rbp8        mp8   ap    {100meg*rscale}
Rbp9        mp9   ap    {100meg*rscale}
Rbp10       mp10  ap    {100meg*rscale}
Rbp11       mp11  ap    {100meg*rscale}
Rbp12       mp12  ap    {100meg*rscale}
Rbp9k       kp9   ap    {100meg*rscale}
Rbp10k      kp10  ap    {100meg*rscale}
Rbp11k      kp11  ap    {100meg*rscale}
Rbp12k      kp12  ap    {100meg*rscale}

* ---------------------------------------------------------------
* feedback buffer, positive half
* ---------------------------------------------------------------
* Ri into the virtual ground is the section's extra load, and Rf over Ri
* restores the gain. The low output impedance carries the next section's
* Miller load and the coefficient array without droop.
Rip         sp    gp    {1.7k*rscale}       $ balances the section at 8 GHz
Rfp         yp    gp    {3.7k*rscale}       $ cell gain about 0.96 at tt
Nfpn        yp    gp    vss   vss   nmos_lvt  nfin=80       l=20n       $ drives the next cell and an array
Nfpp        yp    gp    vdd   vdd   pmos_lvt  nfin=80       l=20n       $ drives the next cell and an array

* ---------------------------------------------------------------
* Pade section, negative half
* ---------------------------------------------------------------
Ngnn        sn    an    vss   vss   nmos_lvt  nfin=5        l=20n
Ngnp        sn    an    vdd   vdd   pmos_lvt  nfin=5        l=20n
Nlnn        sn    sn    vss   vss   nmos_lvt  nfin=5        l=20n
Nlnp        sn    sn    vdd   vdd   pmos_lvt  nfin=5        l=20n

* feed-through capacitors
Cfn         an    sn    {4.0f*cscale}
Cn0         sn    mn0   {0.9f*cscale}
Cn1         sn    mn1   {1.8f*cscale}
Cn2         sn    mn2   {3.63f*cscale}
Cn3         sn    mn3   {3.67f*cscale}
Cn4         sn    mn4   {3.72f*cscale}
Cn5         sn    mn5   {4.56f*cscale}
Cn6         sn    mn6   {4.67f*cscale}
Cn7         sn    mn7   {4.84f*cscale}
Cn8         sn    mn8   {6.32f*cscale}

* transmission gates, about 1.8 fins a fF
Nsn0n       mn0   d0    an    vss   nmos_slvt nfin=2        l=20n
Nsn0p       mn0   d0b   an    vdd   pmos_slvt nfin=2        l=20n
Nsn1n       mn1   d1    an    vss   nmos_slvt nfin=3        l=20n
Nsn1p       mn1   d1b   an    vdd   pmos_slvt nfin=3        l=20n
Nsn2n       mn2   t1    an    vss   nmos_slvt nfin=7        l=20n
Nsn2p       mn2   t1b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn3n       mn3   t2    an    vss   nmos_slvt nfin=7        l=20n
Nsn3p       mn3   t2b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn4n       mn4   t3    an    vss   nmos_slvt nfin=7        l=20n
Nsn4p       mn4   t3b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn5n       mn5   t4    an    vss   nmos_slvt nfin=8        l=20n
Nsn5p       mn5   t4b   an    vdd   pmos_slvt nfin=8        l=20n
Nsn6n       mn6   t5    an    vss   nmos_slvt nfin=8        l=20n
Nsn6p       mn6   t5b   an    vdd   pmos_slvt nfin=8        l=20n
Nsn7n       mn7   t6    an    vss   nmos_slvt nfin=9        l=20n
Nsn7p       mn7   t6b   an    vdd   pmos_slvt nfin=9        l=20n
Nsn8n       mn8   t7    an    vss   nmos_slvt nfin=11       l=20n
Nsn8p       mn8   t7b   an    vdd   pmos_slvt nfin=11       l=20n

* extra low-order capacitors from segments 3 and 6 upwards
Cn9         sn    mn9   {0.25f*cscale}
Cn10        sn    mn10  {0.5f*cscale}
Cn11        sn    mn11  {0.4f*cscale}
Cn12        sn    mn12  {0.8f*cscale}
Nsn9an      mn9   t3    kn9   vss   nmos_slvt nfin=2        l=20n
Nsn9ap      mn9   t3b   kn9   vdd   pmos_slvt nfin=2        l=20n
Nsn9bn      kn9   d0    an    vss   nmos_slvt nfin=2        l=20n
Nsn9bp      kn9   d0b   an    vdd   pmos_slvt nfin=2        l=20n
Nsn10an     mn10  t3    kn10  vss   nmos_slvt nfin=2        l=20n
Nsn10ap     mn10  t3b   kn10  vdd   pmos_slvt nfin=2        l=20n
Nsn10bn     kn10  d1    an    vss   nmos_slvt nfin=2        l=20n
Nsn10bp     kn10  d1b   an    vdd   pmos_slvt nfin=2        l=20n
Nsn11an     mn11  t6    kn11  vss   nmos_slvt nfin=2        l=20n
Nsn11ap     mn11  t6b   kn11  vdd   pmos_slvt nfin=2        l=20n
Nsn11bn     kn11  d0    an    vss   nmos_slvt nfin=2        l=20n
Nsn11bp     kn11  d0b   an    vdd   pmos_slvt nfin=2        l=20n
Nsn12an     mn12  t6    kn12  vss   nmos_slvt nfin=2        l=20n
Nsn12ap     mn12  t6b   kn12  vdd   pmos_slvt nfin=2        l=20n
Nsn12bn     kn12  d1    an    vss   nmos_slvt nfin=2        l=20n
Nsn12bp     kn12  d1b   an    vdd   pmos_slvt nfin=2        l=20n
Rbn0        mn0   an    {100meg*rscale}
Rbn1        mn1   an    {100meg*rscale}
Rbn2        mn2   an    {100meg*rscale}
Rbn3        mn3   an    {100meg*rscale}
Rbn4        mn4   an    {100meg*rscale}
Rbn5        mn5   an    {100meg*rscale}
Rbn6        mn6   an    {100meg*rscale}
Rbn7        mn7   an    {100meg*rscale}
Rbn8        mn8   an    {100meg*rscale}
Rbn9        mn9   an    {100meg*rscale}
Rbn10       mn10  an    {100meg*rscale}
Rbn11       mn11  an    {100meg*rscale}
Rbn12       mn12  an    {100meg*rscale}
Rbn9k       kn9   an    {100meg*rscale}
Rbn10k      kn10  an    {100meg*rscale}
Rbn11k      kn11  an    {100meg*rscale}
Rbn12k      kn12  an    {100meg*rscale}

* ---------------------------------------------------------------
* feedback buffer, negative half
* ---------------------------------------------------------------
Rin         sn    gn    {1.7k*rscale}
Rfn         yn    gn    {3.7k*rscale}
Nfnn        yn    gn    vss   vss   nmos_lvt  nfin=80       l=20n
Nfnp        yn    gn    vdd   vdd   pmos_lvt  nfin=80       l=20n

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_sp       sp    vss   {0.15f*cscale*ffe_wire}
Cw_gp       gp    vss   {0.15f*cscale*ffe_wire}
Cw_yp       yp    vss   {0.15f*cscale*ffe_wire}
Cw_mp0      mp0   vss   {0.15f*cscale*ffe_wire}
Cw_mp1      mp1   vss   {0.15f*cscale*ffe_wire}
Cw_mp2      mp2   vss   {0.15f*cscale*ffe_wire}
Cw_mp3      mp3   vss   {0.15f*cscale*ffe_wire}
Cw_mp4      mp4   vss   {0.15f*cscale*ffe_wire}
Cw_mp5      mp5   vss   {0.15f*cscale*ffe_wire}
Cw_mp6      mp6   vss   {0.15f*cscale*ffe_wire}
Cw_mp7      mp7   vss   {0.15f*cscale*ffe_wire}
Cw_mp8      mp8   vss   {0.15f*cscale*ffe_wire}
Cw_mp9      mp9   vss   {0.15f*cscale*ffe_wire}
Cw_mp10     mp10  vss   {0.15f*cscale*ffe_wire}
Cw_mp11     mp11  vss   {0.15f*cscale*ffe_wire}
Cw_mp12     mp12  vss   {0.15f*cscale*ffe_wire}
Cw_kp9      kp9   vss   {0.15f*cscale*ffe_wire}
Cw_kp10     kp10  vss   {0.15f*cscale*ffe_wire}
Cw_kp11     kp11  vss   {0.15f*cscale*ffe_wire}
Cw_kp12     kp12  vss   {0.15f*cscale*ffe_wire}
Cw_sn       sn    vss   {0.15f*cscale*ffe_wire}
Cw_gn       gn    vss   {0.15f*cscale*ffe_wire}
Cw_yn       yn    vss   {0.15f*cscale*ffe_wire}
Cw_mn0      mn0   vss   {0.15f*cscale*ffe_wire}
Cw_mn1      mn1   vss   {0.15f*cscale*ffe_wire}
Cw_mn2      mn2   vss   {0.15f*cscale*ffe_wire}
Cw_mn3      mn3   vss   {0.15f*cscale*ffe_wire}
Cw_mn4      mn4   vss   {0.15f*cscale*ffe_wire}
Cw_mn5      mn5   vss   {0.15f*cscale*ffe_wire}
Cw_mn6      mn6   vss   {0.15f*cscale*ffe_wire}
Cw_mn7      mn7   vss   {0.15f*cscale*ffe_wire}
Cw_mn8      mn8   vss   {0.15f*cscale*ffe_wire}
Cw_mn9      mn9   vss   {0.15f*cscale*ffe_wire}
Cw_mn10     mn10  vss   {0.15f*cscale*ffe_wire}
Cw_mn11     mn11  vss   {0.15f*cscale*ffe_wire}
Cw_mn12     mn12  vss   {0.15f*cscale*ffe_wire}
Cw_kn9      kn9   vss   {0.15f*cscale*ffe_wire}
Cw_kn10     kn10  vss   {0.15f*cscale*ffe_wire}
Cw_kn11     kn11  vss   {0.15f*cscale*ffe_wire}
Cw_kn12     kn12  vss   {0.15f*cscale*ffe_wire}

.ends khafe_delay
