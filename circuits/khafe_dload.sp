* ---------------------------------------------------------------
* khafe_dload.sp    Pade section alone, the last tap node's load
* ---------------------------------------------------------------

.subckt khafe_dload ap an
+ d0 d0b d1 d1b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b vdd vss

* ---------------------------------------------------------------
* Pade section, positive half
* ---------------------------------------------------------------
* The same section as in khafe_delay, on the shared code, so the last tap
* node carries the load that every other tap node carries.
Ngpn        sp    ap    vss   vss   nmos_lvt  nfin=5        l=20n       $ Gm, sets tau with the feed-through C
Ngpp        sp    ap    vdd   vdd   pmos_lvt  nfin=5        l=20n       $ Gm, sets tau with the feed-through C
Nlpn        sp    sp    vss   vss   nmos_lvt  nfin=5        l=20n       $ matched to the Gm inverter
Nlpp        sp    sp    vdd   vdd   pmos_lvt  nfin=5        l=20n       $ matched to the Gm inverter

* feed-through capacitors, as in khafe_delay
Cfp         ap    sp    {7.7f*cscale}
Cp0         sp    mp0   {1.0f*cscale}
Cp1         sp    mp1   {2.0f*cscale}
Cp2         sp    mp2   {4.0f*cscale}
Cp3         sp    mp3   {4.0f*cscale}
Cp4         sp    mp4   {4.0f*cscale}
Cp5         sp    mp5   {4.0f*cscale}
Cp6         sp    mp6   {4.0f*cscale}
Cp7         sp    mp7   {4.0f*cscale}
Cp8         sp    mp8   {4.0f*cscale}

* transmission gates, about 1.8 fins a fF
Nsp0n       mp0   d0    ap    vss   nmos_slvt nfin=2        l=20n
Nsp0p       mp0   d0b   ap    vdd   pmos_slvt nfin=2        l=20n
Nsp1n       mp1   d1    ap    vss   nmos_slvt nfin=4        l=20n
Nsp1p       mp1   d1b   ap    vdd   pmos_slvt nfin=4        l=20n
Nsp2n       mp2   t1    ap    vss   nmos_slvt nfin=7        l=20n
Nsp2p       mp2   t1b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp3n       mp3   t2    ap    vss   nmos_slvt nfin=7        l=20n
Nsp3p       mp3   t2b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp4n       mp4   t3    ap    vss   nmos_slvt nfin=7        l=20n
Nsp4p       mp4   t3b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp5n       mp5   t4    ap    vss   nmos_slvt nfin=7        l=20n
Nsp5p       mp5   t4b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp6n       mp6   t5    ap    vss   nmos_slvt nfin=7        l=20n
Nsp6p       mp6   t5b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp7n       mp7   t6    ap    vss   nmos_slvt nfin=7        l=20n
Nsp7p       mp7   t6b   ap    vdd   pmos_slvt nfin=7        l=20n
Nsp8n       mp8   t7    ap    vss   nmos_slvt nfin=7        l=20n
Nsp8p       mp8   t7b   ap    vdd   pmos_slvt nfin=7        l=20n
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

* Ri ends on a quiet bias at the buffer's trip point in place of the
* buffer's virtual ground. Both halves share it, so the differential
* currents cancel there.
Rip         sp    gb    {2.4k*rscale}

* ---------------------------------------------------------------
* Pade section, negative half
* ---------------------------------------------------------------
Ngnn        sn    an    vss   vss   nmos_lvt  nfin=5        l=20n
Ngnp        sn    an    vdd   vdd   pmos_lvt  nfin=5        l=20n
Nlnn        sn    sn    vss   vss   nmos_lvt  nfin=5        l=20n
Nlnp        sn    sn    vdd   vdd   pmos_lvt  nfin=5        l=20n

* feed-through capacitors
Cfn         an    sn    {7.7f*cscale}
Cn0         sn    mn0   {1.0f*cscale}
Cn1         sn    mn1   {2.0f*cscale}
Cn2         sn    mn2   {4.0f*cscale}
Cn3         sn    mn3   {4.0f*cscale}
Cn4         sn    mn4   {4.0f*cscale}
Cn5         sn    mn5   {4.0f*cscale}
Cn6         sn    mn6   {4.0f*cscale}
Cn7         sn    mn7   {4.0f*cscale}
Cn8         sn    mn8   {4.0f*cscale}

* transmission gates, about 1.8 fins a fF
Nsn0n       mn0   d0    an    vss   nmos_slvt nfin=2        l=20n
Nsn0p       mn0   d0b   an    vdd   pmos_slvt nfin=2        l=20n
Nsn1n       mn1   d1    an    vss   nmos_slvt nfin=4        l=20n
Nsn1p       mn1   d1b   an    vdd   pmos_slvt nfin=4        l=20n
Nsn2n       mn2   t1    an    vss   nmos_slvt nfin=7        l=20n
Nsn2p       mn2   t1b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn3n       mn3   t2    an    vss   nmos_slvt nfin=7        l=20n
Nsn3p       mn3   t2b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn4n       mn4   t3    an    vss   nmos_slvt nfin=7        l=20n
Nsn4p       mn4   t3b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn5n       mn5   t4    an    vss   nmos_slvt nfin=7        l=20n
Nsn5p       mn5   t4b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn6n       mn6   t5    an    vss   nmos_slvt nfin=7        l=20n
Nsn6p       mn6   t5b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn7n       mn7   t6    an    vss   nmos_slvt nfin=7        l=20n
Nsn7p       mn7   t6b   an    vdd   pmos_slvt nfin=7        l=20n
Nsn8n       mn8   t7    an    vss   nmos_slvt nfin=7        l=20n
Nsn8p       mn8   t7b   an    vdd   pmos_slvt nfin=7        l=20n
Rbn0        mn0   an    {100meg*rscale}
Rbn1        mn1   an    {100meg*rscale}
Rbn2        mn2   an    {100meg*rscale}
Rbn3        mn3   an    {100meg*rscale}
Rbn4        mn4   an    {100meg*rscale}
Rbn5        mn5   an    {100meg*rscale}
Rbn6        mn6   an    {100meg*rscale}
Rbn7        mn7   an    {100meg*rscale}
Rbn8        mn8   an    {100meg*rscale}

Rin         sn    gb    {2.4k*rscale}

* ---------------------------------------------------------------
* bias at the trip point
* ---------------------------------------------------------------
Nbn         gb    gb    vss   vss   nmos_lvt  nfin=2        l=20n       $ self-biased, about 10 uW
Nbp         gb    gb    vdd   vdd   pmos_lvt  nfin=2        l=20n       $ self-biased, about 10 uW
Cdec        gb    vss   {100f*cscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_sp       sp    vss   {0.15f*cscale*ffe_wire}
Cw_mp0      mp0   vss   {0.15f*cscale*ffe_wire}
Cw_mp1      mp1   vss   {0.15f*cscale*ffe_wire}
Cw_mp2      mp2   vss   {0.15f*cscale*ffe_wire}
Cw_mp3      mp3   vss   {0.15f*cscale*ffe_wire}
Cw_mp4      mp4   vss   {0.15f*cscale*ffe_wire}
Cw_mp5      mp5   vss   {0.15f*cscale*ffe_wire}
Cw_mp6      mp6   vss   {0.15f*cscale*ffe_wire}
Cw_mp7      mp7   vss   {0.15f*cscale*ffe_wire}
Cw_mp8      mp8   vss   {0.15f*cscale*ffe_wire}
Cw_sn       sn    vss   {0.15f*cscale*ffe_wire}
Cw_mn0      mn0   vss   {0.15f*cscale*ffe_wire}
Cw_mn1      mn1   vss   {0.15f*cscale*ffe_wire}
Cw_mn2      mn2   vss   {0.15f*cscale*ffe_wire}
Cw_mn3      mn3   vss   {0.15f*cscale*ffe_wire}
Cw_mn4      mn4   vss   {0.15f*cscale*ffe_wire}
Cw_mn5      mn5   vss   {0.15f*cscale*ffe_wire}
Cw_mn6      mn6   vss   {0.15f*cscale*ffe_wire}
Cw_mn7      mn7   vss   {0.15f*cscale*ffe_wire}
Cw_mn8      mn8   vss   {0.15f*cscale*ffe_wire}
Cw_gb       gb    vss   {0.15f*cscale*ffe_wire}

.ends khafe_dload
