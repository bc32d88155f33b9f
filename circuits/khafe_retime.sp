* ---------------------------------------------------------------
* khafe_retime.sp    monitor lines into the clk2g domain
* ---------------------------------------------------------------
.subckt khafe_retime m0 m1 m2 m3 ck2m clk2g o0 o1 o2 o3 vdd vss

* ---------------------------------------------------------------
* clock buffers
* ---------------------------------------------------------------
Nncma     kmb    ck2m   vss   vss   nmos_lvt nfin=1 l=20n   $ 2 GHz, four flops
Npcma     kmb    ck2m   vdd   vdd   pmos_lvt nfin=1 l=20n
Nncmb     km     kmb    vss   vss   nmos_lvt nfin=1 l=20n
Npcmb     km     kmb    vdd   vdd   pmos_lvt nfin=1 l=20n
Nncga     kgb    clk2g  vss   vss   nmos_lvt nfin=1 l=20n
Npcga     kgb    clk2g  vdd   vdd   pmos_lvt nfin=1 l=20n
Nncgb     kg     kgb    vss   vss   nmos_lvt nfin=1 l=20n
Npcgb     kg     kgb    vdd   vdd   pmos_lvt nfin=1 l=20n
Cw_kmb      kmb    vss   {0.15f*cscale}
Cw_km       km     vss   {0.15f*cscale}
Cw_kgb      kgb    vss   {0.15f*cscale}
Cw_kg       kg     vss   {0.15f*cscale}

* ---------------------------------------------------------------
* first rank on ck2m rising
* ---------------------------------------------------------------
* The monitor lines change on the falling edge of ck2m, so its rising
* edge samples them in the middle of their 500 ps.
* line 0
Ntr01     r0m1   kmb    m0     vss   nmos_lvt nfin=1 l=20n   $ minimum fins: 2 GHz to 4 GHz only
Nqr01     r0m1   km     m0     vdd   pmos_lvt nfin=1 l=20n
Nnr01     r0m2   r0m1   vss   vss   nmos_lvt nfin=1 l=20n
Npr01     r0m2   r0m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr02     r0mf   r0m2   vss   vss   nmos_lvt nfin=1 l=20n
Npr02     r0mf   r0m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr02     r0m1   km     r0mf   vss   nmos_lvt nfin=1 l=20n
Nqr02     r0m1   kmb    r0mf   vdd   pmos_lvt nfin=1 l=20n
Ntr03     r0s1   km     r0m2   vss   nmos_lvt nfin=1 l=20n
Nqr03     r0s1   kmb    r0m2   vdd   pmos_lvt nfin=1 l=20n
Nnr03     h0     r0s1   vss   vss   nmos_lvt nfin=1 l=20n
Npr03     h0     r0s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr04     r0sf   h0     vss   vss   nmos_lvt nfin=1 l=20n
Npr04     r0sf   h0     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr04     r0s1   kmb    r0sf   vss   nmos_lvt nfin=1 l=20n
Nqr04     r0s1   km     r0sf   vdd   pmos_lvt nfin=1 l=20n
Cw_r0m1     r0m1   vss   {0.15f*cscale}
Cw_r0m2     r0m2   vss   {0.15f*cscale}
Cw_r0mf     r0mf   vss   {0.15f*cscale}
Cw_r0s1     r0s1   vss   {0.15f*cscale}
Cw_r0sf     r0sf   vss   {0.15f*cscale}
* line 1
Ntr11     r1m1   kmb    m1     vss   nmos_lvt nfin=1 l=20n
Nqr11     r1m1   km     m1     vdd   pmos_lvt nfin=1 l=20n
Nnr11     r1m2   r1m1   vss   vss   nmos_lvt nfin=1 l=20n
Npr11     r1m2   r1m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr12     r1mf   r1m2   vss   vss   nmos_lvt nfin=1 l=20n
Npr12     r1mf   r1m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr12     r1m1   km     r1mf   vss   nmos_lvt nfin=1 l=20n
Nqr12     r1m1   kmb    r1mf   vdd   pmos_lvt nfin=1 l=20n
Ntr13     r1s1   km     r1m2   vss   nmos_lvt nfin=1 l=20n
Nqr13     r1s1   kmb    r1m2   vdd   pmos_lvt nfin=1 l=20n
Nnr13     h1     r1s1   vss   vss   nmos_lvt nfin=1 l=20n
Npr13     h1     r1s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr14     r1sf   h1     vss   vss   nmos_lvt nfin=1 l=20n
Npr14     r1sf   h1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr14     r1s1   kmb    r1sf   vss   nmos_lvt nfin=1 l=20n
Nqr14     r1s1   km     r1sf   vdd   pmos_lvt nfin=1 l=20n
Cw_r1m1     r1m1   vss   {0.15f*cscale}
Cw_r1m2     r1m2   vss   {0.15f*cscale}
Cw_r1mf     r1mf   vss   {0.15f*cscale}
Cw_r1s1     r1s1   vss   {0.15f*cscale}
Cw_r1sf     r1sf   vss   {0.15f*cscale}
* line 2
Ntr21     r2m1   kmb    m2     vss   nmos_lvt nfin=1 l=20n
Nqr21     r2m1   km     m2     vdd   pmos_lvt nfin=1 l=20n
Nnr21     r2m2   r2m1   vss   vss   nmos_lvt nfin=1 l=20n
Npr21     r2m2   r2m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr22     r2mf   r2m2   vss   vss   nmos_lvt nfin=1 l=20n
Npr22     r2mf   r2m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr22     r2m1   km     r2mf   vss   nmos_lvt nfin=1 l=20n
Nqr22     r2m1   kmb    r2mf   vdd   pmos_lvt nfin=1 l=20n
Ntr23     r2s1   km     r2m2   vss   nmos_lvt nfin=1 l=20n
Nqr23     r2s1   kmb    r2m2   vdd   pmos_lvt nfin=1 l=20n
Nnr23     h2     r2s1   vss   vss   nmos_lvt nfin=1 l=20n
Npr23     h2     r2s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr24     r2sf   h2     vss   vss   nmos_lvt nfin=1 l=20n
Npr24     r2sf   h2     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr24     r2s1   kmb    r2sf   vss   nmos_lvt nfin=1 l=20n
Nqr24     r2s1   km     r2sf   vdd   pmos_lvt nfin=1 l=20n
Cw_r2m1     r2m1   vss   {0.15f*cscale}
Cw_r2m2     r2m2   vss   {0.15f*cscale}
Cw_r2mf     r2mf   vss   {0.15f*cscale}
Cw_r2s1     r2s1   vss   {0.15f*cscale}
Cw_r2sf     r2sf   vss   {0.15f*cscale}
* line 3
Ntr31     r3m1   kmb    m3     vss   nmos_lvt nfin=1 l=20n
Nqr31     r3m1   km     m3     vdd   pmos_lvt nfin=1 l=20n
Nnr31     r3m2   r3m1   vss   vss   nmos_lvt nfin=1 l=20n
Npr31     r3m2   r3m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr32     r3mf   r3m2   vss   vss   nmos_lvt nfin=1 l=20n
Npr32     r3mf   r3m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr32     r3m1   km     r3mf   vss   nmos_lvt nfin=1 l=20n
Nqr32     r3m1   kmb    r3mf   vdd   pmos_lvt nfin=1 l=20n
Ntr33     r3s1   km     r3m2   vss   nmos_lvt nfin=1 l=20n
Nqr33     r3s1   kmb    r3m2   vdd   pmos_lvt nfin=1 l=20n
Nnr33     h3     r3s1   vss   vss   nmos_lvt nfin=1 l=20n
Npr33     h3     r3s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nnr34     r3sf   h3     vss   vss   nmos_lvt nfin=1 l=20n
Npr34     r3sf   h3     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntr34     r3s1   kmb    r3sf   vss   nmos_lvt nfin=1 l=20n
Nqr34     r3s1   km     r3sf   vdd   pmos_lvt nfin=1 l=20n
Cw_r3m1     r3m1   vss   {0.15f*cscale}
Cw_r3m2     r3m2   vss   {0.15f*cscale}
Cw_r3mf     r3mf   vss   {0.15f*cscale}
Cw_r3s1     r3s1   vss   {0.15f*cscale}
Cw_r3sf     r3sf   vss   {0.15f*cscale}
Cw_h0       h0     vss   {0.15f*cscale}
Cw_h1       h1     vss   {0.15f*cscale}
Cw_h2       h2     vss   {0.15f*cscale}
Cw_h3       h3     vss   {0.15f*cscale}

* ---------------------------------------------------------------
* second rank on clk2g falling
* ---------------------------------------------------------------
* Sampling half a period from the rising edge centres the slot on equal
* data and monitor codes; the outputs then change with the data lines.
* line 0
Ntg01     g0m1   kg     h0     vss   nmos_lvt nfin=1 l=20n
Nqg01     g0m1   kgb    h0     vdd   pmos_lvt nfin=1 l=20n
Nng01     g0m2   g0m1   vss   vss   nmos_lvt nfin=1 l=20n
Npg01     g0m2   g0m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng02     g0mf   g0m2   vss   vss   nmos_lvt nfin=1 l=20n
Npg02     g0mf   g0m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg02     g0m1   kgb    g0mf   vss   nmos_lvt nfin=1 l=20n
Nqg02     g0m1   kg     g0mf   vdd   pmos_lvt nfin=1 l=20n
Ntg03     g0s1   kgb    g0m2   vss   nmos_lvt nfin=1 l=20n
Nqg03     g0s1   kg     g0m2   vdd   pmos_lvt nfin=1 l=20n
Nng03     o0     g0s1   vss   vss   nmos_lvt nfin=1 l=20n
Npg03     o0     g0s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng04     g0sf   o0     vss   vss   nmos_lvt nfin=1 l=20n
Npg04     g0sf   o0     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg04     g0s1   kg     g0sf   vss   nmos_lvt nfin=1 l=20n
Nqg04     g0s1   kgb    g0sf   vdd   pmos_lvt nfin=1 l=20n
Cw_g0m1     g0m1   vss   {0.15f*cscale}
Cw_g0m2     g0m2   vss   {0.15f*cscale}
Cw_g0mf     g0mf   vss   {0.15f*cscale}
Cw_g0s1     g0s1   vss   {0.15f*cscale}
Cw_g0sf     g0sf   vss   {0.15f*cscale}
* line 1
Ntg11     g1m1   kg     h1     vss   nmos_lvt nfin=1 l=20n
Nqg11     g1m1   kgb    h1     vdd   pmos_lvt nfin=1 l=20n
Nng11     g1m2   g1m1   vss   vss   nmos_lvt nfin=1 l=20n
Npg11     g1m2   g1m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng12     g1mf   g1m2   vss   vss   nmos_lvt nfin=1 l=20n
Npg12     g1mf   g1m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg12     g1m1   kgb    g1mf   vss   nmos_lvt nfin=1 l=20n
Nqg12     g1m1   kg     g1mf   vdd   pmos_lvt nfin=1 l=20n
Ntg13     g1s1   kgb    g1m2   vss   nmos_lvt nfin=1 l=20n
Nqg13     g1s1   kg     g1m2   vdd   pmos_lvt nfin=1 l=20n
Nng13     o1     g1s1   vss   vss   nmos_lvt nfin=1 l=20n
Npg13     o1     g1s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng14     g1sf   o1     vss   vss   nmos_lvt nfin=1 l=20n
Npg14     g1sf   o1     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg14     g1s1   kg     g1sf   vss   nmos_lvt nfin=1 l=20n
Nqg14     g1s1   kgb    g1sf   vdd   pmos_lvt nfin=1 l=20n
Cw_g1m1     g1m1   vss   {0.15f*cscale}
Cw_g1m2     g1m2   vss   {0.15f*cscale}
Cw_g1mf     g1mf   vss   {0.15f*cscale}
Cw_g1s1     g1s1   vss   {0.15f*cscale}
Cw_g1sf     g1sf   vss   {0.15f*cscale}
* line 2
Ntg21     g2m1   kg     h2     vss   nmos_lvt nfin=1 l=20n
Nqg21     g2m1   kgb    h2     vdd   pmos_lvt nfin=1 l=20n
Nng21     g2m2   g2m1   vss   vss   nmos_lvt nfin=1 l=20n
Npg21     g2m2   g2m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng22     g2mf   g2m2   vss   vss   nmos_lvt nfin=1 l=20n
Npg22     g2mf   g2m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg22     g2m1   kgb    g2mf   vss   nmos_lvt nfin=1 l=20n
Nqg22     g2m1   kg     g2mf   vdd   pmos_lvt nfin=1 l=20n
Ntg23     g2s1   kgb    g2m2   vss   nmos_lvt nfin=1 l=20n
Nqg23     g2s1   kg     g2m2   vdd   pmos_lvt nfin=1 l=20n
Nng23     o2     g2s1   vss   vss   nmos_lvt nfin=1 l=20n
Npg23     o2     g2s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng24     g2sf   o2     vss   vss   nmos_lvt nfin=1 l=20n
Npg24     g2sf   o2     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg24     g2s1   kg     g2sf   vss   nmos_lvt nfin=1 l=20n
Nqg24     g2s1   kgb    g2sf   vdd   pmos_lvt nfin=1 l=20n
Cw_g2m1     g2m1   vss   {0.15f*cscale}
Cw_g2m2     g2m2   vss   {0.15f*cscale}
Cw_g2mf     g2mf   vss   {0.15f*cscale}
Cw_g2s1     g2s1   vss   {0.15f*cscale}
Cw_g2sf     g2sf   vss   {0.15f*cscale}
* line 3
Ntg31     g3m1   kg     h3     vss   nmos_lvt nfin=1 l=20n
Nqg31     g3m1   kgb    h3     vdd   pmos_lvt nfin=1 l=20n
Nng31     g3m2   g3m1   vss   vss   nmos_lvt nfin=1 l=20n
Npg31     g3m2   g3m1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng32     g3mf   g3m2   vss   vss   nmos_lvt nfin=1 l=20n
Npg32     g3mf   g3m2   vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg32     g3m1   kgb    g3mf   vss   nmos_lvt nfin=1 l=20n
Nqg32     g3m1   kg     g3mf   vdd   pmos_lvt nfin=1 l=20n
Ntg33     g3s1   kgb    g3m2   vss   nmos_lvt nfin=1 l=20n
Nqg33     g3s1   kg     g3m2   vdd   pmos_lvt nfin=1 l=20n
Nng33     o3     g3s1   vss   vss   nmos_lvt nfin=1 l=20n
Npg33     o3     g3s1   vdd   vdd   pmos_lvt nfin=1 l=20n
Nng34     g3sf   o3     vss   vss   nmos_lvt nfin=1 l=20n
Npg34     g3sf   o3     vdd   vdd   pmos_lvt nfin=1 l=20n
Ntg34     g3s1   kg     g3sf   vss   nmos_lvt nfin=1 l=20n
Nqg34     g3s1   kgb    g3sf   vdd   pmos_lvt nfin=1 l=20n
Cw_g3m1     g3m1   vss   {0.15f*cscale}
Cw_g3m2     g3m2   vss   {0.15f*cscale}
Cw_g3mf     g3mf   vss   {0.15f*cscale}
Cw_g3s1     g3s1   vss   {0.15f*cscale}
Cw_g3sf     g3sf   vss   {0.15f*cscale}
Cw_o0       o0     vss   {0.15f*cscale}
Cw_o1       o1     vss   {0.15f*cscale}
Cw_o2       o2     vss   {0.15f*cscale}
Cw_o3       o3     vss   {0.15f*cscale}
.ends
