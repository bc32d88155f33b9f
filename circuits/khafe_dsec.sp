* ---------------------------------------------------------------
* khafe_dsec.sp    Pade section of the tap delay, one half
* ---------------------------------------------------------------

.subckt khafe_dsec a s
+ d0 d0b d1 d1b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b vdd vss

* ---------------------------------------------------------------
* Gm inverter and load
* ---------------------------------------------------------------
* The load is matched to the Gm inverter to keep the section linear. The
* extra conductance that keeps it all-pass under load is the cell's own
* Ri from s into its buffer or bias.
Ngn         s     a     vss   vss   nmos_lvt  nfin=5        l=20n       $ Gm, sets tau with the feed-through C
Ngp         s     a     vdd   vdd   pmos_lvt  nfin=5        l=20n       $ Gm, sets tau with the feed-through C
Nln         s     s     vss   vss   nmos_lvt  nfin=5        l=20n       $ matched to the Gm inverter
Nlp         s     s     vdd   vdd   pmos_lvt  nfin=5        l=20n       $ matched to the Gm inverter

* ---------------------------------------------------------------
* feed-through capacitors and code switches
* ---------------------------------------------------------------
* The fixed part is small, so that code 0 reaches the short 8 GHz phase
* delays where the taps equalise best at ss. The 1 GHz group delay bends
* over as it grows, so the segments grow with the code and every step
* stays near the same size at ss.
Cf          a     s     {4.0f*cscale}
C0          s     m0    {0.9f*cscale}
C1          s     m1    {1.8f*cscale}
C2          s     m2    {3.63f*cscale}
C3          s     m3    {3.67f*cscale}
C4          s     m4    {3.72f*cscale}
C5          s     m5    {4.56f*cscale}
C6          s     m6    {4.67f*cscale}
C7          s     m7    {4.84f*cscale}
C8          s     m8    {6.32f*cscale}

* transmission gates, about 1.8 fins a fF
Ns0n        m0    d0    a     vss   nmos_slvt nfin=2        l=20n
Ns0p        m0    d0b   a     vdd   pmos_slvt nfin=2        l=20n
Ns1n        m1    d1    a     vss   nmos_slvt nfin=3        l=20n
Ns1p        m1    d1b   a     vdd   pmos_slvt nfin=3        l=20n
Ns2n        m2    t1    a     vss   nmos_slvt nfin=7        l=20n
Ns2p        m2    t1b   a     vdd   pmos_slvt nfin=7        l=20n
Ns3n        m3    t2    a     vss   nmos_slvt nfin=7        l=20n
Ns3p        m3    t2b   a     vdd   pmos_slvt nfin=7        l=20n
Ns4n        m4    t3    a     vss   nmos_slvt nfin=7        l=20n
Ns4p        m4    t3b   a     vdd   pmos_slvt nfin=7        l=20n
Ns5n        m5    t4    a     vss   nmos_slvt nfin=8        l=20n
Ns5p        m5    t4b   a     vdd   pmos_slvt nfin=8        l=20n
Ns6n        m6    t5    a     vss   nmos_slvt nfin=8        l=20n
Ns6p        m6    t5b   a     vdd   pmos_slvt nfin=8        l=20n
Ns7n        m7    t6    a     vss   nmos_slvt nfin=9        l=20n
Ns7p        m7    t6b   a     vdd   pmos_slvt nfin=9        l=20n
Ns8n        m8    t7    a     vss   nmos_slvt nfin=11       l=20n
Ns8p        m8    t7b   a     vdd   pmos_slvt nfin=11       l=20n

* extra low-order capacitors from segments 3 and 6 upwards
* Each sits behind two gates in series, a segment gate and a low-order
* gate, so the two low-order steps grow with the segments above them.
C9          s     m9    {0.25f*cscale}
C10         s     m10   {0.5f*cscale}
C11         s     m11   {0.4f*cscale}
C12         s     m12   {0.8f*cscale}
Ns9an       m9    t3    k9    vss   nmos_slvt nfin=2        l=20n       $ smallest gates, two in series
Ns9ap       m9    t3b   k9    vdd   pmos_slvt nfin=2        l=20n
Ns9bn       k9    d0    a     vss   nmos_slvt nfin=2        l=20n
Ns9bp       k9    d0b   a     vdd   pmos_slvt nfin=2        l=20n
Ns10an      m10   t3    k10   vss   nmos_slvt nfin=2        l=20n
Ns10ap      m10   t3b   k10   vdd   pmos_slvt nfin=2        l=20n
Ns10bn      k10   d1    a     vss   nmos_slvt nfin=2        l=20n
Ns10bp      k10   d1b   a     vdd   pmos_slvt nfin=2        l=20n
Ns11an      m11   t6    k11   vss   nmos_slvt nfin=2        l=20n
Ns11ap      m11   t6b   k11   vdd   pmos_slvt nfin=2        l=20n
Ns11bn      k11   d0    a     vss   nmos_slvt nfin=2        l=20n
Ns11bp      k11   d0b   a     vdd   pmos_slvt nfin=2        l=20n
Ns12an      m12   t6    k12   vss   nmos_slvt nfin=2        l=20n
Ns12ap      m12   t6b   k12   vdd   pmos_slvt nfin=2        l=20n
Ns12bn      k12   d1    a     vss   nmos_slvt nfin=2        l=20n
Ns12bp      k12   d1b   a     vdd   pmos_slvt nfin=2        l=20n
* An open switch leaves its capacitor node on leakage alone, so 100 Mohm
* bleeders set its operating point without loading the delay.
Rb0         m0    a     {100meg*rscale}
Rb1         m1    a     {100meg*rscale}
Rb2         m2    a     {100meg*rscale}
Rb3         m3    a     {100meg*rscale}
Rb4         m4    a     {100meg*rscale}
Rb5         m5    a     {100meg*rscale}
Rb6         m6    a     {100meg*rscale}
Rb7         m7    a     {100meg*rscale}
Rb8         m8    a     {100meg*rscale}
Rb9         m9    a     {100meg*rscale}
Rb10        m10   a     {100meg*rscale}
Rb11        m11   a     {100meg*rscale}
Rb12        m12   a     {100meg*rscale}
Rb9k        k9    a     {100meg*rscale}
Rb10k       k10   a     {100meg*rscale}
Rb11k       k11   a     {100meg*rscale}
Rb12k       k12   a     {100meg*rscale}

* ---------------------------------------------------------------
* wire
* ---------------------------------------------------------------
Cw_s        s     vss   {0.15f*cscale*ffe_wire}
Cw_m0       m0    vss   {0.15f*cscale*ffe_wire}
Cw_m1       m1    vss   {0.15f*cscale*ffe_wire}
Cw_m2       m2    vss   {0.15f*cscale*ffe_wire}
Cw_m3       m3    vss   {0.15f*cscale*ffe_wire}
Cw_m4       m4    vss   {0.15f*cscale*ffe_wire}
Cw_m5       m5    vss   {0.15f*cscale*ffe_wire}
Cw_m6       m6    vss   {0.15f*cscale*ffe_wire}
Cw_m7       m7    vss   {0.15f*cscale*ffe_wire}
Cw_m8       m8    vss   {0.15f*cscale*ffe_wire}
Cw_m9       m9    vss   {0.15f*cscale*ffe_wire}
Cw_m10      m10   vss   {0.15f*cscale*ffe_wire}
Cw_m11      m11   vss   {0.15f*cscale*ffe_wire}
Cw_m12      m12   vss   {0.15f*cscale*ffe_wire}
Cw_k9       k9    vss   {0.15f*cscale*ffe_wire}
Cw_k10      k10   vss   {0.15f*cscale*ffe_wire}
Cw_k11      k11   vss   {0.15f*cscale*ffe_wire}
Cw_k12      k12   vss   {0.15f*cscale*ffe_wire}

.ends khafe_dsec
