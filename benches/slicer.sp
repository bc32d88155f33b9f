khafe slicer bench: clk-to-q and +-5 mV resolution at 8 GHz
* ---------------------------------------------------------------
* slicer.sp    StrongARM slicer decision delay and resolution
* ---------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 ffe_wire=1
.temp 25
.include ../circuits/khafe_slicer.sp
.include ../circuits/khafe_dac.sp

* ---------------------------------------------------------------
* supplies
* ---------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vslc   vdds  0  {vdd}
Vdac   vddd  0  {vdd}

* ---------------------------------------------------------------
* 8 GHz clock: 50 ohm source, 15 ps edges, two CMOS inverters
* ---------------------------------------------------------------
Vclk   clksrc  0       pulse(0 {vdd} 40p 15p 15p 47.5p 125p)
Rclk   clksrc  clk0    {50*rscale}
Npck1  clk1    clk0    vdd  vdd  pmos_lvt  nfin=2  l=20n
Nck1   clk1    clk0    0    0    nmos_lvt  nfin=2  l=20n
Npck2  clk     clk1    vdd  vdd  pmos_lvt  nfin=6  l=20n
Nck2   clk     clk1    0    0    nmos_lvt  nfin=6  l=20n

* ---------------------------------------------------------------
* input at the FFE common mode
* ---------------------------------------------------------------
* common mode from a self-biased inverter, like the summing node
Npcm   vcm   vcm  vdd  vdd  pmos_lvt  nfin=4  l=20n
Ncm    vcm   vcm  0    0    nmos_lvt  nfin=4  l=20n
Ccm    vcm   0    100f
* half of the differential pattern on each side, changing in the precharge phase
* cycles: +5 -5 +5 +5 -5 -5 +100 -5 -100 +5 +5 -5 mV
Vhp    sp_src  vcm  pwl(0 2.5m 95p 2.5m 110p -2.5m 220p -2.5m 235p 2.5m 470p 2.5m 485p -2.5m
+ 720p -2.5m 735p 50m 845p 50m 860p -2.5m 970p -2.5m 985p -50m 1095p -50m 1110p 2.5m
+ 1345p 2.5m 1360p -2.5m)
Vhn    vcm  sn_src  pwl(0 2.5m 95p 2.5m 110p -2.5m 220p -2.5m 235p 2.5m 470p 2.5m 485p -2.5m
+ 720p -2.5m 735p 50m 845p 50m 860p -2.5m 970p -2.5m 985p -50m 1095p -50m 1110p 2.5m
+ 1345p 2.5m 1360p -2.5m)
* summing node output resistance
Rsp    sp_src  sp  {200*rscale}
Rsn    sn_src  sn  {200*rscale}

* ---------------------------------------------------------------
* slicer with its trim DAC at code 32
* ---------------------------------------------------------------
Xslc   sp sn clk tp tn q qb vdds 0  khafe_slicer
Xdac   clk 0 0 0 0 0 vdd tp tn vddd 0  khafe_dac

* deserialiser flip-flop input
Npldq  ql    q    vdd  vdd  pmos_lvt  nfin=2  l=20n
Nldq   ql    q    0    0    nmos_lvt  nfin=2  l=20n
Npldqb qbl   qb   vdd  vdd  pmos_lvt  nfin=2  l=20n
Nldqb  qbl   qb   0    0    nmos_lvt  nfin=2  l=20n

.control
tran 0.5p 1600p
let half = v(vdd)[0]/2
let expect = vector(12)
compose expect values 1 0 1 1 0 0 1 0 0 1 1 0
let errors = 0
let worst = 0
let previous = -1
let k = 1
while k le 12
  meas tran tedge when v(clk)=$&half rise=$&k
  let tread = tedge + 105p
  meas tran qread find v(q) at=$&tread
  let bit = qread gt half
  let wanted = expect[k-1]
  if bit ne wanted
    let errors = errors + 1
  end
  if bit ne previous
    if k gt 1
      meas tran tq when v(q)=$&half td=$&tedge
      let delay = tq - tedge
      if delay gt worst
        let worst = delay
      end
    end
  end
  let previous = bit
  let k = k + 1
end
meas tran islc avg i(Vslc) from=125p to=1500p
meas tran idac avg i(Vdac) from=125p to=1500p
let clk_to_q_ps = worst*1e12
let decision_errors = errors
let slicer_current_ua = -islc*1e6
let dac_current_ua = -idac*1e6
print clk_to_q_ps decision_errors slicer_current_ua dac_current_ua
.endc
.end
