* ---------------------------------------------------------------
* khafe_delay.sp    Pade-inspired tap delay with 5-bit C code
* ---------------------------------------------------------------
.subckt khafe_delay ap an yp yn d0 d1 d2 d3 d4 vdd vss

* ---------------------------------------------------------------
* binary bit complements
* ---------------------------------------------------------------
* static logic, single fins throughout
Nd0n   d0b   d0    vss   vss   nmos_lvt  nfin=1  l=20n
Nd0p   d0b   d0    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nd1n   d1b   d1    vss   vss   nmos_lvt  nfin=1  l=20n
Nd1p   d1b   d1    vdd   vdd   pmos_lvt  nfin=1  l=20n

* ---------------------------------------------------------------
* thermometer decoder, d4:d2 to seven segments
* ---------------------------------------------------------------
* segment 1: d4 or d3 or d2
Nt1an  t1b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt1bn  t1b   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt1cn  t1b   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt1ap  t1m   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt1bp  t1k   d3    t1m   vdd   pmos_lvt  nfin=1  l=20n
Nt1cp  t1b   d2    t1k   vdd   pmos_lvt  nfin=1  l=20n
Nt1n   t1    t1b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt1p   t1    t1b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 2: d4 or d3
Nt2an  t2b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt2bn  t2b   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt2ap  t2m   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt2bp  t2b   d3    t2m   vdd   pmos_lvt  nfin=1  l=20n
Nt2n   t2    t2b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt2p   t2    t2b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 3: d4 or (d3 and d2)
Nt3an  t3b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt3bn  t3b   d3    t3m   vss   nmos_lvt  nfin=1  l=20n
Nt3cn  t3m   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt3ap  t3k   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt3bp  t3b   d3    t3k   vdd   pmos_lvt  nfin=1  l=20n
Nt3cp  t3b   d2    t3k   vdd   pmos_lvt  nfin=1  l=20n
Nt3n   t3    t3b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt3p   t3    t3b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 4: d4
Nt4an  t4b   d4    vss   vss   nmos_lvt  nfin=1  l=20n
Nt4ap  t4b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt4n   t4    t4b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt4p   t4    t4b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 5: d4 and (d3 or d2)
Nt5an  t5b   d4    t5m   vss   nmos_lvt  nfin=1  l=20n
Nt5bn  t5m   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt5cn  t5m   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt5ap  t5b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt5bp  t5k   d3    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt5cp  t5b   d2    t5k   vdd   pmos_lvt  nfin=1  l=20n
Nt5n   t5    t5b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt5p   t5    t5b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 6: d4 and d3
Nt6an  t6b   d4    t6m   vss   nmos_lvt  nfin=1  l=20n
Nt6bn  t6m   d3    vss   vss   nmos_lvt  nfin=1  l=20n
Nt6ap  t6b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt6bp  t6b   d3    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt6n   t6    t6b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt6p   t6    t6b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* segment 7: d4 and d3 and d2
Nt7an  t7b   d4    t7m   vss   nmos_lvt  nfin=1  l=20n
Nt7bn  t7m   d3    t7k   vss   nmos_lvt  nfin=1  l=20n
Nt7cn  t7k   d2    vss   vss   nmos_lvt  nfin=1  l=20n
Nt7ap  t7b   d4    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt7bp  t7b   d3    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt7cp  t7b   d2    vdd   vdd   pmos_lvt  nfin=1  l=20n
Nt7n   t7    t7b   vss   vss   nmos_lvt  nfin=1  l=20n
Nt7p   t7    t7b   vdd   vdd   pmos_lvt  nfin=1  l=20n

* ---------------------------------------------------------------
* buffer stages
* ---------------------------------------------------------------
* Gm inverters, replicas of the Pade gain stages (beta = 1)
Nbpn   xp    ap    vss   vss   nmos_lvt  nfin=13 l=20n
Nbpp   xp    ap    vdd   vdd   pmos_lvt  nfin=13 l=20n
Nbnn   xn    an    vss   vss   nmos_lvt  nfin=13 l=20n
Nbnp   xn    an    vdd   vdd   pmos_lvt  nfin=13 l=20n
* self-biased loads, one fin short so that gds does not cost gain
* (13/12 gives 1.01 a stage at tt, 0.99 at ss)
Nlxpn  xp    xp    vss   vss   nmos_lvt  nfin=12 l=20n
Nlxpp  xp    xp    vdd   vdd   pmos_lvt  nfin=12 l=20n
Nlxnn  xn    xn    vss   vss   nmos_lvt  nfin=12 l=20n
Nlxnp  xn    xn    vdd   vdd   pmos_lvt  nfin=12 l=20n

* ---------------------------------------------------------------
* Pade sections
* ---------------------------------------------------------------
* Gm inverters, 65 uA each at tt
Ngpn   yp    xp    vss   vss   nmos_lvt  nfin=13 l=20n
Ngpp   yp    xp    vdd   vdd   pmos_lvt  nfin=13 l=20n
Ngnn   yn    xn    vss   vss   nmos_lvt  nfin=13 l=20n
Ngnp   yn    xn    vdd   vdd   pmos_lvt  nfin=13 l=20n
* self-biased loads
Nlypn  yp    yp    vss   vss   nmos_lvt  nfin=12 l=20n
Nlypp  yp    yp    vdd   vdd   pmos_lvt  nfin=12 l=20n
Nlynn  yn    yn    vss   vss   nmos_lvt  nfin=12 l=20n
Nlynp  yn    yn    vdd   vdd   pmos_lvt  nfin=12 l=20n

* ---------------------------------------------------------------
* switched feed-through capacitors, positive half
* ---------------------------------------------------------------
* Segments grow with the code because the delay per fF falls as
* C rises (most at ss); equal segments would make the low steps large.
* fixed part
Cfp    xp    yp    {10.2f*cscale}
* binary d1:d0, then segments 1 to 7
Cp0    xp    mp0   {1.05f*cscale}
Cp1    xp    mp1   {2.2f*cscale}
Cp2    xp    mp2   {4.5f*cscale}
Cp3    xp    mp3   {4.65f*cscale}
Cp4    xp    mp4   {4.95f*cscale}
Cp5    xp    mp5   {5.3f*cscale}
Cp6    xp    mp6   {5.7f*cscale}
Cp7    xp    mp7   {6.0f*cscale}
Cp8    xp    mp8   {6.0f*cscale}
* transmission gates, about 1.8 fins a fF for a 26 GHz pole at ss
Nsp0n  mp0   d0    yp    vss   nmos_slvt nfin=3  l=20n
Nsp0p  mp0   d0b   yp    vdd   pmos_slvt nfin=3  l=20n
Nsp1n  mp1   d1    yp    vss   nmos_slvt nfin=4  l=20n
Nsp1p  mp1   d1b   yp    vdd   pmos_slvt nfin=4  l=20n
Nsp2n  mp2   t1    yp    vss   nmos_slvt nfin=8  l=20n
Nsp2p  mp2   t1b   yp    vdd   pmos_slvt nfin=8  l=20n
Nsp3n  mp3   t2    yp    vss   nmos_slvt nfin=9  l=20n
Nsp3p  mp3   t2b   yp    vdd   pmos_slvt nfin=9  l=20n
Nsp4n  mp4   t3    yp    vss   nmos_slvt nfin=9  l=20n
Nsp4p  mp4   t3b   yp    vdd   pmos_slvt nfin=9  l=20n
Nsp5n  mp5   t4    yp    vss   nmos_slvt nfin=10 l=20n
Nsp5p  mp5   t4b   yp    vdd   pmos_slvt nfin=10 l=20n
Nsp6n  mp6   t5    yp    vss   nmos_slvt nfin=10 l=20n
Nsp6p  mp6   t5b   yp    vdd   pmos_slvt nfin=10 l=20n
Nsp7n  mp7   t6    yp    vss   nmos_slvt nfin=11 l=20n
Nsp7p  mp7   t6b   yp    vdd   pmos_slvt nfin=11 l=20n
Nsp8n  mp8   t7    yp    vss   nmos_slvt nfin=11 l=20n
Nsp8p  mp8   t7b   yp    vdd   pmos_slvt nfin=11 l=20n
* An off switch leaves its capacitor node on leakage alone, which
* defeats the operating point; 100 Mohm bleeders hold it at yp/yn.
Rbp0   mp0   yp    {100meg*rscale}
Rbp1   mp1   yp    {100meg*rscale}
Rbp2   mp2   yp    {100meg*rscale}
Rbp3   mp3   yp    {100meg*rscale}
Rbp4   mp4   yp    {100meg*rscale}
Rbp5   mp5   yp    {100meg*rscale}
Rbp6   mp6   yp    {100meg*rscale}
Rbp7   mp7   yp    {100meg*rscale}
Rbp8   mp8   yp    {100meg*rscale}

* ---------------------------------------------------------------
* switched feed-through capacitors, negative half
* ---------------------------------------------------------------
* fixed part
Cfn    xn    yn    {10.2f*cscale}
* binary d1:d0, then segments 1 to 7
Cn0    xn    mn0   {1.05f*cscale}
Cn1    xn    mn1   {2.2f*cscale}
Cn2    xn    mn2   {4.5f*cscale}
Cn3    xn    mn3   {4.65f*cscale}
Cn4    xn    mn4   {4.95f*cscale}
Cn5    xn    mn5   {5.3f*cscale}
Cn6    xn    mn6   {5.7f*cscale}
Cn7    xn    mn7   {6.0f*cscale}
Cn8    xn    mn8   {6.0f*cscale}
Nsn0n  mn0   d0    yn    vss   nmos_slvt nfin=3  l=20n
Nsn0p  mn0   d0b   yn    vdd   pmos_slvt nfin=3  l=20n
Nsn1n  mn1   d1    yn    vss   nmos_slvt nfin=4  l=20n
Nsn1p  mn1   d1b   yn    vdd   pmos_slvt nfin=4  l=20n
Nsn2n  mn2   t1    yn    vss   nmos_slvt nfin=8  l=20n
Nsn2p  mn2   t1b   yn    vdd   pmos_slvt nfin=8  l=20n
Nsn3n  mn3   t2    yn    vss   nmos_slvt nfin=9  l=20n
Nsn3p  mn3   t2b   yn    vdd   pmos_slvt nfin=9  l=20n
Nsn4n  mn4   t3    yn    vss   nmos_slvt nfin=9  l=20n
Nsn4p  mn4   t3b   yn    vdd   pmos_slvt nfin=9  l=20n
Nsn5n  mn5   t4    yn    vss   nmos_slvt nfin=10 l=20n
Nsn5p  mn5   t4b   yn    vdd   pmos_slvt nfin=10 l=20n
Nsn6n  mn6   t5    yn    vss   nmos_slvt nfin=10 l=20n
Nsn6p  mn6   t5b   yn    vdd   pmos_slvt nfin=10 l=20n
Nsn7n  mn7   t6    yn    vss   nmos_slvt nfin=11 l=20n
Nsn7p  mn7   t6b   yn    vdd   pmos_slvt nfin=11 l=20n
Nsn8n  mn8   t7    yn    vss   nmos_slvt nfin=11 l=20n
Nsn8p  mn8   t7b   yn    vdd   pmos_slvt nfin=11 l=20n
Rbn0   mn0   yn    {100meg*rscale}
Rbn1   mn1   yn    {100meg*rscale}
Rbn2   mn2   yn    {100meg*rscale}
Rbn3   mn3   yn    {100meg*rscale}
Rbn4   mn4   yn    {100meg*rscale}
Rbn5   mn5   yn    {100meg*rscale}
Rbn6   mn6   yn    {100meg*rscale}
Rbn7   mn7   yn    {100meg*rscale}
Rbn8   mn8   yn    {100meg*rscale}

* ---------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------
* signal path
Cw_xp   xp   vss   {0.15f*cscale*ffe_wire}
Cw_xn   xn   vss   {0.15f*cscale*ffe_wire}
Cw_yp   yp   vss   {0.15f*cscale*ffe_wire}
Cw_yn   yn   vss   {0.15f*cscale*ffe_wire}
* capacitor nodes
Cw_mp0  mp0  vss   {0.15f*cscale*ffe_wire}
Cw_mp1  mp1  vss   {0.15f*cscale*ffe_wire}
Cw_mp2  mp2  vss   {0.15f*cscale*ffe_wire}
Cw_mp3  mp3  vss   {0.15f*cscale*ffe_wire}
Cw_mp4  mp4  vss   {0.15f*cscale*ffe_wire}
Cw_mp5  mp5  vss   {0.15f*cscale*ffe_wire}
Cw_mp6  mp6  vss   {0.15f*cscale*ffe_wire}
Cw_mp7  mp7  vss   {0.15f*cscale*ffe_wire}
Cw_mp8  mp8  vss   {0.15f*cscale*ffe_wire}
Cw_mn0  mn0  vss   {0.15f*cscale*ffe_wire}
Cw_mn1  mn1  vss   {0.15f*cscale*ffe_wire}
Cw_mn2  mn2  vss   {0.15f*cscale*ffe_wire}
Cw_mn3  mn3  vss   {0.15f*cscale*ffe_wire}
Cw_mn4  mn4  vss   {0.15f*cscale*ffe_wire}
Cw_mn5  mn5  vss   {0.15f*cscale*ffe_wire}
Cw_mn6  mn6  vss   {0.15f*cscale*ffe_wire}
Cw_mn7  mn7  vss   {0.15f*cscale*ffe_wire}
Cw_mn8  mn8  vss   {0.15f*cscale*ffe_wire}
* decoder
Cw_d0b  d0b  vss   {0.15f*cscale*ffe_wire}
Cw_d1b  d1b  vss   {0.15f*cscale*ffe_wire}
Cw_t1m  t1m  vss   {0.15f*cscale*ffe_wire}
Cw_t1k  t1k  vss   {0.15f*cscale*ffe_wire}
Cw_t1b  t1b  vss   {0.15f*cscale*ffe_wire}
Cw_t1   t1   vss   {0.15f*cscale*ffe_wire}
Cw_t2m  t2m  vss   {0.15f*cscale*ffe_wire}
Cw_t2b  t2b  vss   {0.15f*cscale*ffe_wire}
Cw_t2   t2   vss   {0.15f*cscale*ffe_wire}
Cw_t3m  t3m  vss   {0.15f*cscale*ffe_wire}
Cw_t3k  t3k  vss   {0.15f*cscale*ffe_wire}
Cw_t3b  t3b  vss   {0.15f*cscale*ffe_wire}
Cw_t3   t3   vss   {0.15f*cscale*ffe_wire}
Cw_t4b  t4b  vss   {0.15f*cscale*ffe_wire}
Cw_t4   t4   vss   {0.15f*cscale*ffe_wire}
Cw_t5m  t5m  vss   {0.15f*cscale*ffe_wire}
Cw_t5k  t5k  vss   {0.15f*cscale*ffe_wire}
Cw_t5b  t5b  vss   {0.15f*cscale*ffe_wire}
Cw_t5   t5   vss   {0.15f*cscale*ffe_wire}
Cw_t6m  t6m  vss   {0.15f*cscale*ffe_wire}
Cw_t6b  t6b  vss   {0.15f*cscale*ffe_wire}
Cw_t6   t6   vss   {0.15f*cscale*ffe_wire}
Cw_t7m  t7m  vss   {0.15f*cscale*ffe_wire}
Cw_t7k  t7k  vss   {0.15f*cscale*ffe_wire}
Cw_t7b  t7b  vss   {0.15f*cscale*ffe_wire}
Cw_t7   t7   vss   {0.15f*cscale*ffe_wire}

.ends khafe_delay
