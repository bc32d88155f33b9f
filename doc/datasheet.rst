..
   ---------------------------------------------------------------------------
   datasheet.rst    Khafe receive slice datasheet
   ---------------------------------------------------------------------------

Khafe 16 Gb/s NRZ receive slice
===============================

1 Description
-------------

Khafe receives 16 Gb/s NRZ on the host-side electrical input of an optical-module retimer. The
equaliser is an inverter-based analog receive FFE with five taps: a unity-gain inverting input
stage fed from a tap of the 50 Ω termination that scales the pad swing by about 0.52, four
single-path Padé-inspired delays tuned by
one shared 5-bit capacitor code and each buffered by a resistive-feedback inverter, five
coefficient arrays of 5 bits plus sign and an inverter summing node. Two half-rate StrongARM
slicers sample the FFE output on the two edges of the data clock, and a monitor slicer with its
own phase delay and threshold DAC samples the even bits. CMOS 1:4 deserialisers give eight data
lines and four monitor lines at 2 GHz. A SystemVerilog gearbox makes a 32-bit word at 500 MHz,
and the training logic trims the slicers, aligns the phases, searches the delay code, adapts
the taps by sign-sign LMS and scans the eye. A bit-by-bit Python model of the lane, with tables
from ngspice, closes the logic's loops. The design is on the ASAP7 predictive FinFET kit at
0.7 V, and every analog block is a transistor-level ngspice subcircuit. All figures below are
from schematic simulation or from the model, as each says. Nothing analog is drawn on ASAP7,
and the training logic's figures come from the stock OpenROAD flow's routed layout.

The block diagram of the lane is given below. The bench transmitter and channel are shown for
the test environment of section 3.

::

   bench TX --AC--> host trace - connector - module trace - pad+ESD 150 fF
   800 mVppd                  (14.0 dB at 8 GHz)                | inp/inn
                                                                 v
   +----------------------------- khafe_rx ---------------------------------+
   | khafe_term -> khafe_input -> khafe_delay x4 -> khafe_dload             |
   |                  |              |   (khafe_dcode: shared delay code)   |
   |             khafe_coef x5 (5 bits + sign) -> khafe_sum -> sp/sn        |
   |   sp/sn -> khafe_slicer even (ckd)  + khafe_dac -> khafe_deser -> d0..d3
   |         -> khafe_slicer odd (ckdb)  + khafe_dac -> khafe_deser -> d4..d7
   |         -> khafe_slicer monitor (ckm) + khafe_dac + khafe_vth          |
   |                          -> khafe_deser -> khafe_retime -> m0..m3      |
   | khafe_clkrx -+-> khafe_phase (data)    -> ckd, ckdb -> khafe_div2 x2 -> clk2g
   |              +-> khafe_phase (monitor) -> ckm       -> khafe_div2 x2   |
   | rst -> khafe_rstsync (ckd, ckdb) -> reset of all six khafe_div2        |
   +------------------------------------------------------------------------+
   d0..d7, m0..m3, clk2g -> khafe_logic: gearbox 4:1, PRBS7/15 checkers,
                            registers, bring-up sequencer

1.1 Results
~~~~~~~~~~~

.. include:: rows_table.rst

2 Operating conditions
----------------------

The corners used for every bench are given in the table below. Resistors and capacitors are
ideal, and their spread follows ``rscale`` and ``cscale``. Every local net carries 0.15 fF of
wire, scaled by ``cscale``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - rscale, cscale
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
   * - ss
     - ss
     - 0.665
     - 105
     - 1.15
   * - ff
     - ff
     - 0.735
     - 0
     - 0.85

2.1 Crossed corners
~~~~~~~~~~~~~~~~~~~

The locked corners pair slow devices with high resistors and fast devices with low ones. Each
block's shortest bench is also run, outside CI, at the four crossings that the operating range
allows. Two of them move temperature and supply and keep the corner's passives: ss devices at
0 °C and 0.665 V (``ss_cold``), and ff devices at 105 °C and 0.665 V (``ff_hot_low``). The
other two give each process corner the passives of the other at its own supply and temperature:
ss devices with ``rscale`` and ``cscale`` at 0.85 (``ss_passives_low``), and ff devices with
both at 1.15 (``ff_passives_high``).

``make crossings`` (``python3 -m khafe.crossings``) writes a configuration under
``build/cross`` that includes the project's configuration and adds the four crossings as
corners, runs the benches ``delay``, ``dac``, ``phase``, ``clocking`` and ``slicer_mismatch``
and a copy of ``benches/input_ac.sp`` through ``signoff sim`` at one crossing a run, and prints
every figure with the sign-off's own verdict on each row. It fails while a figure misses its
limit or is not printed. The crossings are corners of their own because ``signoff sim --at``
cannot set ``rscale`` or ``cscale`` for a deck bench. It refuses a parameter that the deck text
does not use, and the decks take both only through their cells (``the deck of bench delay
never uses {rscale}``). The comma form ``--at rscale=0.85,cscale=0.85`` is read as a sweep of
``rscale`` and is refused in the same way. A corner passes the parameters in the header, as
the locked corners do. The copy of the return-loss deck drops the deck's own ``.temp``, which
the sign-off refuses.

The figures below are design runs on the schematic of commit 7e0ad7f, whose circuits and
benches are those of 4aa4b53 (``python3 -m khafe.crossings --folder build/cross_final --jobs
2``, two runs at a time on a shared machine). Every block found its operating point at every
crossing. The table below gives each figure, and a figure in bold misses its limit.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - tap_delay_low (at most 55 ps)
     - 33.98
     - 20.89
     - 25.97
     - 23.71
   * - tap_delay_high (at least 70 ps)
     - 149.78
     - 86.98
     - 116.36
     - 97.25
   * - tap_delay_step (at most 4.5 ps)
     - 4.35
     - 3.11
     - 3.91
     - 3.48
   * - tap_delay_droop (at most 1 dB)
     - 0.75
     - 0.57
     - 0.30
     - **1.43**
   * - ffe_linearity (at most 10 %)
     - 5.68
     - 6.56
     - 5.52
     - **11.29**
   * - Input stage gain (0.95 to 1.05 in magnitude, project figure)
     - −1.013
     - −0.986
     - **−0.942**
     - −1.0496
   * - FFE supply at delay code 16 (mA)
     - 3.97
     - 9.88
     - 5.78
     - 11.47
   * - trim_range (at least 50 mV)
     - 58.4
     - 79.9
     - 76.1
     - 73.5
   * - threshold_step (at most 2 mV)
     - 1.30
     - 1.93
     - 1.85
     - 1.65
   * - phase_span (at least 62.5 ps)
     - 172.85
     - 84.39
     - 138.78
     - 94.76
   * - phase_step (at most 4 ps)
     - 3.18
     - 1.84
     - 2.47
     - 2.05
   * - monitor_slip_code0 and monitor_slip_code63 (0 words)
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - slicer_offset (at most 8 mV), 21 samples
     - **11.75**
     - 4.75
     - 6.25
     - 6.25
   * - Differential input at 100 MHz (Ω)
     - 115.0
     - 85.0
     - 85.0
     - 115.0
   * - Differential return loss at 8 GHz (dB)
     - −13.5
     - −14.5
     - −14.5
     - −13.5

The CPU minutes of each bench at each crossing are given in the table below, 48 in all. Each is
within its bench's cap at a locked corner. Other jobs shared the machine during these runs,
which can raise CPU time by 10 to 30 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - phase
     - 5.39
     - 5.61
     - 5.15
     - 6.33
   * - slicer_mismatch
     - 2.10
     - 2.33
     - 2.33
     - 2.26
   * - clocking
     - 1.68
     - 1.74
     - 1.66
     - 1.95
   * - dac
     - 1.51
     - 1.62
     - 1.72
     - 1.49
   * - delay
     - 1.02
     - 0.77
     - 0.48
     - 0.66
   * - input
     - 0.04
     - 0.19
     - 0.02
     - 0.02

The result for each block is listed below.

- FFE (bench ``delay``). The delay range and steps hold at every crossing. With ff devices
  and passives at 1.15 the droop misses by 0.43 dB and the gain loss by 1.3 %, and the input
  stage gain lies 0.0004 inside its upper bound. With ss devices and passives at 0.85 the input
  stage gain misses its lower bound by 0.008.
- Trim and threshold DACs (bench ``dac``). Both rows hold. The trim reach is least at ss and
  0 °C (58.4 mV).
- Phase delays (bench ``phase``). Both rows hold. The span is least with ff devices at
  105 °C (84.4 ps).
- Clock path, deserialisers and retimer (bench ``clocking``). No monitor word slips at codes 0
  and 63. The bench was run again at the four crossings with the reset retimer
  ``khafe_rstsync`` in place (``python3 -m khafe.crossings clocking``, commit 882d819), and no
  word slipped (2.1 to 2.4 CPU minutes a crossing).
- Slicers with their trim (bench ``slicer_mismatch``). At ss and 0 °C the worst offset after
  trim misses by 3.75 mV (seed 16, even slicer, trim code 15). The other crossings hold.
- Termination and input stage (return-loss copy of ``benches/input_ac.sp``). The input
  follows ``rscale`` alone, and the return loss at 8 GHz is −13.5 dB or better.

The causes and mends below come from design runs on the schematic. A mend runs on a copy of
the circuits of 4aa4b53 with the one change, through ``signoff sim`` with a copy of the
project's configuration that takes its cells from that copy (under ``build/mend``), and its
figures at tt, ss and ff stand against those of section 5 (clean-clone runs of 76de831 and
4a4a358, whose circuits differ from these only in comments). No mend is applied to the
circuits.

The droop and the gain loss with fast devices and high resistors come from the balance of the
Padé section. Its low-frequency gain is the Gm inverter's transconductance over the load
inverter's conductance plus that of the buffer's input resistor, and the resistor does not
follow the devices. With fast devices its share is small, and high resistors make it smaller,
so every cell's low-frequency gain rises above its 8 GHz gain and the swing grows down the
line. The gain losses of cells 1 to 4 are 8.0, 9.1, 10.2 and 11.3 % there, against 5.5, 1.8,
0.4 and −0.1 % with slow devices and low resistors. With ff devices at 0.735 V and 0 °C,
``rscale`` alone at 1.15 gives 1.20 dB and 11.29 %, and ``cscale`` alone at 1.15 gives 0.68 dB
and 7.74 %. The resistors therefore set the linearity miss and most of the droop. Lowering the
cell's resistors by 9 % (``Ri`` 1.55 kΩ and ``Rf`` 3.37 kΩ, tap 4's load resistor 1.69 kΩ)
gives 1.16 dB and 9.69 % at the crossing, but the longest delay at ff falls from 71.88 to
70.37 ps (droop 0.57, 0.57 and 0.50 dB and gain loss 7.26, 6.04 and 7.73 % at tt, ss and ff).
The droop therefore needs more switched capacitance at the top of the code range to hold the
longest delay at ff, which costs step size at ss (4.38 ps against 4.5), and it is not mended.

The input stage's gain is about 1.2 times T/(1 + T), where T is its loop gain. Worked back
from the gains, T falls from about 4.5 at ss to 3.7 with passives at 0.85, because the lower
feedback resistors load the stage's output, and it rises to about 7.0 with fast devices and
passives at 1.15. The gain then spans 0.942 to 1.050, which is wider than its window. A stage
of 240 fins a side with ``Rf`` at 1.165 kΩ was run as a mend. It gives −0.961 and −1.037 at
the two passive crossings and −1.019, −0.987 and −1.025 at tt, ss and ff. The delay rows and
the droop are unchanged, the gain loss moves by 0.18 % at most and the return loss by 0.05 dB
at most. It costs 0.80, 0.62 and 1.24 mA of FFE supply at tt, ss and ff (7.50 to 8.30 mA at
tt, about 0.035 pJ/bit), and the lane has not been run with it.

The slicer offset at ss and 0 °C comes from the fine units of the trim DAC. Code 15 of seed 16's
even slicer feeds two coarse units, and code 16 feeds one coarse and seven fine units. By
operating point of ``khafe_dac`` alone at ss and 0 °C (ngspice, codes 0 to 31, with ``tp`` and
``tn`` held at 0.45 of the supply, and seed 16's draw taken from the crossing run), seven fine
units give 0.68 of a coarse unit without a draw and 0.14 under seed 16's draw. Every fine
device runs at a tenth of the coarse current density or less, in weak inversion at ss and 0 °C,
where 10 mV of threshold moves its current by about a third. Under seed 16's draw the divider's
diode and mirror (``Ndivn`` and ``Nfinen``) differ by 32 mV in threshold, which scales all fine
units together, and the three fine mirrors on ``tn`` are each 16 to 26 mV weaker. A divider at
the coarse density (``Ndivn`` 12 fins and ``Nfinen`` 1 fin, the same ratio) was run as a mend.
It gives a worst offset of 7.25 mV at ss and 0 °C (seed 17, odd slicer, seed 16 trimmed to
−0.75 mV), and 4.75, 4.75 and 4.25 mV at tt, ss and ff (4.25, 4.75 and 4.25 mV before). The
trim reach falls to 68.6, 71.9 and 71.9 mV at tt, ss and ff (70.1, 75.6 and 73.9 mV before) and
57.3 mV at ss and 0 °C, and seven fine units give 0.64 of a coarse unit at tt without a draw
(0.73 before). Under seed 16's draw at ss and 0 °C they give 0.21. Because the fine mirrors
stay in weak inversion, this mend leaves only 0.75 mV of margin.

Both mends were then tried together and apart on further copies, each with the lane at tt, ss
and ff (``signoff sim signoff/khafe.toml lane --corner tt,ss,ff``, which also runs the doubled
wire). A fine divider of 10 fins (10:1) gave the most margin over the corners run: a worst
trimmed offset of 5.25 mV at ss and 0 °C, 5.75, 4.25 and 4.75 mV at the other three crossings,
and 4.75, 4.25 and 4.75 mV at tt, ss and ff, with a trim reach of at least 59.1 mV anywhere
(9:1 gave 6.75 mV with ff devices at 105 °C and 11:1 gave 5.75 mV at ss and 0 °C). With the
input stage's mend as well, the ff lane trained its monitor at phase code 49 and select 1, on
the eye's crossing, so the scanned eye was one code wide (scan agreement 100 % against 20 %),
while each mend alone trained an open monitor eye on the model. With the divider alone the lane
compared 272, 279 and 272 bits without an error and met every row at tt, ss and ff (eyes of
54.4, 67.3 and 50.9 mVppd), on circuits without the reset retimer. The divider's mend is not in
the circuits yet, because the whole sign-off has not been run with it, and the input stage's
mend is not applied, because of the ff monitor. The sequencer's choice of a monitor phase on
the eye's crossing is not traced.

3 Test environment
------------------

The bench transmitter is a seeded PRBS7 (seed 0x7F) written as a PWL source, 1.6 V open-circuit
differential (800 mVppd into 100 Ω), 50 Ω per side, 15 ps edges from 10 to 90 %, 150 fF of pad
per side and 10 nF of AC coupling per side. The coupling corner with the 50 Ω termination is
159 kHz, far below the lowest PRBS7 line at 126 MHz. The transmitter idles at its mid level for
12 UI before the first bit, so the operating point charges the coupling capacitors to the
right bias. The channel is the project's own RLGC ladder in three sections per side (host
trace 200 ps, edge connector 20 ps at 45 Ω, module trace 80 ps), with skin-effect and
dielectric branches and 150 fF of pad and ESD at the receiver. Its insertion loss between 50 Ω
ports is 14.01 dB at 8 GHz (``benches/channel_ac.sp``, the same at every corner because the
channel does not scale). The loss is plotted in ``doc/channel_loss.png``.

.. list-table:: Channel insertion loss, ``benches/channel_ac.sp``
   :header-rows: 1

   * - Frequency (GHz)
     - 1
     - 4
     - 8
     - 16
     - 20
   * - Loss (dB)
     - 3.1
     - 9.61
     - 14.01
     - 21.39
     - 25.4

The 8 GHz half-rate clock comes from two PWL sources through 50 Ω and 50 fF per side,
400 mVpp per side, 15 ps edges. Both sides rest at their mean level until the first edge,
which is centred on 20 ps, so the receiver's coupling capacitors start settled. This phase is fixed and is
never aligned by hand. The data phase code moves the sampling instant instead.

4 Blocks
--------

The table below lists the leaf blocks of ``khafe_rx`` with their supply current at tt, measured
on each block's own bench. The whole FFE at delay code 16, every array at full code, draws
7.50 mA at tt, 5.78 mA at ss and 11.47 mA at ff (``ffe_supply_ma`` of bench ``delay``,
clean-clone run of commit 76de831), with the 24-fin summing load. The bufferless load of tap 4
saved 0.79 mA at tt against the dummy delay cell that it replaces (design runs of 5135f24).

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Current at tt
     - Bench
   * - khafe_term
     - 24.7 Ω from each pad to a tap and 25.9 Ω from the tap to a replica-biased VCM with 2 pF
       decoupling (50 Ω per side with the input stage's input resistor)
     - 0.30 mA
     - ``benches/ffe_ac.sp``
   * - khafe_input
     - Unity-gain inverting feedback stage fed from the termination's taps, 160 fins a side,
       1 kΩ in with 5 fF across it and 1.2 kΩ back
     - 1.61 mA
     - ``benches/ffe_ac.sp``
   * - khafe_dcode
     - Shared thermometer decoder of the delay code, single-fin static logic
     - 0.034 mA
     - ``benches/ffe_ac.sp``
   * - khafe_dsec
     - One half of the Padé section: 5-fin Gm inverter with a matched 5-fin load, 4.0 fF fixed
       and graded switched feed-through capacitors with 100 MΩ bleeders
     - included in its cell
     - ``benches/delay.sp``
   * - khafe_delay
     - Two ``khafe_dsec`` halves into an 80-fin resistive-feedback buffer (1.7 kΩ in, 3.7 kΩ
       back); four cells
     - 0.90 mA each
     - ``benches/delay.sp``
   * - khafe_dload
     - Tap 4's load: two ``khafe_dsec`` halves as in a delay cell, their outputs held by a
       1.85 kΩ resistor into a 2-fin self-biased inverter with 100 fF of
       decoupling, without the buffer
     - 0.11 mA
     - ``benches/delay.sp``
   * - khafe_coef
     - Binary unit inverters with enable switches, sign by transmission gates
     - included in the FFE total
     - ``benches/ffe_ac.sp``
   * - khafe_sum
     - Self-biased 24-fin summing load
     - included in the FFE total
     - ``benches/ffe_ac.sp``
   * - khafe_slicer
     - NMOS-input StrongARM with an SR latch
     - 17.5 µA at 8 GHz
     - ``benches/slicer.sp``
   * - khafe_dac
     - 6-bit sign-magnitude trim, replica-biased PMOS mirrors
     - 134.5 µA at code 32, 170.4 µA at codes 0 and 63
     - ``benches/dac_supply.sp``
   * - khafe_vth
     - 6-bit monitor threshold DAC, same replica bias
     - 142.1 µA at code 32, 159.9 µA at codes 0 and 63
     - ``benches/dac_supply.sp``
   * - khafe_clkrx
     - AC-coupled self-biased receiver with fail-safe bias and CMOS buffers
     - 0.07 mA
     - ``benches/clocking.sp``
   * - khafe_phase
     - 32 inverter stages with 64 switched 0.45 fF loads, matched ckd and ckdb, and a 6-bit
       skew trim of complementary switched loads between the splitter and the select
     - 0.18 to 0.30 mA
     - ``benches/phase.sp``
   * - khafe_rstsync
     - Reset retimer: two flip-flops on ``ckd`` and ``ckdb``, asynchronous assertion
     - not measured
     - ``benches/startstate.sp``
   * - khafe_div2
     - Static master-slave divider with reset
     - 0.011 mA
     - ``benches/clocking.sp``
   * - khafe_deser
     - Two 1:2 flip-flop stages
     - 0.019 mA
     - ``benches/clocking.sp``
   * - khafe_retime
     - Monitor lines from their own 2 GHz clock into clk2g
     - 0.010 mA
     - ``benches/clocking.sp``

The DAC currents are static, from one operating point with ``tp`` and ``tn`` held at half the
supply (``make dacsupply``, design runs of this commit's circuits). A slicer holds them there
only while it evaluates, and at the supply in precharge, where the mirrors carry no current, so
they bound the mean from above. At ss and ff the trim DAC draws 99.9 and 194.1 µA at code 32,
and the threshold DAC 106.6 and 203.4 µA. The current at code 32, where no mirror steers any,
is that of the replica bias and dividers. An earlier edition of this table gave 56.6 and
79.5 µA, which no bench had measured.

``khafe_rx`` also carries dummy clock loads, so that both outputs of each phase delay drive
the same pins: a divider on ``ckdb``, and a divider and a slicer on ``ckmb``. The dummy slicer's
inputs sit at ``vdd`` and ``vcm``, so it decides alike every cycle.

4.1 Ports
~~~~~~~~~

The ports of ``khafe_rx`` are given in the table below. Every code input is a static CMOS level
driven by ``khafe_logic`` on the word clock, and bit 0 is the least significant.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - Differential line input from the pads, AC-coupled at the transmitter, 50 Ω to VCM
   * - ``ckp``, ``ckn``
     - in
     - 8 GHz half-rate differential clock, AC-coupled in ``khafe_clkrx``
   * - ``rst``
     - in
     - Divider reset, released on a falling edge of ``ckd`` by ``khafe_rstsync``
   * - ``dly0`` to ``dly4``
     - in
     - Shared 5-bit delay code of the four Padé sections
   * - ``tKc0`` to ``tKc4``, ``tKs``
     - in
     - Magnitude (5 bits) and sign of tap K, K from 0 to 4
   * - ``te0`` to ``te5``, ``to0`` to ``to5``, ``tm0`` to ``tm5``
     - in
     - Offset trims of the even, odd and monitor slicers, offset binary (b5 the sign), codes 31 and 32 at zero
   * - ``th0`` to ``th5``
     - in
     - Monitor threshold, offset binary as the trims
   * - ``pd0`` to ``pd5``, ``pds``
     - in
     - Data phase code and half-period select
   * - ``sk0`` to ``sk5``
     - in
     - Data skew trim, code 32 at reset; a higher code delays ``ckd`` against ``ckdb`` at select 0 and ``ckdb`` against ``ckd`` at select 1
   * - ``pm0`` to ``pm5``, ``pms``
     - in
     - Monitor phase code and half-period select
   * - ``d0`` to ``d7``
     - out
     - Data lines at 2 GHz, even bits on ``d0`` to ``d3`` and odd bits on ``d4`` to ``d7``,
       changed after the falling edge of ``clk2g``
   * - ``m0`` to ``m3``
     - out
     - Monitor lines at 2 GHz, retimed to the falling edge of ``clk2g``
   * - ``clk2g``
     - out
     - 2 GHz line clock of the deserialisers and the gearbox
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ± 5 % and ground

5 Block results
---------------

The block rows of the specification, and the project's own rows for the delay cell, are given
below with the run that made each figure. The delay bench instantiates ``khafe_ffe`` behind
``khafe_term``, with the three slicers held in precharge and every tap at full code, and reads
each of the four cells between its tap nodes over the 32 codes, by one ``.ac`` sweep a code
and a DC sweep for the linearity. The delay and phase rows are judged by ``signoff run`` at
every corner. The margins are thin on two rows: 1.9 ps on the longest delay at ff and 0.12 ps
on the largest step at ss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Tap delay, shortest code
     - at most 55 ps
     - 24.55 ps
     - 34.36 ps
     - 18.00 ps
     - bench ``delay``, clean-clone ``signoff run`` of 76de831
   * - Tap delay, longest code
     - at least 70 ps
     - 107.87 ps
     - 150.43 ps
     - 71.88 ps
     - as above
   * - Tap delay, largest step
     - at most 4.5 ps
     - 3.75 ps
     - 4.38 ps
     - 2.62 ps
     - as above
   * - Tap delay, largest step over the mean step (project figure)
     -
     - 1.37
     - 1.16
     - 1.47
     - as above
   * - Loaded cell, 8 GHz gain below its low-frequency gain, worst cell and code (project row)
     - at most 1 dB
     - 0.742 dB
     - 0.807 dB
     - 0.599 dB
     - as above
   * - Input stage or cell, gain loss at ±0.4 V at the pads (project row)
     - at most 10 %
     - 7.28 %
     - 6.11 %
     - 7.74 %
     - as above
   * - Input stage gain at low frequency (project figure)
     - 0.95 to 1.05 in magnitude
     - −1.020
     - −0.980
     - −1.031
     - as above
   * - Pads to tap 0 at low frequency (project figure)
     -
     - −0.516
     - −0.496
     - −0.522
     - as above
   * - Monitor phase, monotonic span
     - at least 62.5 ps
     - 113.8 ps
     - 187.2 ps
     - 69.3 ps
     - bench ``phase``, ``signoff sim`` of this revision at each corner
   * - Monitor phase, largest step
     - at most 4 ps
     - 2.17 ps
     - 3.56 ps
     - 1.83 ps
     - as above
   * - Clock-path insertion delay, pins to ``ckd``, code 0 (project figure)
     -
     - 203.3 ps
     - 285.0 ps
     - 156.1 ps
     - as above
   * - Data clock shift for a 10 mV supply step, code 32 (project figure)
     - budget 3 ps at ss (not met)
     - 3.40 ps
     - 5.54 ps
     - 2.05 ps
     - as above
   * - Even and odd instants from their 1 UI spacing, worst code (project figure)
     - budget 0.03 UI
     - 0.023 UI
     - 0.023 UI
     - 0.028 UI
     - as above
   * - Duty error of ``ckd``, worst code (project figure)
     -
     - 1.6 %
     - 1.3 %
     - 1.6 %
     - as above
   * - Half-period select, error from one UI (project figure)
     -
     - 1.4 ps
     - 0.5 ps
     - 1.7 ps
     - as above
   * - Monitor word slip at phase codes 0 and 63 (project rows)
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - bench ``clocking``, ``signoff sim`` of this revision at each corner
   * - Trim DAC reach, smaller sign
     - at least 50 mV
     - 70.1 mV
     - 75.6 mV
     - 73.9 mV
     - bench ``dac``, clean-clone ``signoff run`` of 76de831
   * - Threshold DAC, largest step
     - at most 2 mV
     - 1.600 mV
     - 1.850 mV
     - 1.600 mV
     - as above
   * - Threshold DAC reach, smaller sign (project figure)
     -
     - 43.7 mV
     - 50.7 mV
     - 44.7 mV
     - as above
   * - Slicer offset after trim, worst of 21 samples
     - at most 8 mV
     - 4.25 mV
     - 4.75 mV
     - 4.25 mV
     - bench ``slicer_mismatch``, as above
   * - Mismatch samples
     - at least 20
     - 21
     - 21
     - 21
     - as above
   * - Slicer offset before trim, sigma of 21 samples (project figure)
     - about 14 mV
     - 15.0 mV
     - 15.0 mV
     - 15.2 mV
     - as above

The phase bench is written by ``python3 -m khafe.phasedeck``. It carries both phase delays
from one clock receiver, with the three slicers, their trim and threshold DACs and the four
dividers as in ``khafe_rx``, with the dummy dividers on ``ckdb`` and ``ckmb`` and the dummy
slicer on ``ckmb`` that give both phases of each delay equal loads, and steps both phase codes
while the lane's bench clock runs:
all 64 codes at select 0, codes 63, 32 and 0 at select 1, then code 32 with the clock path's
supply 10 mV lower. The bench clock comes from behavioural sources of the lane's waveform,
because a repeating PWL source forces a time step at every corner of it. Each code is held for
three to five periods, sized on the odd edge's line delay at ss so that the code settles 15 ps
before the edge it launches enters the line, and each edge is followed in hops along the line from the bench clock edge that
launched it. Each phase delay has a half-period select, two matched transmission-gate muxes
after the splitter that swap its two outputs. The clocking bench runs the clock path, the
slicers on a PRBS7 input, the deserialisers and the retimer with the monitor at phase codes 0
and 63, and compares the monitor's word with the data word. Its clock and data also come from
behavioural sources, each word is read 125 ps after the ``clk2g`` falling edge that launches
it, and each run stops 50 ps after its last word, which cut its Newton iterations by 24 % at
tt. Its slicers carry no trim or threshold DAC on ``tp`` and ``tn``, unlike ``khafe_rx``. Both benches and the model's
phase-table deck run at the lane's 2 ps step limit and charge tolerance of 1e-16, so that their
instants come from the same integration as the lane's. Against a 1 ps limit this moves the
instants by 1 to 2 ps. On the circuit before the dummy loads it gave a largest step of 2.14 ps
against 2.13 ps and a span of 114.2 ps against 115.0 ps at tt.

The data phase delay carries a 6-bit skew trim between its splitter and its select, so that a
select change keeps the correction on the same chain edge. Two inverters of 10 and 8 fins take
the splitter's outputs to the trim nodes, behind the splitter's cross-coupled pair, which took
back a quarter of a load's skew on the splitter's own nodes. Each bit switches a binary-weighted
load onto one trim node when set and onto the other when clear, so the total load stays fixed.
At select 0 a higher code delays ``ckd`` against ``ckdb``. The phase bench holds the trim at
code 32, and then takes 5.62, 6.80 and 7.53 CPU minutes at tt, ss and ff against its cap of 8
(``signoff sim`` of 5810b75 at tt and ss and of e06d431 at ff, one deck, schematic). The trim's
table is measured once a corner on nominal devices by the clock-path mismatch bench (section
5.7), whose largest step a code between measured codes is row ``skew_trim_step``. The model's
phase-table deck steps the trim at phase code 32 and select 0 through codes 0, 16, 32, 48 and
63, each held four periods so that every window launches with the dividers in one state. The
phase bench of commit b205838 also stepped the trim, through codes 0, 15, 16, 31, 47, 48 and 63,
and gave largest steps of 0.34, 0.42 and 0.32 ps at tt, ss and ff (``signoff sim`` of b205838,
schematic), against 0.35, 0.39 and 0.33 ps from the clock-path mismatch bench in section 5.7.

The bench reset reaches the six dividers through the reset retimer ``khafe_rstsync``, two
flip-flops clocked by ``ckd`` and ``ckdb``. It asserts the reset at once and releases it on the
second falling edge of ``ckd`` after the bench reset falls. A divider released while its clock
is high sets its output at once, one clock period earlier than a divider released while its
clock is low, and a release at a rising edge races the divider's slave latch. The retimer
therefore releases the dividers in the low half period of ``ckd``. It takes its clock from the
data phase delay and not from the clock receiver, because the phase code moves ``ckd`` against
the receiver's output by up to 187 ps at ss, more than a clock period, while the release
follows ``ckd`` at every code. Each of its latch gates puts one fin on ``ckd`` and one on
``ckdb``, so both outputs of the data phase delay stay equally loaded.

The logic's reset leaves both phase codes at 0 and both selects at 0, so the dividers leave
reset at equal codes. There ``ckm`` rises 0.87 to 0.93 ps before ``ckd`` at tt, 1.14 to
1.19 ps at ss and 0.74 to 0.78 ps at ff, over all 64 codes at select 0 and codes 0, 32 and 63
at select 1 (phase tables of the runs below), so the monitor dividers see the release within
about a picosecond of the data dividers. The release then lies 26.8 ps after the falling edge
of ``ckd`` at tt, 36.9 ps at ss and 21.1 to 21.2 ps at ff, against a low half period of 62.5 ps. A
monitor code that differs from the data code at the release moves the release against ``ckm``
by the difference in line delay. Up to 4 codes either way keep it 10 ps or more inside the low
half period of ``ckm`` at every corner (9, 4 and 9 codes at tt, ss and ff, from the same phase
tables). The clocking bench and the lane release the reset at the codes that they test, which
may differ by more, and there the monitor chain may start one clock period off the relation
at equal codes. That shows as an offset of 2 UI in the monitor's bits. The logic's alignment
check slips the monitor's word pointer to correct such an offset. Its bench checks a lag of
32 UI and the three relations that the dividers take without a reset, −4, −2 and +2 UI (cases
``monitor_lag_minus_4``, ``monitor_lag_minus_2`` and ``monitor_lag_2``, section 8), and all
pass. The whole lane has not been run from each start state (``signoff/pending``,
``divider_start_states``).

The table below gives the phase and clocking benches' figures with the reset retimer in place
(schematic, ``signoff sim`` of commit 754e446 at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Monitor phase, monotonic span
     - 113.78 ps
     - 187.08 ps
     - 69.44 ps
   * - Monitor phase, largest step
     - 2.23 ps
     - 3.65 ps
     - 1.82 ps
   * - Even against odd spacing, error from one UI
     - 0.0226 UI
     - 0.0220 UI
     - 0.0272 UI
   * - Duty error of ``ckd``
     - 1.49 %
     - 1.38 %
     - 1.60 %
   * - Half-period select, error from one UI
     - 1.37 ps
     - 0.37 ps
     - 1.98 ps
   * - Data clock against the clock path's supply
     - 3.34 ps per 10 mV
     - 5.49 ps per 10 mV
     - 1.90 ps per 10 mV
   * - Monitor word slip at phase codes 0 and 63
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - CPU minutes, phase and clocking
     - 6.88 and 2.13
     - 5.67 and 1.84
     - 6.93 and 2.48

The CPU minutes are from runs made two at a time on this machine. The lane at tt with the
retimer in place read no error in 280 bits, with an eye of 59.4 mVppd by 0.92 UI and the
worse sampling instant 0.066 UI from the eye centre. Its training chose delay code 8, taps
3, 12, −11, 4 and −2 and phase code 27 for data and monitor, and the monitor's words sat in
place (``signoff sim`` of commit 754e446, schematic under the lane's mismatch draw).

The start-state bench (``benches/startstate.sp``, ``make startstate CORNER=...``) starts the
monitor's divider chain in each of its four states against the data chain, by ``.ic`` on the
divider latches, with the clock path, slicers, deserialisers and monitor retimer of the
clocking bench at phase code 0 for data and monitor. Four runs take no reset pulse, and eight
release the bench reset at eight instants 15.625 ps apart over one clock period, each start
state at two of them. Each run reads three words after the release (24 data and 12 monitor
bits) and places the monitor's bits against the data's as the clocking bench does, in whole
UI. At 10 to 13 CPU minutes a corner it runs outside CI. The table below gives the monitor's
offset from its place against the data word. Without the reset it follows the start state,
and with the reset every run lands on the same relation. Every run read its words without an
error. The figures are from the schematic, ``make startstate`` at commit 143f6b8. At ff one run
of the twelve was repeated with gear integration (design failures, section 38).

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - No reset, monitor chain in the data chain's state
     - 0 UI
     - 0 UI
     - 0 UI
   * - No reset, monitor chain one clock period ahead
     - −2 UI
     - −2 UI
     - −2 UI
   * - No reset, two periods ahead
     - −4 UI
     - −4 UI
     - −4 UI
   * - No reset, three periods ahead (−6 UI and one word later)
     - +2 UI
     - +2 UI
     - +2 UI
   * - Reset, every start state and release instant (eight runs)
     - 0 UI
     - 0 UI
     - 0 UI
   * - Release after the falling edge of ``ckd``, eight runs
     - 26.76 to 26.84 ps
     - 36.87 to 36.90 ps
     - 21.11 to 21.20 ps
   * - Release after the falling edge of ``ckm``, eight runs
     - 27.66 to 27.70 ps
     - 37.97 to 38.00 ps
     - 21.86 to 21.96 ps
   * - CPU minutes
     - 11.0
     - 10.1
     - 13.0

At ss with data and monitor at code 63, where the lines are longest, the bench gave the same
offsets in every run, and the release lay 36.89 to 36.91 ps after the falling edge of ``ckd``
and 37.98 to 38.03 ps after that of ``ckm`` (``make startstate CORNER=ss CODE=63`` at the same
commit, 9.6 CPU minutes).

The slicer resolves ±5 mV at tt and ss, and its clock-to-output delay is 31.0 ps at tt and
42.2 ps at ss (``benches/slicer.sp`` run by hand).

5.1 Input stage
~~~~~~~~~~~~~~~

The termination is split on each side into 24.7 Ω from the pad to a tap and 25.9 Ω from the tap
to the replica common mode, and the unity-gain input stage (1 kΩ in, 1.2 kΩ back) takes the
taps. With the stage's input resistor into its virtual ground the pads see 50 Ω a side at low
frequency, and tap 0 sees 0.52 of the pad swing, as with the attenuating stage before. A 5 fF
capacitor across each input resistor keeps the stage's bandwidth at 25 GHz at tt, which unity
gain would otherwise cut to 17 GHz. The differential return loss below is from ``.ac`` of the
termination and input stage behind the 150 fF of pad and ESD, with a 50 Ω source a side
(``make input CORNER=...``, ``benches/input_ac.sp``, schematic, commit cb22737). The old
termination gave the same figures within 0.05 dB at 8 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential input at 100 MHz
     - 1 GHz
     - 4 GHz
     - 8 GHz
     - 12 GHz
   * - tt
     - 100.0 Ω
     - −32.5 dB
     - −20.5 dB
     - −14.6 dB
     - −11.2 dB
   * - ss
     - 115.0 Ω
     - −22.6 dB
     - −18.2 dB
     - −13.5 dB
     - −10.5 dB
   * - ff
     - 85.0 Ω
     - −21.5 dB
     - −18.5 dB
     - −14.5 dB
     - −11.5 dB

The resistors carry the ±15 % spread of the corners, so the termination is 115 Ω and 85 Ω
differential at ss and ff.

5.2 Delay codes
~~~~~~~~~~~~~~~

The taps see a cell's phase delay at 8 GHz, which is shorter than the 1 GHz group delay of the
delay rows and bends over at the top codes. The table below gives both for every code of the
first cell (bench ``delay``, ``delay_code{N}_ps`` and ``phase8g_code{N}_ps``, design runs of
commit 5135f24 at each corner, whose delay cells are those of this revision). The fixed
feed-through capacitor is 4.0 fF, and the seven thermometer segments grow from 3.63 to 6.32 fF,
with two more binary pairs switched in from segments 3 and 6, so that the steps stay even at
ss where the group delay bends.

.. list-table::
   :header-rows: 1

   * - Code
     - Group, tt
     - Phase, tt
     - Group, ss
     - Phase, ss
     - Group, ff
     - Phase, ff
   * - 0
     - 24.9
     - 23.5
     - 34.5
     - 32.1
     - 18.3
     - 17.5
   * - 1
     - 27.3
     - 25.8
     - 38.4
     - 35.3
     - 19.8
     - 18.9
   * - 2
     - 29.7
     - 27.8
     - 42.2
     - 37.9
     - 21.3
     - 20.3
   * - 3
     - 32.1
     - 30.0
     - 46.1
     - 40.6
     - 22.8
     - 21.7
   * - 4
     - 34.3
     - 31.7
     - 49.8
     - 42.6
     - 24.1
     - 22.9
   * - 5
     - 36.7
     - 33.7
     - 53.6
     - 44.8
     - 25.6
     - 24.3
   * - 6
     - 39.0
     - 35.4
     - 57.3
     - 46.6
     - 27.0
     - 25.5
   * - 7
     - 41.4
     - 37.2
     - 61.1
     - 48.5
     - 28.5
     - 26.9
   * - 8
     - 43.7
     - 38.6
     - 64.7
     - 49.7
     - 29.8
     - 28.0
   * - 9
     - 46.1
     - 40.2
     - 68.5
     - 51.2
     - 31.3
     - 29.3
   * - 10
     - 48.4
     - 41.5
     - 72.0
     - 52.4
     - 32.7
     - 30.5
   * - 11
     - 50.7
     - 43.0
     - 75.6
     - 53.7
     - 34.2
     - 31.7
   * - 12
     - 53.2
     - 44.1
     - 79.5
     - 54.6
     - 35.7
     - 32.8
   * - 13
     - 56.1
     - 45.6
     - 83.8
     - 56.0
     - 37.6
     - 34.3
   * - 14
     - 58.9
     - 46.9
     - 88.0
     - 57.0
     - 39.3
     - 35.5
   * - 15
     - 61.8
     - 48.2
     - 92.2
     - 58.1
     - 41.1
     - 36.9
   * - 16
     - 64.5
     - 49.0
     - 96.1
     - 58.6
     - 42.8
     - 37.9
   * - 17
     - 67.3
     - 50.2
     - 100.1
     - 59.6
     - 44.6
     - 39.1
   * - 18
     - 69.9
     - 51.1
     - 103.9
     - 60.3
     - 46.3
     - 40.1
   * - 19
     - 72.7
     - 52.1
     - 107.8
     - 61.1
     - 48.1
     - 41.2
   * - 20
     - 75.6
     - 52.7
     - 111.6
     - 61.4
     - 49.9
     - 42.1
   * - 21
     - 78.2
     - 53.6
     - 115.2
     - 62.2
     - 51.7
     - 43.1
   * - 22
     - 80.8
     - 54.3
     - 118.6
     - 62.7
     - 53.4
     - 43.9
   * - 23
     - 83.5
     - 55.1
     - 122.1
     - 63.4
     - 55.2
     - 44.9
   * - 24
     - 86.8
     - 55.7
     - 126.2
     - 63.7
     - 57.4
     - 45.7
   * - 25
     - 90.1
     - 56.6
     - 130.3
     - 64.4
     - 59.6
     - 46.8
   * - 26
     - 93.3
     - 57.3
     - 134.2
     - 64.8
     - 61.8
     - 47.7
   * - 27
     - 96.6
     - 58.1
     - 137.9
     - 65.5
     - 64.0
     - 48.6
   * - 28
     - 100.3
     - 58.5
     - 142.0
     - 65.7
     - 66.6
     - 49.4
   * - 29
     - 103.4
     - 59.3
     - 145.4
     - 66.3
     - 68.9
     - 50.3
   * - 30
     - 106.4
     - 59.7
     - 148.5
     - 66.6
     - 71.0
     - 50.9
   * - 31
     - 109.4
     - 60.4
     - 151.5
     - 67.1
     - 73.1
     - 51.7

``make delaymargin`` builds the model's tables at each corner and, at every delay code, sets
the taps by a least-squares fit of the five taps to a lone main cursor (main tap scaled to 24),
centres the trims and prints the model's eye and its timing margin at 1e-12 with the noise of
the preset codes and 0.3 ps rms of jitter. The table below is from one run of it on commit
b2e8a54 (4.3 CPU minutes for the three corners), and ``doc/delay_margin.png`` plots the
margins. The best codes are 9, 5 and 19 at tt, ss and ff, with codes 4 to 20, 1 to 10 and 9 to
30 within 0.03 UI of the best, so the best code lies inside the range at every corner. The fit
leaves no eye at 1e-12 at tt code 0 and ff codes 0 to 5 (below 25 ps of phase delay), and at ff
code 8 it settles on a pre-cursor tap of −9 that closes the eye, an artefact of the fit. The
preset taps leave no eye to align the phases on at ff code 0, so bring-up starts at delay code
8 (section 7).

.. list-table::
   :header-rows: 1

   * - Code
     - tt eye
     - tt margin
     - ss eye
     - ss margin
     - ff eye
     - ff margin
   * - 0
     - 20 mV, 0.98 UI
     - 0.00 UI
     - 92 mV, 0.97 UI
     - 0.72 UI
     - 14 mV, 0.95 UI
     - 0.00 UI
   * - 1
     - 64 mV, 0.98 UI
     - 0.72 UI
     - 122 mV, 0.97 UI
     - 0.78 UI
     - 7 mV, 0.92 UI
     - 0.00 UI
   * - 2
     - 90 mV, 0.95 UI
     - 0.76 UI
     - 90 mV, 0.98 UI
     - 0.75 UI
     - 14 mV, 0.97 UI
     - 0.00 UI
   * - 3
     - 114 mV, 0.97 UI
     - 0.80 UI
     - 118 mV, 0.94 UI
     - 0.74 UI
     - 17 mV, 0.94 UI
     - 0.00 UI
   * - 4
     - 128 mV, 0.97 UI
     - 0.81 UI
     - 143 mV, 0.94 UI
     - 0.77 UI
     - 17 mV, 0.95 UI
     - 0.00 UI
   * - 5
     - 119 mV, 0.95 UI
     - 0.80 UI
     - 168 mV, 0.94 UI
     - 0.78 UI
     - 18 mV, 0.98 UI
     - 0.00 UI
   * - 6
     - 151 mV, 0.98 UI
     - 0.83 UI
     - 170 mV, 0.94 UI
     - 0.77 UI
     - 57 mV, 0.91 UI
     - 0.64 UI
   * - 7
     - 146 mV, 0.95 UI
     - 0.81 UI
     - 186 mV, 0.94 UI
     - 0.77 UI
     - 92 mV, 0.95 UI
     - 0.79 UI
   * - 8
     - 155 mV, 0.95 UI
     - 0.82 UI
     - 182 mV, 0.95 UI
     - 0.78 UI
     - 18 mV, 0.98 UI
     - 0.00 UI
   * - 9
     - 179 mV, 0.97 UI
     - 0.83 UI
     - 205 mV, 0.92 UI
     - 0.77 UI
     - 95 mV, 0.97 UI
     - 0.82 UI
   * - 10
     - 171 mV, 0.94 UI
     - 0.82 UI
     - 193 mV, 0.92 UI
     - 0.77 UI
     - 114 mV, 0.92 UI
     - 0.79 UI
   * - 11
     - 202 mV, 0.95 UI
     - 0.82 UI
     - 183 mV, 0.91 UI
     - 0.75 UI
     - 87 mV, 0.94 UI
     - 0.79 UI
   * - 12
     - 211 mV, 0.95 UI
     - 0.83 UI
     - 190 mV, 0.89 UI
     - 0.75 UI
     - 138 mV, 0.95 UI
     - 0.82 UI
   * - 13
     - 222 mV, 0.95 UI
     - 0.82 UI
     - 192 mV, 0.89 UI
     - 0.73 UI
     - 120 mV, 0.95 UI
     - 0.82 UI
   * - 14
     - 228 mV, 0.94 UI
     - 0.82 UI
     - 174 mV, 0.83 UI
     - 0.68 UI
     - 151 mV, 0.97 UI
     - 0.84 UI
   * - 15
     - 219 mV, 0.95 UI
     - 0.82 UI
     - 198 mV, 0.84 UI
     - 0.69 UI
     - 162 mV, 0.97 UI
     - 0.84 UI
   * - 16
     - 211 mV, 0.94 UI
     - 0.82 UI
     - 201 mV, 0.83 UI
     - 0.66 UI
     - 161 mV, 0.97 UI
     - 0.84 UI
   * - 17
     - 247 mV, 0.94 UI
     - 0.82 UI
     - 199 mV, 0.83 UI
     - 0.65 UI
     - 151 mV, 0.94 UI
     - 0.83 UI
   * - 18
     - 238 mV, 0.94 UI
     - 0.81 UI
     - 213 mV, 0.81 UI
     - 0.63 UI
     - 187 mV, 0.97 UI
     - 0.85 UI
   * - 19
     - 244 mV, 0.94 UI
     - 0.81 UI
     - 199 mV, 0.75 UI
     - 0.57 UI
     - 198 mV, 0.95 UI
     - 0.85 UI
   * - 20
     - 265 mV, 0.92 UI
     - 0.81 UI
     - 219 mV, 0.77 UI
     - 0.59 UI
     - 173 mV, 0.92 UI
     - 0.82 UI
   * - 21
     - 218 mV, 0.89 UI
     - 0.78 UI
     - 197 mV, 0.72 UI
     - 0.54 UI
     - 198 mV, 0.94 UI
     - 0.84 UI
   * - 22
     - 235 mV, 0.91 UI
     - 0.79 UI
     - 216 mV, 0.72 UI
     - 0.52 UI
     - 201 mV, 0.94 UI
     - 0.84 UI
   * - 23
     - 261 mV, 0.91 UI
     - 0.79 UI
     - 216 mV, 0.70 UI
     - 0.49 UI
     - 222 mV, 0.95 UI
     - 0.84 UI
   * - 24
     - 226 mV, 0.86 UI
     - 0.75 UI
     - 196 mV, 0.66 UI
     - 0.45 UI
     - 218 mV, 0.92 UI
     - 0.82 UI
   * - 25
     - 243 mV, 0.86 UI
     - 0.75 UI
     - 183 mV, 0.64 UI
     - 0.40 UI
     - 236 mV, 0.94 UI
     - 0.84 UI
   * - 26
     - 245 mV, 0.86 UI
     - 0.73 UI
     - 165 mV, 0.64 UI
     - 0.38 UI
     - 248 mV, 0.95 UI
     - 0.84 UI
   * - 27
     - 245 mV, 0.84 UI
     - 0.71 UI
     - 154 mV, 0.59 UI
     - 0.30 UI
     - 251 mV, 0.94 UI
     - 0.85 UI
   * - 28
     - 272 mV, 0.84 UI
     - 0.70 UI
     - 140 mV, 0.58 UI
     - 0.25 UI
     - 265 mV, 0.94 UI
     - 0.84 UI
   * - 29
     - 251 mV, 0.81 UI
     - 0.67 UI
     - 119 mV, 0.58 UI
     - 0.17 UI
     - 205 mV, 0.94 UI
     - 0.82 UI
   * - 30
     - 244 mV, 0.80 UI
     - 0.64 UI
     - 112 mV, 0.53 UI
     - 0.10 UI
     - 263 mV, 0.94 UI
     - 0.84 UI
   * - 31
     - 250 mV, 0.78 UI
     - 0.63 UI
     - 96 mV, 0.55 UI
     - 0.05 UI
     - 208 mV, 0.91 UI
     - 0.81 UI

5.3 DACs
~~~~~~~~

Both DACs take their unit current from a replica of the slicer's input pair. The threshold DAC
ties every mirror gate to one decoupled bias and switches each mirror's source, to the supply
through two series devices for an on bit or to the bias for an off bit, so that neither the
load on the integrating nodes nor the kick into the bias changes with the code. Every device
and local wire of bit k scales with 2^k. Bench ``dac`` runs the monitor slicer with both DACs
and its deserialiser in one transient at 8 GHz, and bisects the trip point of every threshold
code and of trim codes 0 and 63 to 0.05 mV and 0.1 mV by the slicer's own decisions, with
the input and the codes changed in precharge. The table below is from the clean-clone run of
76de831.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Trim reach, negative and positive
     - 70.1 and 70.3 mV
     - 75.6 and 75.7 mV
     - 73.9 and 74.0 mV
   * - Trim zero code
     - 31.99
     - 31.99
     - 31.99
   * - Threshold, largest and smallest step
     - 1.600 and 0.025 mV
     - 1.850 and −0.025 mV
     - 1.600 and 0.025 mV
   * - Threshold reach, negative and positive
     - 43.8 and 43.7 mV
     - 50.7 and 50.7 mV
     - 44.8 and 44.7 mV
   * - Threshold zero code
     - 31
     - 32
     - 31
   * - Decisions and clock cycles of the run
     - 210 and 230
     - 232 and 252
     - 203 and 223
   * - CPU time
     - 1.66 min
     - 1.73 min
     - 1.66 min

The threshold reach sets dLev, which the logic asks near 90 mV and holds at 31 codes. The
summing load is sized so that SS-LMS brings the main cursor to that level at a main tap of 12
to 18 codes of 31 (section 7), where one code of a post-cursor tap is small against it.

5.4 Slicer mismatch
~~~~~~~~~~~~~~~~~~~

Bench ``slicer_mismatch`` (``python3 -m khafe.mismatch``) draws a threshold offset of 10 mV
sigma for every transistor of a slicer, its trim DAC and, for the monitor, its threshold DAC at
code 32, from SHA-256 of the seed and the device's path, and writes it as ``delvtrand``
(negated, because a positive ``delvtrand`` lowers the threshold magnitude in this kit). Seeds 1
to 21 draw one slicer each, in turn even, odd and monitor, each with its own summing-node load,
clock chain and deserialiser as in ``khafe_rx``. The bench searches the trim code as the logic's
offset calibration does (successive approximation from code 32, one transient a code), and
bisects the trip point before trim (4 mV steps) and at the chosen code (0.5 mV). Each unit
runs in a deck of its own on the default solver. Its operating point at code 32 is first solved
by gmin stepping in a short deck, and every later transient of the unit starts its operating
point by Newton iteration from that solution, with the trim DAC's switch nodes at the levels
of their new switch states (design failures, section 36). The table below is from the
clean-clone run of 4a4a358, with the 24-fin summing load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst offset after trim, all slicers
     - 4.25 mV
     - 4.75 mV
     - 4.25 mV
   * - Worst after trim, even, odd and monitor
     - 4.25, 2.75 and 3.75 mV
     - 4.75, 3.25 and 4.25 mV
     - 3.25, 3.25 and 4.25 mV
   * - Before trim, sigma and worst
     - 15.0 and 30 mV
     - 15.0 and 30 mV
     - 15.2 and 30 mV
   * - Samples
     - 21
     - 21
     - 21
   * - CPU time
     - 2.16 min
     - 2.00 min
     - 2.12 min

5.5 Phase code steps
~~~~~~~~~~~~~~~~~~~~

The logic moves a phase code one step a word clock and walks back the same way after a sweep,
and it changes a select only while the checker's counts are ignored. Bench ``codesteps``
(``python3 -m khafe.codesteps``, ``make codesteps``) runs these moves on the transistor clock
path of ``khafe_rx`` while the clock runs. It has the clocking bench's clock sources, reset and
loads: the receiver, both phase delays, the six dividers, the three slicers and the dummy
slicer, the deserialisers and the retimer. Registers clocked by the run's own ``clk2g`` change
all fourteen code and select lines together 50 ps after each rising edge, with 10 ps ramps.
They step once a ``clk2g`` period, four times as often as the logic, because four 8 GHz periods
are about the longest line delay at ss and so still let each step settle. The data code walks
from 0 to 63 while the monitor code walks from 63 to 0, the data select and one period later
the monitor select go to 1, the codes walk back, and both selects return to 0. The start codes
are held for four periods at each end.

The checks are listed in the table below. One code step is taken as the specification's 4 ps
bound on a phase step, and 1 ps is allowed for the crossings at the 2 ps step limit. A
``clk2g`` or ``ckm2`` pulse spans two 8 GHz intervals, so it is allowed the sum of their
limits.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - Every rising-edge interval of ``ckd``, ``ckdb``, ``ckm`` and ``ckmb``
     - 125 ps ± 5 ps
   * - Rising edges across a select change of their phase delay
     - moved by half a period ± 5 ps
   * - Every high and low pulse of ``clk2g`` and ``ckm2``
     - 250 ps ± 10 ps
   * - The same within 500 ps after a select change of its own chain
     - 182.5 to 317.5 ps
   * - Peak of every such pulse
     - within 10 % of ``vdd`` of its rail
   * - ``ckm2`` against ``clk2g``, hold after the steps against hold before
     - within 5 ps

The figures below are from design runs of ``python3 -m khafe.codesteps tt``, ``ss`` and ``ff``
on the schematic at commit f3f59fa, whose deck carries the reset retimer as ``khafe_rx`` places
it. Each run checks 548 to 551 rising edges of each 8 GHz phase and 273 to 275 pulses of each
2 GHz clock. The runs of fb0a131 without the retimer gave the same misses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Rising intervals of ``ckd`` and ``ckdb``, shortest and longest
     - 120.8 and 128.8 ps
     - 118.1 and 132.1 ps
     - 122.4 and 127.4 ps
   * - Rising intervals of ``ckm`` and ``ckmb``, shortest and longest
     - 120.9 and 129.0 ps
     - 117.9 and 132.0 ps
     - 122.4 and 127.6 ps
   * - Intervals outside 125 ps ± 5 ps, four phases
     - 0
     - 172
     - 0
   * - Half-period jumps at the select changes, largest error
     - 1.28 ps
     - 0.31 ps
     - 1.53 ps
   * - Narrowest pulse of a phase at a select change, data and monitor
     - 60.7 and 60.6 ps
     - 8.8 and 9.4 ps
     - 14.0 and 23.8 ps
   * - ``clk2g`` pulses, narrowest and widest
     - 243.0 and 316.7 ps
     - 238.3 and 317.9 ps
     - 188.3 and 254.0 ps
   * - ``ckm2`` pulses, narrowest and widest
     - 243.1 and 316.8 ps
     - 239.2 and 317.1 ps
     - 215.8 and 313.4 ps
   * - ``clk2g`` and ``ckm2`` pulses outside their limits
     - 0 and 0
     - 21 and 14
     - 0 and 0
   * - ``clk2g`` and ``ckm2``, lowest peak of a high pulse
     - 103.0 and 103.1 % of vdd
     - 102.5 and 102.8 % of vdd
     - 103.3 and 103.6 % of vdd
   * - ``clk2g`` and ``ckm2``, highest trough of a low pulse
     - −2.4 and −2.4 % of vdd
     - −1.8 and −1.9 % of vdd
     - −2.9 and −3.0 % of vdd
   * - ``ckm2`` after ``clk2g``, holds before and after the steps
     - 487.20 and 487.20 ps
     - 433.91 and 433.94 ps
     - 443.81 and 68.85 ps
   * - Monitor chain slip
     - 0.01 ps
     - 0.03 ps
     - 125.04 ps
   * - CPU time
     - 40.2 min
     - 29.8 min
     - 49.7 min

No edge was lost or merged away from the select changes, and no ``clk2g`` or ``ckm2`` pulse was
a runt at any corner. Each select change moved its phases by half a period. A select change
swaps complementary phases at an instant that the word clock sets, so it either leaves a short
pulse, which the divider counts, or merges two pulses into one, and its chain moves half a
period earlier or later. At tt and ss both chains moved alike over the run, and the monitor kept
its place. At ff they did not. The selects' changes to 1 moved ``ckm2`` against ``clk2g`` by
127.2 ps. In the run of fb0a131, whose waves were probed, the data select's change to 1 left a
19.8 ps high pulse on ``ckd``, which the divider counted, while the monitor select's change one
period later merged two low pulses of ``ckm`` into one of 125.2 ps. The monitor chain therefore
ended the run 125.0 ps (one 8 GHz edge, one monitor bit) from its place against the data chain,
with equal codes and selects. The return of both selects to 0 left short pulses on both phases, counted
alike. These runs try only the two instants that the schedule gives each select at each corner,
so a slip may follow a select change at other instants at any corner.

At ss, 172 of the 2,172 intervals checked lie outside 125 ps ± 5 ps (117.9 to 132.1 ps), and
21 ``clk2g`` and 14 ``ckm2`` pulses outside 250 ps ± 10 ps (238.3 to 264.8 ps), although a step
is about 3.6 ps there. Every one of them follows a step that carries from bit 0 or borrows into
it, such as 51 to 52 or 60 to 59. The unit of bit 0 sits on stage 29, behind the units of bit 1
(stages 13 and 14) and bit 2 (stages 5, 6, 21 and 22), and the line holds one to three edges at
any instant. An edge that lies between those stages when the code changes keeps the load of the
old code on the stages it has passed and meets the load of the new code on those ahead, so its
delay is neither code's. In a short run of the step from 1 to 2 at ss (``python3 -m
khafe.codesteps ss --probe data 1 2``), the edge past stage 17 at the change came 2.6 ps early,
at code 0's delay, and the next edge followed 130.4 ps after it, for a step of 2.8 ps. The step
from 60 to 59 caught three edges (past stages 23, 12 and 2) and gave intervals of 128.4, 121.4
and 121.1 ps. At tt and ff the same steps move the intervals by up to 4.2 and 2.6 ps, within
the limit, because the unit is smaller there.

Two mends are proposed. In ``khafe_phase`` the loads should be switched so that a step turns one
unit on or off, by a thermometer decode of the code or by an order of the units in which every
stretch of the line that ends at the output holds at least as many of the units that a carry
turns on as of those it turns off, and at most one more. An edge caught in the line then takes
a delay between those of the two codes. In the logic, the monitor should be aligned against
the data again after every select change, before a monitor count is used. Otherwise the select
must be retimed in ``khafe_phase`` to its own output, so that every change moves its chain the
same way. No circuit was changed, and both misses stand in ``signoff/pending``.

5.6 Flash ADC
~~~~~~~~~~~~~

A 3-bit flash ADC (``khafe_adc``) can sit on the summing node beside the NRZ slicers as a mode
of its own. It samples on ``ckd`` alone, one bank at 8 GS/s, so it converts the even bits of the
16 Gb/s stream. ``khafe_rx`` does not instantiate it, and the NRZ lane and its rows are unchanged.

Its full scale is sized by the range that the trained FFE leaves at the summing node. The model
(``khafe/model/adc.py``) takes the pulse of its tables at the trained codes and samples it at
the even slicer's trained instant. The outer level is the sum of the magnitudes of all cursors,
the largest level that any pattern can reach, and the inner level is the main cursor less the
sum of the others, half the worst-case inner eye. The outer level is also taken as the largest
over one period of PRBS7, and all of them again with every tap but the main one at zero (the
main tap keeps its trained code). The model bench prints them at every corner
(``adc_outer_mv``, ``adc_inner_eye_mv`` and the ``_unequalised`` figures). The table below
gives these model figures, all differential (sp − sn), with the timing margins described at the
end of this section, from the model bench's runs (``signoff sim signoff/khafe.toml model``) of
f065d3c at tt and of 9d9883b at ss and ff, whose model code is the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Main cursor
     - 34.4 mV
     - 36.4 mV
     - 32.8 mV
   * - Outer level, sum of all cursors
     - 38.5 mV
     - 39.5 mV
     - 36.6 mV
   * - Outer level, largest over PRBS7
     - 37.4 mV
     - 39.2 mV
     - 36.5 mV
   * - Inner eye, worst case
     - 60.8 mVppd
     - 66.3 mVppd
     - 57.9 mVppd
   * - Outer level with the main tap alone, sum of all cursors
     - 112.5 mV
     - 99.1 mV
     - 157.3 mV
   * - Outer level with the main tap alone, largest over PRBS7
     - 102.8 mV
     - 90.5 mV
     - 143.3 mV
   * - Inner eye with the main tap alone
     - closed (−86.4 mVppd)
     - closed (−86.5 mVppd)
     - closed (−130.6 mVppd)
   * - Full scale that the rule asks, 2 × 1.2 × outer level
     - 92.4 mV
     - 94.9 mV
     - 87.9 mV
   * - Full scale of the ladder, vdd/7
     - 100.0 mV
     - 95.0 mV
     - 105.0 mV
   * - ADC path timing margin at 1e-12 (``adc_margin_ui``)
     - 0.652 UI
     - 0.508 UI
     - 0.648 UI
   * - Even data slicer's timing margin at 1e-12
     - 0.637 UI
     - 0.570 UI
     - 0.664 UI

Without equalisation the outer level at ss is 99.1 mV and the eye is closed, while the
trained FFE holds it to 39.5 mV, so the same three bits resolve 2.5 times finer steps.
The full scale (8 LSB, differential, peak to peak) must cover twice the outer level at ss with
20 % headroom, 2 × 1.2 × 39.5 = 94.9 mV. The ladder sets it to vdd/7, which is 95.0 mV
at ss, 100.0 mV at tt and 105.0 mV at ff, and one LSB to vdd/56 (11.875, 12.5 and 13.125 mV).

Circuit
^^^^^^^

Each comparator (``khafe_cmp``) is the data slicer's StrongARM with a second input pair for the
reference. The reference pair pulls on the opposite integrating nodes, so the decision is the
sign of (inp − inn) − (refp − refn). Both pairs have the data slicer's 6 fins and sit near the
same common mode (vdd/2 on the ladder, the summing node's trip point on the signal), so a pair's
own curvature cancels at the threshold. The tail has 24 fins, so that each pair runs at the
data slicer's current and the trim DAC keeps its reach. The latch, precharge and output latch
are the data slicer's, with 2-fin precharge devices on the integrating nodes, which carry two
drains each. A ``khafe_dac`` on ``tp`` and ``tn`` of every comparator trims it as on the data
slicers.

The ladder runs from vdd to vss in 112 units of 80 Ω (78 µA at tt). Its seven taps step by
half an LSB about vdd/2, and comparator k takes taps k − 1 and 7 − k, whose difference is
(k − 4) LSB. The levels are a ratio of the supply, so ``rscale`` drops out of them. Every tap
sits near 2.2 kΩ and is decoupled by 100 fF. Two inverters (4 and 16 fins) buffer ``ckd`` to
the 224 clock fins of the comparators, so ``ckd`` sees 8 fins. The ADC has 676 transistors.

The ports of ``khafe_adc`` are given in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - input
     - Summing node (``sp``, ``sn``)
   * - ``ckd``
     - input
     - Data clock, 8 GHz; the comparators evaluate while it is high
   * - ``t10`` to ``t75``
     - input
     - Trim code of comparator k on ``tk0`` (LSB) to ``tk5``, offset binary as on the data slicers
   * - ``q1`` to ``q7``
     - output
     - Thermometer code; ``qk`` is high when inp − inn lies above (k − 4) LSB
   * - ``vdd``, ``vss``
     - supply
     - Comparators, trim DACs, ladder and clock buffer

Bench
^^^^^

Bench ``adc`` (``python3 -m khafe.adc``, ``make adc``) drives the ADC from ``khafe_sum`` with a DC
differential input in series, with the three NRZ slicers, their trim DACs and the monitor's
threshold DAC on ``sp`` and ``sn`` as in ``khafe_rx`` (codes 32). ``ckd``, ``ckdb`` and the
monitor's clock each come from a 50 Ω source through three inverters, with 15 ps edges, and rest
at their mean level until the first edge. The monitor's clock is at the data phase. Each output
drives the input stage of a ``khafe_deser`` (its ``ck4`` buffers and the master latches of its
first two flip-flops, which are all that the output sees), because seven whole deserialisers
cost 60 ms of CPU a time point against 35 ms (design failures, section 40). Every transistor of
the ADC and of the NRZ slicers and DACs carries a threshold draw of 10 mV sigma (seed 1), the
ADC's keyed by its paths under ``xrx.xadc``, the slicers' by the lane's.

The bench runs one transient at 8 GHz and a 2 ps step limit, and changes the input and the codes
at stops, in precharge. It first bisects each comparator's transition at code 32, five steps
within ±64 mV of its nominal level (4 mV). It then searches every trim code by successive
approximation, as the logic's offset calibration does, with the input at each comparator's
nominal level in turn and two unread cycles after each code change for the DACs' biases. At the
chosen codes it bisects each transition again, five steps within ±12 mV (0.75 mV). A transition
that ends at a bracket's edge, or a failed simulation, exits non-zero. DNL is each of the six
inner codes' width against the nominal LSB, less one. INL is each transition's distance from
the line through the first and last, in LSB (end-point). The offset is the middle transition
against zero. The energy is vdd times the charge that the ADC's own supply delivers over 33
whole periods of the trimmed bisection, comparators, trim DACs, ladder and clock buffer
included. Each corner makes 105 decisions in 117 clock cycles.

The table below is from the run of 65b302a on transistors (``signoff sim signoff/khafe.toml adc
--corner tt,ss,ff -j 3 --out build/sim/adc``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Worst DNL after trim
     - 0.12 LSB
     - 0.25 LSB
     - 0.11 LSB
     - at most 0.5 (``adc_dnl``)
   * - Worst INL after trim, end-point
     - 0.18 LSB
     - 0.16 LSB
     - 0.11 LSB
     - at most 0.5 (``adc_inl``)
   * - Offset after trim
     - 0.27 LSB
     - 0.28 LSB
     - 0.03 LSB
     - at most 0.5 (``adc_offset``)
   * - Worst DNL before trim
     - 4.48 LSB
     - 4.38 LSB
     - 4.57 LSB
     -
   * - Worst INL before trim, end-point
     - 3.20 LSB
     - 3.26 LSB
     - 3.35 LSB
     -
   * - Offset before trim
     - 0.80 LSB
     - 0.84 LSB
     - 0.76 LSB
     -
   * - LSB and full scale
     - 12.5 and 100 mV
     - 11.875 and 95 mV
     - 13.125 and 105 mV
     -
   * - Energy a conversion
     - 108.6 fJ
     - 80.4 fJ
     - 158.0 fJ
     - at most 500 (``adc_energy``)
   * - Trim codes, comparators 1 to 7
     - 32 43 30 27 38 17 33
     - 30 41 30 27 38 19 33
     - 32 41 30 28 38 17 32
     -
   * - CPU time
     - 4.57 min
     - 4.11 min
     - 4.65 min
     -

The bench takes 4.1 to 4.7 CPU minutes a corner, over its target of 3 (design failures,
section 40). In a first version of the bench, each comparator trimmed alone left a worst DNL
of 0.66 LSB in the whole ADC at tt, so the search runs in place (section 39).

The model bench also gives the ADC path's timing margin at 1e-12 (``adc_margin_ui``), for a bit
decided on the ADC's code (code 4 or more), by the statistical eye of section 9 at the even
instant. Every ladder level is taken one trim step below its nominal level (the search keeps the
highest code at which a comparator still fires there), the FFE's noise moves all seven inputs
alike, and each comparator adds its own noise, the slicer's times √2 for its reference pair,
through a count of the thermometer's ones. It costs about half a CPU second. It gives 0.652,
0.508 and 0.648 UI at tt, ss and ff, against 0.637, 0.570 and 0.664 UI for the even data
slicer (model runs above). No row takes it.

Not run: the ADC inside ``khafe_rx`` or a lane with it, data or a ramp through the FFE (the
transitions are static, and a kick that follows the input's history is not measured), other
seeds, the crossed corners, the ADC's output beyond the deserialiser's first latches, and the
FFE's coefficient arrays on the summing node, whose output resistance would parallel that of
``khafe_sum``. The data slicers' outputs carry no deserialiser in the bench.

5.7 Clock-path mismatch
~~~~~~~~~~~~~~~~~~~~~~~

Bench ``clock_mismatch`` (``python3 -m khafe.clockmis``) shows that the data skew trim holds the
even and odd sampling instants within 0.03 UI of each other under mismatch of the clock path.
Each of seeds 1 to 20 draws 10 mV sigma of threshold on every transistor of the clock receiver,
the data phase delay and both data slicers, keyed under the bench's own root ``xclockmis``, so
that no seed repeats the lane's draw. The deck holds the clock path as ``khafe_rx`` loads it:
the reset retimer and both dividers on ``ckd`` and ``ckdb``, the slicers with their trim DACs
at code 32, and the monitor phase delay on ``ck``. Two parts stand in for whole cells because
nothing else of them reaches the clock path, the monitor line's input buffer and first loaded
stage, and each trim DAC's output mirrors with the pull-ups and sign inverter that hold their
gates. With the whole cells in their place, seeds 2 and 5 at ss gave the same spacings within
0.001 ps. The data phase code is 32, the bench clock rests at its mean level until its first
edge, and the step limit is 2 ps.

The spacing is the rise of ``ckdb`` less the rise of ``ckd`` before it, less half a period, at
vdd/2, so it is negative when the odd slicer samples early. Each draw runs one transient, at
skew code 32, with two consecutive periods read at select 0 and two at select 1, because the
dividers load the clock differently on alternate periods. The trim's table is measured once a
corner on nominal devices, at skew codes 0, 15, 16, 31, 32, 47, 48 and 63 at select 0, and
interpolated linearly between them. Code 32 opens and closes the table, and each code's shift is
taken against the code-32 spacing interpolated to its window's time. The shift must fall from
each measured code to the next, or the bench stops before the draws and names the two codes. The
table's largest step a code between measured codes, carries 15 to 16, 31 to 32 and 47 to 48
included, is row ``skew_trim_step`` (figure ``trim_step_max_ps``). The mean step over the range
is a weighted mean of these steps and cannot exceed it. For every draw and select the bench
picks the code whose shift brings the mean of the two periods nearest zero (at select 1 the
shift changes sign, because the delayed phase then drives ``ckdb``), which is what the logic
converges to when it matches the even and odd error counts. The trimmed spacing is the worse of
the two periods at that code. The draw with the worst untrimmed spacing is then run again at its
two codes, and its simulated spacing is printed beside the table's estimate.

The table below gives the bench's figures from ``signoff sim signoff/khafe.toml clock_mismatch``
at each corner, of commit ffd11c8 at tt and ff and f7abcdd at ss (schematic). Samples are
draws, each read at both selects.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst spacing after trim (row ``clock_skew_trimmed``, at most 0.03 UI)
     - 0.0030 UI
     - 0.0031 UI
     - 0.0034 UI
   * - Samples (row ``clock_skew_samples``, at least 20)
     - 20
     - 20
     - 20
   * - Worst spacing before trim
     - 5.21 ps (0.042 UI)
     - 8.33 ps (0.067 UI)
     - 4.64 ps (0.037 UI)
   * - Sigma before trim, 40 points
     - 2.54 ps
     - 4.12 ps
     - 2.44 ps
   * - Nominal spacing at code 32
     - −1.30 ps
     - −0.73 ps
     - −1.92 ps
   * - Trim shift at codes 0 and 63
     - +9.24 and −9.69 ps
     - +9.36 and −11.48 ps
     - +6.72 and −6.49 ps
   * - Largest trim step a code (row ``skew_trim_step``, at most 0.6 ps)
     - 0.35 ps
     - 0.39 ps
     - 0.33 ps
   * - Worst draw trimmed on transistors, worse select
     - 0.0031 UI (table 0.0026)
     - 0.0032 UI (table 0.0017)
     - 0.0034 UI (table 0.0023)
   * - Half the dividers' ripple, largest
     - 0.27 ps
     - 0.25 ps
     - 0.36 ps
   * - CPU time
     - 2.69 min
     - 1.97 min
     - 2.46 min

The draws are read early, 0.6 to 1.3 ns into the transient, to keep the bench within its
3 CPU minutes, and the clock path has not settled there. On nominal devices the spacing at
code 32 moved by +0.24, +0.34 and +0.35 ps at tt, ss and ff between the draws' windows and the
table's close, about 5 ns in (figure ``nominal_drift_ps``). Design runs at a 1 ps limit on the
circuits of a793255 gave drifts of +0.04 to +0.45 ps between 1 and 6 ns under seven draws,
mostly from the clock receiver's coupling capacitors, which settle with a time constant of
2 to 4 ns. A 2 ps limit moves a single period's spacing by up to 0.23 ps and the mean of two by
up to 0.08 ps against a 1 ps limit (seed 2, ff). These errors are far inside the margin to
0.03 UI (1.875 ps). The lane's own draw (seed 1 on every device under ``xrx``, option
``--lane-draw``, design runs of f7abcdd) gave −3.76, −5.24 and −3.69 ps at select 0 and +2.63,
+3.10 and +2.87 ps at select 1 at tt, ss and ff, and 0.0020, 0.0015 and 0.0026 UI after trim.
It costs a twenty-first deck, so it is left out of the sign-off run. Not run: draws on the dividers, the reset retimer and the DACs, other data
phase codes, the crossed corners, and a trim set by the logic on transistors.

6 Lane results
--------------

The lane bench (``python3 -m khafe.bench lane``) first does all that the model bench does at its
corner (section 9): it builds the model's tables from the corner's circuits, trains
``khafe_core`` on the model, and takes the timing margin, the model eye and the eye of the
logic's scan. It then builds the whole lane deck on the trained codes, sends 300 bits of
PRBS7, and compares the bits at the eight deserialiser outputs, read once per clk2g period,
with those sent after a lag search that also allows up to 16 received bits before the first
sent one. The first 24 bits are left out while the lane settles. The eye at the slicer input
is measured on the differential summing-node voltage, with each bit's slot set by the sent
bits, over 64 phases a UI, and its open run of phases goes on into the next slot where the eye
straddles a slot boundary. The sampling offset is the distance from the eye centre to the
rising edges of ``ckd`` and ``ckdb`` at the slicer pins, and the row takes the worse of the two.
The model and scan agreement rows take the larger of the relative height and width errors
against this eye. The energy is the mean supply current of ``khafe_rx`` times VDD over the bit
rate. Each data and monitor line and ``clk2g`` carries the cells and routed capacitance that
its port drives in the routed logic, on a supply of its own (``flow/khafe_logic_load.sp``,
written by ``flow/portload.py``, ``make portload``, from the flow's routed netlist and
extraction): one ``BUFx2`` input buffer a line and the ``BUFx24`` root of the clock tree on
``clk2g``, with 0.9 to 2.7 fF of routed wire a port, and 2 fF a line and 3 fF on ``clk2g`` for
the route to the pins, which has no layout yet. The bench takes every change of the twelve
lines at the logic's ports after the rising edge of ``clk2g`` before it, and sets the earliest
and latest change against the minimum and maximum input delays of the logic's constraints
(project rows ``line_input_hold`` and ``line_input_setup``, section 8.2). The lane carries one fixed mismatch draw on every transistor of ``khafe_rx``: seed 1,
10 mV sigma of threshold from SHA-256 of the seed and the device's path, written as
``delvtrand`` (``MISMATCH_SEED`` in ``khafe/lane.py``). The model takes the offsets of the
lane's own slicers and FFE under that draw, and the table gives them. The transient runs at a 2 ps step limit with a charge tolerance of 1e-16, because the
default tolerance stopped the ff run at the clock pads; at tt, on the earlier static codes, a 2 ps
limit gave 240.5 mVppd and 0.70 UI over 300 bits with the select in the phase delays, where a
1 ps limit had given 236.7 mVppd and 0.70 UI over 330 bits before the select, with no error in
either. The table below gives the figures from the clean-clone sign-off run of commit 79e5980,
from the schematic, with the lane under its mismatch draw. Every row is met. A run of 280 compared bits proves no low error rate, and ngspice's devices are silent in
transient. The signed instants are the rising edges of ``ckd`` and ``ckdb`` against the eye's
centre, late positive, each taken modulo one UI. The spacing is the odd instant less the even
one, and the midpoint lies halfway between them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Bits compared
     - at least 254
     - 280
     - 280
     - 280
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
   * - Eye height at the slicer input
     - at least 40 mVppd
     - 59.8 mVppd
     - 67.9 mVppd
     - 55.1 mVppd
   * - Eye width at the slicer input
     - at least 0.40 UI
     - 0.92 UI
     - 0.94 UI
     - 0.88 UI
   * - Sampling instant from the eye centre, even and odd
     - at most 0.10 UI, worse of the two
     - 0.045 and 0.045 UI
     - 0.017 and 0.035 UI
     - 0.034 and 0.018 UI
   * - Signed instants, even and odd
     - 
     - −0.045 and −0.045 UI
     - −0.017 and −0.035 UI
     - −0.034 and −0.018 UI
   * - Even-to-odd spacing (project row ``sampling_spacing``)
     - at most 0.03 UI in magnitude
     - +0.000 UI
     - −0.018 UI
     - +0.016 UI
   * - Midpoint of the two instants
     - 0.05 UI in the plan (architecture, section 4); no row yet
     - −0.045 UI
     - −0.026 UI
     - −0.026 UI
   * - Latest and earliest change of the data and monitor lines after ``clk2g`` rises, at
       the routed logic's pins
     - at most 400 ps and at least 275 ps (the logic's input delays, project rows
       ``line_input_setup`` and ``line_input_hold``)
     - 331.7 and 312.8 ps
     - 366.8 and 338.7 ps
     - 311.0 and 297.1 ps
   * - Data select and skew trim code
     - 
     - 0, 19
     - 0, 18
     - 1, 25
   * - Model eye, height and width
     - 
     - 63.9 mVppd, 0.97 UI
     - 68.9 mVppd, 0.95 UI
     - 63.4 mVppd, 0.92 UI
   * - Model eye against the lane's eye
     - at most 20 %
     - 6.8 %
     - 1.7 %
     - 15.0 %
   * - Eye of the logic's scan, height and width
     - 
     - 54.9 mVppd, 0.90 UI
     - 58.0 mVppd, 0.86 UI
     - 57.8 mVppd, 0.84 UI
   * - Scan eye against the lane's eye
     - at most 20 %
     - 8.2 %
     - 14.5 %
     - 4.8 %
   * - Energy per bit
     - at most 1.3 pJ/bit at tt (stretch 0.9)
     - 0.341 pJ/bit
     - 0.262 pJ/bit
     - 0.525 pJ/bit
   * - Energy per bit by block: FFE, slicers, clocks, deserialisers
     - 
     - 0.276, 0.026, 0.035, 0.004 pJ/bit
     - 0.206, 0.019, 0.034, 0.003 pJ/bit
     - 0.442, 0.039, 0.040, 0.004 pJ/bit
   * - Monitor word slip at the trained monitor code
     - 
     - 0
     - 0
     - 0
   * - Offsets under the draw, even, odd, monitor and FFE (model input)
     - 
     - −8.6, 19.9, −17.1, −0.8 mV
     - −8.9, 20.9, −17.9, −0.6 mV
     - −8.6, 20.1, −17.1, −1.4 mV
   * - CPU time of the lane bench, model and training included
     - 
     - 28.0 min
     - 25.4 min
     - 31.1 min

Under the draw the odd slicer's clock rises 3.7 to 5.2 ps earlier than the even one's, modulo
one UI, at select 0 with the skew trim at code 32, and 2.6 to 3.1 ps later at select 1 (the
clock-path mismatch bench's lane-draw option, section 5.7). The logic sets the trim from the
even and odd bits' own error counts at the edge of the data window (section 8), and the lane
trained codes 19, 18 and 25 at tt, ss and ff, which left spacings of +0.000, −0.018 and
+0.016 UI on the transistors, against 0.05 to 0.07 UI untrimmed in the clean-clone run of
79c7427. At ss the rest is about 1.1 ps. The model reads the spacing at every eighth phase code
and the trim's shift at phase code 32, while each unit of the phase line that a code switches
sits on an even or an odd stage and moves the duty cycle, so the model's spacing at the trained
phase code is not exact. The midpoint still lies up to 0.045 UI before the eye's centre at tt,
because the model's eye centre is early at the trained codes (review finding L32). At ff the
data and monitor phases trained at select 1. With the FFE wire loads doubled the ss lane
trained delay code 3, phase code 27 and skew code 17 and gave 60.1 mVppd, 0.92 UI, instants
−0.046 and −0.065 UI and a spacing of −0.020 UI, with no error over 280 bits (stretch row
``eye_height_double_wire``). The margin table of the study at every corner is given in
section 6.1. Eight benches ran at once in this run on eight cores, on a machine that ran every
bench about 1.7 to 2 times as slowly as that of the run of 3c60dac (README, section 1), and the
lane went over its cap of 22 CPU minutes there. At tt and ss the model trained other codes than
in the run of 3c60dac (section 7), for a cause not traced; the model bench at tt on commit
bf64884, without the logic's load on the lines, gave the same training as this run. The data
and monitor lines changed 311.0 to 366.8 ps after ``clk2g`` rose at the latest and 297.1 to
338.7 ps at the earliest, after its falling edge, so the logic's input delays of 400 and 275 ps
(section 8.2) leave 33.2 ps at ss and 22.1 ps at ff (design failures, section 54).

The tt and ss eyes are plotted in ``doc/eye_tt.png`` and ``doc/eye_ss.png`` by ``python3 -m
khafe.eyeplot`` from the lane folders of the clean-clone run of commit 79e5980, with the eye
centres (dashed) and the two sampling instants (solid). The eye sits below zero, the summing
node's offset under the draw at the trained taps, which the trims carry.

6.1 Doubled FFE wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~

No analog layout is drawn on ASAP7, so the layout's wire is studied on the schematic. Corner
parameter ``ffe_wire`` scales the wire capacitance on every local net of the FFE delay line and
summing node, where 1 is the estimate of section 2. The lane bench was run at every corner with
the estimate and with it doubled, and each run trained the logic on the model built at its own
setting, so the codes are those that the logic finds with the heavier wire. The margin table
below gives the six runs (``make wirestudy``), all from the schematic under the lane's
mismatch draw except the timing margin, which is from the model.

.. include:: margin_table.rst

No block broke with the doubled wire. Every run compared all its bits without an error, trained
to a done lane and met every row of the lane, and the monitor word slip stayed 0. The runs at
the estimated wire are the same as those of the clean-clone run in section 6. Doubling the
wire moved the eye height by −1.5, +9.4 and +2.8 mVppd at tt, ss and ff and the eye width by
−0.01, 0 and −0.03 UI. The model's timing margin at 1e-12 moved from 0.64 to 0.62 UI at tt,
stayed at 0.57 UI at ss and rose from 0.60 to 0.64 UI at ff. The worse sampling instant moved
from 0.066 to 0.041 UI at tt, from 0.077 to 0.069 UI at ss and from 0.035 to 0.059 UI at ff,
so at ff the doubled wire takes 0.024 UI more of the 0.10 UI row. The model eye stayed within
10.0 % of the lane's and the scan eye within 13.5 %. The trained delay code moved by 7, 1 and
3 codes and the main tap by 3, 3 and 3 codes. These moves are not attributed to the wire
alone, because the delay search's choice also follows the noise draw (design failures,
section 25). The lane bench took 14.8 to 18.2 CPU minutes a run, two or three runs at a time
beside a clean-clone sign-off run.

6.2 Bench clock phase
~~~~~~~~~~~~~~~~~~~~~

The bench clock's first rising edge is placed at 20 ps, and the model takes its sampling
instants from the same edge. Corner parameter ``clock_phase`` moves that edge later by a
fraction of a UI in the lane deck and in the model alike, so the logic trains on the phases that
the transistors then see. It is read once, as ``SIGNOFF_CLOCK_PHASE`` in ``khafe/lane.py``, and
a value outside 0 to 2 UI or one that is not a number stops the bench. Without the parameter,
or at 0, the lane deck is unchanged byte for byte. ``make clockphases`` runs the lane at ss and
ff with the clock 0.25 and 0.5 UI later (``signoff sim signoff/khafe.toml lane --corner ss,ff
--at clock_phase=0.25,0.5 --at ffe_wire=1``), outside CI, and ``python3 -m khafe.wiretable
--phases`` writes the table below beside the runs of section 6.1 at the 20 ps edge. All figures
are from the schematic under the lane's mismatch draw, except the timing margin, which is from
the model.

.. include:: clock_phases.rst

All four moved clocks trained to a done lane, compared 280 bits each without an error and met
every row of the lane. At ss the monitor phase spans 187 ps, about 3 UI, so these runs need no
eye joined across the span's ends, and the phase codes stayed at select 0. At ff the span is
69 ps, 1.1 UI, and every run trained both phases at select 1. With the clock half a UI later
the ff lane trained delay code 25 and gave the smallest eye of these runs, 45.2 mVppd and
0.78 UI. The delay search's choice also follows the noise draw (design failures, section 25),
so the change in the eye is not attributed to the clock phase alone. The joined eye of review
case L12 is held by the logic case ``split_eye`` on the model. Each run took 14.6 to 18.1 CPU
minutes.

6.3 Timing bathtub
~~~~~~~~~~~~~~~~~~

The timing margin of the model is read from the bathtubs of the two data slicers, error rate
against sampling instant around the trained instant. Each bathtub takes the pulse at the
trained codes, the ISI of every other cursor, the slicer and FFE noise of ``.noise`` (1.83 mV
rms at tt) and 0.3 ps rms of clock jitter, and the margin is the open run of instants below
1e-12 around the trained one. The figure below gives both bathtubs at tt, with the odd curve
placed at its own instant against the even one.

.. figure:: bathtub_tt.png

   Model bathtubs of the even and odd data slicers at tt, with the 1e-12 level (red) and the
   trained instants (dashed), from the run of commit 882d819 (``make bathtub``, which runs
   ``signoff sim signoff/khafe.toml model --corner tt`` and ``python3 -m khafe.tubplot``).
   The model bench trained delay code 8 and main tap 12, and the margins are 0.64 UI (even)
   and 0.69 UI (odd). Rates below 1e-20 are drawn at 1e-20.

7 Trained codes
---------------

Every code of the lane comes from the logic's training on the model's tables at the same
corner, in the same run. The bench writes only the registers that follow from the tables (dLev
for a main tap near 24, the trim-to-threshold ratio and the phase codes in one UI) and the
start delay code 8, and starts the sequencer from reset. At delay code 0, the register's reset
value, the preset taps leave no eye at ff to align the phases on (design failures, section
25). dLev asks for about 90 mV at every corner and is held at 31 codes, so the threshold DAC's
reach sets the level that SS-LMS trains the main cursor to, and the 24-fin summing load brings
the main tap to 9 to 13 codes there. The codes of the runs of section 6 are given in the
table below. Every trained delay code lies at least two codes inside the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay code
     - Taps 0 to 4 (signed)
     - Data phase, select
     - Skew trim
     - Monitor phase, select
     - Trims even, odd, monitor
     - Bring-up (word clocks)
   * - tt
     - 8
     - 3, 12, −11, 4, −2
     - 19, 0
     - 19
     - 19, 0
     - 27, 40, 23
     - 1,497,419
   * - ss
     - 5
     - 3, 14, −16, 9, −4
     - 28, 0
     - 18
     - 27, 0
     - 27, 40, 23
     - 1,415,504
   * - ff
     - 24
     - 5, 9, −9, 5, −1
     - 25, 1
     - 25
     - 26, 1
     - 27, 39, 23
     - 1,629,924

The threshold ends at code 32 after the scan at every corner. The training at tt is plotted in
``doc/training_tt.png`` (``python3 -m khafe.traceplot`` on the training result of the tt lane in
the clean-clone run of commit 79e5980): the offset calibration, the phase alignment with the
skew trim, the coarse and fine delay search with LMS at every code, the final LMS with the
skew trim set again, the re-centring and the eye scan over one UI of phases and 64
thresholds.

8 Training logic
----------------

The training logic is synthesisable SystemVerilog in ``rtl/``. ``khafe_logic`` contains the
4:1 gearbox on clk2g, a reset synchroniser and the word-clock core ``khafe_core``, which holds
the PRBS7 and PRBS15 checkers, the register block, the measurement unit and the bring-up
sequencer. The word clock is clk2g divided by four (500 MHz). The gearbox keeps its bit order
when a select swaps the two clock phases, because clk2g moves with the swapped clock and the
word only shifts by 1 UI. Yosys (``read_slang``, generic ``synth``, one thread) maps
``khafe_logic`` of commit 712b83b to 22,271 cells with 3,138 flip-flops and no latch, against
20,795 cells and 3,076 flip-flops at commit a793255 before the data skew trim. Verilator's lint
is clean with two waivers (the unused high bits of ``wdata`` and the monitor checker's open
even and odd counts). Its path through the stock OpenROAD flow is given in section 8.2.

The ports of ``khafe_logic`` are given in the table below. ``khafe_core`` has the same code
outputs and register bus, and takes ``clk``, ``data_word[31:0]`` (bit 0 earliest) and
``mon_word[15:0]`` (bit j taken in UI 2j) in place of the gearbox's inputs.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk2g``
     - in
     - 1
     - 2 GHz line clock from the data dividers
   * - ``rst``
     - in
     - 1
     - Asynchronous reset, active high
   * - ``d``
     - in
     - 8
     - Data lines, serial order d0 d4 d1 d5 d2 d6 d3 d7, earliest first
   * - ``m``
     - in
     - 4
     - Monitor lines, even UIs, m0 earliest
   * - ``clk_word``
     - out
     - 1
     - 500 MHz word clock
   * - ``addr``, ``wdata``, ``write``, ``read``, ``rdata``
     - in, in, in, in, out
     - 8, 32, 1, 1, 32
     - Register bus on the word clock, ``rdata`` registered on ``read``
   * - ``delay``
     - out
     - 5
     - Shared delay code
   * - ``tap_mag``, ``tap_sign``
     - out
     - 5 × 5, 5
     - Coefficient magnitudes and signs (1 negative), tap 1 the main cursor
   * - ``trim_even``, ``trim_odd``, ``trim_mon``, ``threshold``
     - out
     - 6 each
     - Offset binary, 32 is zero
   * - ``phase_data``, ``sel_data``, ``phase_mon``, ``sel_mon``
     - out
     - 6, 1, 6, 1
     - Phase codes and half-period selects
   * - ``skew``
     - out
     - 6
     - Data skew trim, 32 nominal, to pins sk0 to sk5 of ``khafe_rx``

The registers are given in the table below. Code registers can be written only while the
sequencer is idle, and follow the sequencer while it runs. Any step can be started from
preloaded codes by writing the codes and then CONTROL with go, the start step and, if wanted,
single step.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Access
     - Reset
   * - 0x00
     - CONTROL
     - [0] go (pulse), [3:1] start step, [4] single step
     - RW
     - 0, 1, 0
   * - 0x01
     - STATUS
     - [2:0] step (0 idle, 1 offset, 2 phase, 3 delay, 4 LMS, 5 re-centre, 6 scan, 7 done),
       [7:3] procedure, [12:8] action, [13] busy, [14] done, [15] failed
     - R
     - 0
   * - 0x02
     - FLAGS
     - [2:0] even, odd, monitor trim at a rail, [3] no data eye, [4] no monitor eye,
       [5] monitor alignment, [6] no vertical eye, [7] main tap at full code, [8] time-out,
       [9] skew trim at a rail, [10] no skew edge, [14:12] step and [20:16] procedure that
       timed out
     - R, cleared by go
     - 0
   * - 0x03
     - DELAY
     - [4:0]
     - RW
     - 0
   * - 0x04 to 0x08
     - TAP0 to TAP4
     - [4:0] magnitude, [5] sign
     - RW
     - 0
   * - 0x09 to 0x0C
     - TRIM_EVEN, TRIM_ODD, TRIM_MON, THRESHOLD
     - [5:0] offset binary
     - RW
     - 32
   * - 0x0D, 0x0E
     - PHASE_DATA, PHASE_MON
     - [5:0] code, [8] select
     - RW
     - 0
   * - 0x0F
     - MONITOR_SLIP
     - [6:0] signed monitor bits, held to ±32
     - RW
     - 0
   * - 0x10
     - PRBS
     - [0] PRBS15, [1] invert, [2] hold, [3] clear (pulse); read only: [3] data checker
       locked, [4] monitor checker locked, [5] data and [6] monitor lock lost since the clear
     - RW
     - 0
   * - 0x11 to 0x14
     - DATA_BITS, DATA_ERRORS, MON_BITS, MON_ERRORS
     - 32-bit saturating counters; a write loads the counter (test)
     - RW
     - 0
   * - 0x15 to 0x1A
     - DWELL_TRIM, DWELL_PHASE, DWELL_SCAN, DWELL_ALIGN, DWELL_LMS, LMS_BLOCKS
     - [15:0] word clocks or blocks
     - RW
     - 128, 32, 128, 8, 16, 1024
   * - 0x1B
     - DLEV
     - [4:0] threshold codes; a larger write is held at 31
     - RW
     - 20
   * - 0x1C to 0x20
     - PRESET0 to PRESET4
     - [5:0] sign and magnitude
     - RW
     - 0, +16, −8, 0, 0
   * - 0x21
     - DELAY_SEARCH
     - [4:0] coarse step (0 means 1), [12:8] chosen delay, [29:16] best ranking figure
     - RW, R
     - 4
   * - 0x22
     - EYE_WIDTHS
     - [6:0] data and [14:8] monitor eye width in phase codes, [22:16] monitor eye height in
       threshold codes
     - R
     - 0
   * - 0x23
     - TRIM
     - [7:0] threshold-to-trim step ratio (16 is 1.0), [8] trim invert
     - RW
     - 16, 0
   * - 0x24
     - LATENCY
     - [3:0] word clocks
     - RW
     - 2
   * - 0x25 to 0x2A
     - TIMEOUT1 to TIMEOUT6
     - [23:0] word clocks a step
     - RW
     - 4096, 65536, 2097152, 131072, 65536, 1048576
   * - 0x2B
     - UI_CODES
     - [6:0] data line, [14:8] monitor line, phase codes in one UI (0 turns joining off)
     - RW
     - 0
   * - 0x2C
     - DWELL_RANK
     - [15:0] word clocks a point of the delay search's ranking
     - RW
     - 256
   * - 0x2D
     - SKEW
     - [5:0] data skew trim, a code register
     - RW
     - 32
   * - 0x2E
     - DWELL_SKEW
     - [15:0] word clocks a point of the skew trim, 256 or more
     - RW
     - 256
   * - 0x40 to 0x7F
     - CONTOUR
     - [5:0] lowest and [13:8] highest error-free threshold, [16] valid, one a phase
     - R
     - 63, 0, 0

The two PRBS checkers, one on the 32 data bits and one on the 16 monitor bits of a word, each
run a local PRBS7 or PRBS15 generator. An unlocked checker checks the received stream against
itself, and locks on the second of two words in a row that pass that check and are neither all
zeros nor all ones. Its generator then runs on from the last 15 received bits, and every bit
that differs from the generator counts as one error. Lock is lost on an all-zero or all-one
word, on more than a quarter of a word's bits in error (8 data or 4 monitor bits), and on a
change of pattern or invert, and the loss is kept in the PRBS register until a clear. Every
bit of a word taken while unlocked counts as an error, so a stuck, dead or all-equal lane never
reads error-free. The monitor's comparison with the data counts all 16 bits of a word in error
while either checker is unlocked. The data checker also counts the errors of the even and odd
word bits apart, which the even and odd slicers decide at either select (half of a word's bits
each while unlocked).

After every code write, by the sequencer or over the bus, every change of pattern or invert,
and every clear, the counters of both checkers hold for the LATENCY register plus five word
clocks. These cover the code register copy, the input register, one spare word and the two
lock words, so the counts that the bus reads start with the first word of the new code. A
centring scan (monitor trim or data trim) or an eye-scan phase that is clean at both threshold
rails has no edge and is rejected.

A phase sweep centres on the longest run of error-free codes bounded by errors on both sides,
or on an eye cut by both ends of the span and joined across them with the UI_CODES of its line.
Where that run has an even number of codes, its two middle codes lie equally far from the
window's edges, and the sweep takes the one on the side whose bounding code read fewer errors,
because the eye reaches further there. Equal counts keep the lower code. The counts are held
to 12 bits for this comparison.

The data skew trim (SKEW) sits in the data phase delay between the phase splitter and the
half-period select. A higher code delays the phase that clocks the even slicer at select 0,
which clocks the odd slicer at select 1, so one code corrects the spacing at both selects.
The sequencer sets it after the data sweep of the phase alignment and again after the data
realignment that follows SS-LMS. It holds the data phase at the bounding code of the data
window that has more codes beyond it, walked to from the centre through the window, and
counts the even and odd bits' errors apart for DWELL_SKEW word clocks a point. The trim then
steps one code a point towards the slicer with more errors, which samples early at the low
edge and late at the high edge, and stops where the two counts are equal or cross, so it ends
within one code of the match. A point with no error moves the hold one code further out,
because the window widens as the spacing narrows. The data checker keeps its lock at these
points, so a point past the eye's edge is counted bit by bit. The phase then walks back to
the window's centre one step a word clock.

The trim moves the midpoint of the two instants by at most half its own move, depending on
how it divides between the two phases. A sweep in whole phase codes resolves such a move only
beyond about half a code, so the data window is swept again when the trim has moved 4 codes or
more (2.4 ps at 0.6 ps a code, a midpoint move of up to 1.2 ps against a phase step of about
3 ps at ss), and is otherwise kept. Three outcomes are flagged failures: the trim at a rail
that still wants to move (``skew_rail``), a hold that reaches code 0 or 63 without an error,
and a point whose errors reach 7/16 of the bits, as a checker that never locked or runs one
bit off the stream gives (both ``no_skew_edge``).

The alignment check makes an odd lag even by swapping the monitor's select, which moves the
monitor's instant by one UI plus its own line's even-against-odd error (up to 0.07 UI, L37).
After such a swap the monitor phase is swept again before its trim is centred or SS-LMS runs,
and the alignment is checked once more. That sweep keeps the eye that holds the phase at which
the alignment passed, because the eyes one UI away pair the monitor with the odd bits. Where
that eye is cut by an end of the codes, its joined centre is taken in the same part of the
codes, or the end code if the centre lies beyond it. A second swap after the sweep sets
``mon_align``.

The sequencer follows the steps below. Each step has its own time-out, and every phase code
moves one step a word clock. The word clocks of each step are those of the nominal case of the
logic bench (run given below).

.. list-table::
   :header-rows: 1

   * - Step
     - Function
     - Word clocks
   * - Offset calibration
     - Taps at zero, binary search of each trim to half ones, flag at a rail
     - 940
   * - Phase alignment
     - Data phase centred on the PRBS checker's eye, data skew trim set at the window's edge
       (the window swept again after a trim move of 4 codes or more), monitor phase on its own
       eye, monitor against data alignment (the monitor swept again after a select swap),
       monitor trim centred by a threshold scan
     - 16,365
   * - Delay search
     - Coarse codes at the DELAY_SEARCH step, then the unvisited codes within one step of
       the leader. Each code is warm-started from the taps of the last code that trained (a
       fine code first from the leader's), both phases are realigned, SS-LMS runs and the
       monitor trim is re-centred. The code is then ranked by the monitor eye's width at zero
       threshold (a phase sweep) times its height at the monitor phase (a threshold scan),
       each at DWELL_RANK word clocks a point. A code whose taps rail at ±31 or that opens no
       eye ranks last, and the chosen code is the middle one of the longest run of codes at
       the best figure
     - 1,046,133
   * - SS-LMS
     - Five taps from the monitor's errors, dLev held, main tap at full code flagged; the
       taps kept are the rounded mean over the last 64 blocks. The data phase is then
       realigned, the skew trim set again and the monitor aligned and its trim centred
     - 42,204
   * - Re-centring
     - Data trims moved by the eye's vertical centre
     - 17,541
   * - Eye scan
     - Monitor phase re-centred on its own whole eye, then one UI of phase codes (UI_CODES of
       the monitor line) centred on it × 64 thresholds × 128 word clocks on the monitor's own
       PRBS checker
     - 458,785
   * - Total
     -
     - 1,581,968 (2^22 is 4,194,304)

At DWELL_RANK = 256 a ranking point counts 4,096 monitor bits, so a point at a bit error
rate of 1e-3 reads clean 1.7 % of the time. The scan clears the contour, then visits UI_CODES
phase codes of the monitor's select centred on the monitor's phase (every code when UI_CODES
is 0), taking a code that runs past an end of the codes one UI of codes back and walking the
phase there one step a word clock. The scanned eye is the run of open codes through the
monitor's phase, joined across code 63 and code 0 through UI_CODES, because codes one UI apart
show the same eye to the monitor's own checker.

The logic bench (bench ``logic``, ``python3 -m benches.logic.loop_run``) drives the real
``khafe_core`` in Verilator against the model's link, one callback per word clock, on model
tables with a known answer that need no SPICE (a two-pole channel, a 1.2 ps phase step, 1.75
and 1.9 mV DAC steps and 1 mV rms of noise). Except for the nominal bring-up, its cases start
from preloaded registers with short dwells. The lane's skew trim moves the two data phases by
0.3 ps a code in opposite directions, and the skew cases move the even slicer's phase alone by
0.6 ps a code. Its 47 cases are given in the table below, with the results of one run of the
bench on commit 712b83b (``python3 -m benches.logic.loop_run``, 4.68 CPU minutes, all cases;
4.18 in an earlier run of the same cases).

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Result
   * - nominal
     - Whole bring-up from reset with slicer offsets of +20, −20 and +20 mV on the even, odd
       and monitor slicers, on tables with the ss delay spread and an echo; the model eye is
       open at the trained codes, the data instant is within 0.10 UI of the model's centre,
       the main tap is below 31, and the delay loses at most 10 % of the model's best width
     - fail, delay 11 (23 % of the width lost) from the start delay code 8, 1,581,970 word
       clocks; at commit 4a4a358 noise seeds 2, 3 and 4 chose 13, 10 and 11 (design
       failures, section 25)
   * - unreachable_offset
     - 70 mV on the even slicer ends in ``trim_even_rail``
     - pass
   * - unreachable_offset_odd, unreachable_offset_mon, unreachable_offset_low
     - 70 mV on the odd and on the monitor slicer, and −70 mV on the even slicer, end in the
       matching rail flag
     - pass
   * - reachable_offset
     - 45 mV on the even slicer trimmed within two codes, no flag
     - pass
   * - off_centre
     - Phase alignment and SS-LMS from a data phase 0.5 UI off centre (R4)
     - pass, 0.012 UI from the centre
   * - centre_rounding_up, centre_rounding_down
     - Phase alignment alone on an eye whose centre lies between two phase codes (a quarter
       and 0.65 of a code above the bench's centre code), with clean windows of 38 and 40
       codes; the data phase ends on the code whose mean even and odd instant lies nearest
       the model's eye centres (L32)
     - pass, 0.000 and −0.004 UI from the centres, where the nearer neighbours lie 0.016 and
       0.016 UI off
   * - main_tap_full
     - A half-gain channel flags the main tap at 31 (L2)
     - pass
   * - ffe_offset
     - An 18 mV FFE offset removed by the re-centring, every trim within two codes (R9, L14)
     - pass
   * - delay_search
     - The delay search from register-preloaded codes with the ss delay spread, against the
       model's widest eye over all 32 codes (R10, L19)
     - pass, 7 % of the width lost
   * - eye_scan
     - Scan contour of a noise-free model eye within one step at every scanned phase, mean
       shift under half a step, no contour outside the scanned codes (R11)
     - pass
   * - scan_straddle_63, scan_straddle_0
     - Monitor eye centred on code 62 and on code 0 (52 codes a UI), so that both ends of the
       codes cut it; the joined scan eye within two codes and two steps of the model's (L18,
       L28)
     - pass, 48 codes and 39 steps against 48 and 39
   * - monitor_lag
     - Monitor started 32 UI out of alignment (S1)
     - pass
   * - monitor_lag_minus_4, monitor_lag_minus_2, monitor_lag_2
     - Monitor started −4, −2 and +2 UI out of alignment, the three relations that the
       start-state run gives without a reset pulse (S1, section 5)
     - pass
   * - split_eye
     - Data eye cut at both ends of the span, joined through UI_CODES (S3, L12)
     - pass
   * - timeout 1 to 6
     - Each step's time-out sets the flag with the right step
     - pass
   * - stuck_at_0, stuck_at_1
     - Every data and monitor line held at one level: the re-centring ends in
       ``no_level_eye``, the scan in ``no_mon_eye`` with no contour point, a bring-up in the
       trim rail flags, and the counters read every bit in error with both checkers unlocked
       (L15)
     - pass
   * - flipped_bit
     - One data bit inverted in a locked, clean stream counts exactly one error (L15)
     - pass
   * - prbs15_phase
     - Phase alignment on PRBS15 from the preset taps (L24)
     - pass, data window 37 codes, and 40 and 39 codes at noise seeds 2 and 3. At commit
       4a4a358 it failed with ``mon_align``, because the preset taps left the bench channel's
       PRBS15 eye clean at one phase code (design failures, section 22); which change of
       commit 712b83b made it pass has not been traced
   * - prbs15_counters
     - On PRBS15: SS-LMS and realignment unflagged; 100 word clocks counted with no error and
       both checkers locked; counters zero when read after a clear; bit and error counters
       loaded near full scale saturate at 2^32 − 1 (L24, L16)
     - pass
   * - bus_hold
     - The even trim at its rail, then its own code on the next word clock and a clear on the
       one after; 100 word clocks later the counters read no error (L16)
     - pass
   * - dlev_31, dlev_32, dlev_40
     - DLEV written as 31, 32 and 40 reads 31, and SS-LMS from the preset taps leaves the
       main tap positive and the model eye open (L17)
     - pass
   * - skew_trim
     - Phase alignment on a 3.5 ps phase step with the odd slicer 4.6 ps early at select 0
       (0.074 UI, seed 1's draw at ss); the even-to-odd spacing ends within 0.03 UI and the
       data instant within 0.10 UI of the model's centre (L31, L35)
     - pass, +0.003 UI at skew code 24, instant 0.000 UI from the centre
   * - skew_after_select
     - The same lane; phase alignment at select 0, then both selects written to 1 before
       SS-LMS, so the realignment after SS-LMS runs at the other select. The spacing at the
       final select within 0.03 UI (L34)
     - pass, +0.006 UI at select 1 and skew code 25; the alignment's code 24 gives −0.003 UI
       there
   * - monitor_select
     - Monitor one UI off the data, so the alignment check swaps its select, whose instant
       moves by one UI and 4.4 ps (0.07 UI); the monitor swept again over all 64 codes at the
       new select, its instant within 0.035 UI of its own eye's centre and its slip right (L37)
     - pass, 0.000 UI from the centre at select 1

The fault ``checker_without_lock`` (``tests/faults/checker_without_lock.patch``) makes an
unlocked checker count the received stream's own check, under which an all-zero word is
clean. The logic bench's stuck-lane cases catch it (``stuck_at_0_counters``).

The training spread is given in the table below, from one ``make spread`` on commit a31a21d.
At each corner it builds the model's tables and trains ``khafe_core`` from reset six times, at
noise seeds 1, 2 and 3 with PRBS7 and with PRBS15 as both the link's pattern and the checkers'
mode. Each margin is the model's estimate at 1e-12 for the worse data slicer at its trained
instant, with 0.3 ps rms of clock jitter and the FFE noise of ``.noise`` at that training's codes
(2.4 to 3.5 mV rms with the slicer's). The design target is a worst margin of 0.40 UI at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - PRBS7, seeds 1 to 3
     - PRBS15, seeds 1 to 3
     - Worst, spread
     - Delay codes
     - Bring-up (word clocks)
   * - tt
     - 0.711, 0.719, 0.727 UI
     - 0.734, 0.723, 0.727 UI
     - 0.711 UI, 0.023 UI
     - 3, 5, 2, 0, 0, 0
     - 1,253,676 to 1,491,202
   * - ss
     - 0.609, 0.648, 0.613 UI
     - 0.645, 0.648, 0.648 UI
     - 0.609 UI, 0.039 UI
     - 2, 2, 1, 0, 2, 2
     - 1,132,387 to 1,375,125
   * - ff
     - 0.684, 0.711, 0.770 UI
     - 0.754, 0.746, 0.691 UI
     - 0.684 UI, 0.086 UI
     - 13, 6, 8, 7, 5, 4
     - 1,681,433 to 1,684,111

Every training ended done and unflagged. The trained delay code still varies with the seed at
ff (4 to 13), where the monitor eye changes little over those codes, but the margin moves by
less than 0.09 UI. Before the taps were averaged at the end of SS-LMS, the same target gave
0.266 UI at ss (design failures, section 21).

8.1 Planted faults
~~~~~~~~~~~~~~~~~~

Each fault below is a deliberate slip, kept as a patch under ``tests/faults/``, that the sign-off
run plants in a copy of the project. It must turn an item that passes on the clean design into
one that fails. A fault aimed at a row reruns that row's bench at every corner and is judged
against the clean figures of the same run. A fault with its own test runs that test on a clean
copy and on the patched one. The faults are listed in the table below. The clean-clone
sign-off run of commit 79e5980 judged all four caught in 800 s of wall time (428 s in that of
3c60dac, on a faster machine). The CPU minutes
given for the patched copies are from the clean-clone run of 882d819, except for
``checker_without_lock``, whose patch was made again on the PRBS checker with its even and odd
counts and took 0.49 CPU minutes in the run of 3c60dac. The fault in the flow's set-up, ``word_clock_root_not_kept``, is described in
section 8.2.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted in
     - Caught by
     - CPU minutes
     - Run
   * - ``checker_without_lock``
     - ``rtl/khafe_prbs_check.sv``
     - Logic bench, cases ``stuck_at_0`` and ``stuck_at_1`` (own test, ``stuck_at_0_counters``
       fails)
     - 0.60 (and 0.52 for the clean copy)
     - Clean-clone run of 882d819
   * - ``dcode_bits_swapped``
     - ``circuits/khafe_dcode.sp``
     - Row ``tap_delay_step`` of bench ``delay``: 21.30, 27.40 and 14.29 ps at tt, ss and ff
       against at most 4.5 ps in the faults run of 19448eb
     - 1.94 (0.87, 0.54 and 0.53 at tt, ss and ff)
     - Clean-clone run of 882d819
   * - ``threshold_msb_halved``
     - ``circuits/khafe_vth.sp``
     - Threshold table check at tt (own test): the step from code 47 to 48 is −6.710 mV
     - 0.020 (and 0.021 for the clean copy)
     - Clean-clone run of 882d819

The decoder fault swaps delay bits d2 and d3 on the subcircuit line of ``khafe_dcode``, as a slip
in pin order would. Every step of d2 then switches two capacitor segments of each delay cell,
and every step of d3 only one. In the faults run the largest step between adjacent codes was
3.75, 4.38 and 2.62 ps at tt, ss and ff on the clean design, and 21.30, 27.40 and 14.29 ps with
the patch (bench ``delay`` on the schematic, 32 codes of four cells). Design runs of commit
4aa4b53 at tt (``signoff sim signoff/khafe.toml delay --corner tt``, clean and patched) show the
shortest and longest delays unchanged at 24.55 and 107.87 ps.

The threshold fault draws the tp-side mirror of bit 4 in ``khafe_vth`` with 8 fins, where its
comment and the tn side give 16. Codes 48 to 63 then carry close to half of bit 4's current, so
the threshold falls from code 47 to 48, and +dLev (code 63) lies nearer zero than −dLev (code
1). The model takes its threshold table from the transistors, so the fault moves its rows. The
table below compares the model bench at tt on the clean tree and on a copy with the patch
applied (design runs of commit 4aa4b53, ``signoff sim signoff/khafe.toml model --corner tt``).
Every figure is from the model on tables built from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - Fault planted
   * - Timing margin at 1e-12, worse slicer (row ``timing_margin``, estimate)
     - 0.496 UI
     - 0.625 UI
   * - Bring-up to a trained and scanned lane (row ``bringup``)
     - 1,422,175 word clocks
     - 1,491,193 word clocks
   * - Trained delay code, and taps 0 to 4 (signed)
     - 10, and 3, 12, −10, 3, 0
     - 16, and 4, 7, −8, 5, −2
   * - Monitor slicer offset under the lane's draw
     - −17.1 mV
     - −9.9 mV
   * - FFE noise at the trained codes
     - 1.53 mV rms
     - 1.24 mV rms
   * - Model eye at the trained codes
     - 53.5 mVppd, 0.84 UI
     - 54.8 mVppd, 0.92 UI
   * - Eye of the logic's scan
     - 46.3 mVppd, 0.76 UI
     - 45.9 mVppd, 0.82 UI
   * - CPU time of the bench
     - 3.62 min
     - 3.60 min

Both rows stay within their limits, and the margin is even larger with the fault, so neither
row can catch it. The full-code tap gains and the even, odd and FFE offsets do not move. The
fault is caught by a check of the threshold table against the register semantics (``make
tablecheck``, which runs ``python3 -m khafe.model.tablecheck threshold --corner tt``). The check
runs the model's slicer deck alone (22 operating points and one ``.noise`` of a slicer with its
trim and threshold DACs), builds the threshold table as the model does, and prints a line with
``fails`` for every step out of range. Every step other than code 31 to 32 must lie within 0.75
to 1.25 of the median step, and the step from code 31 to 32 within a quarter of it, because the
scan and dLev take one step size for every code. In design runs of commit b12e768 on the clean
design, the median step was 1.076, 1.209 and 1.091 mV at tt, ss and ff, with every step within
0.2 % of it, and each run took 0.024 CPU minutes. A log that is missing, garbled or short of an
operating point gives no table, and the check then reports the table as not built.

A fault aimed at a row needs the clean figures of every row from the same run. A whole run takes
them from its own spec check, so in the clean-clone run of 882d819 the three faults took 2.6
CPU minutes of the 25 allowed for all four, and 3.1 with the clean copies of the own tests.
Under ``--only faults`` the sign-off command runs the whole clean specification first. In a
run of that form on commit 19448eb at ``-j 2`` it reached the command's 60-minute time-out
before the decoder fault was judged, so that form is not a quick check.

8.2 Physical flow
~~~~~~~~~~~~~~~~~

``khafe_logic`` is taken through the stock OpenROAD-flow-scripts flow on the ASAP7 RVT cells
by the bench ``flow`` (``python3 flow/flow.py``, ``make flow``), with the design configuration
``flow/config.mk`` and the constraints ``flow/constraints.sdc``. The script runs the flow's own
targets from synthesis to the final report in the bench's working folder, with ``NUM_CORES``
from the cores the process may use. It then times the routed netlist with the flow's extracted
parasitics in two OpenSTA sessions, one with the slow (SS) Liberty alone and one with the fast
(FF) Liberty alone, with propagated clocks and the constraints as the flow wrote them. Every
figure it prints is read from a report of that run: the router's last violation count, the
worst setup and hold slack over every path group, the clock periods of
``report_clock_properties``, the derates as the timer writes them back, the cell count of the
final netlist (fill and tap cells left out) and the core area of the flow's final metrics. A
missing or unparsed report stops the bench with an error.

Synthesis maps to the slow corner (``CORNER = WC``), and the flow repairs timing at both
corners (``CORNERS = slow fast``). The constraints are given in the table below, in ps as the
SDC takes them.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - ``clk2g``
     - 500 ps at its port
   * - ``clk_word``
     - Generated clock, ``clk2g`` divided by 4 (2000 ps), on the inverter that drives the
       word clock's tree
   * - Clock uncertainty
     - 10 ps, setup only
   * - ``clk2g`` to ``clk_word``
     - Setup from the line edge 1 ns before the word edge, hold against the one 1 ns after
       (multicycle 2 and 3, start clock), because a word loads two line clocks before the word
       clock rises
   * - ``d``, ``m``
     - Input delay 400 ps (80 % of the line period) and at least 275 ps after ``clk2g`` rises,
       because ``khafe_deser`` and ``khafe_retime`` change the lines after it falls; the lane
       bench holds both against the lines' changes at the routed logic's pins (section 6)
   * - ``addr``, ``wdata``, ``write``, ``read``
     - Input delay 800 ps (40 % of the word period) and at least 100 ps after ``clk_word``
   * - Code outputs and ``rdata``
     - Output delay 800 ps and at least 0 ps against ``clk_word``
   * - ``rst``
     - False path (asserted asynchronously, released through the synchronisers)
   * - Ports
     - Inputs driven by ``BUFx2``, outputs loaded with 2 fF
   * - On-chip variation
     - ``set_timing_derate -early 0.95 -late 1.05`` on every cell and net delay

The flow runs with its stock scripts. The settings that differ from its defaults are the
following:

- ``ADDER_MAP_FILE`` is empty, so ABC maps the adders from gates (design failures, section 45).
- ``POST_FLOORPLAN_TCL`` (``flow/post_floorplan.tcl``) gives the gearbox's slot decode and the
  ``clk_word`` port their own inverter on the ``slot[1]`` flop, and ``PRE_CTS_TCL``
  (``flow/pre_cts.tcl``) keeps the word clock's inverter through the tree step (design
  failures, sections 43 and 44). The netlist keeps the function of the RTL.
- Core utilisation 45 %, placement density 0.60, repair margins of 30 ps (setup) and 20 ps
  (hold), ``SKIP_LAST_GASP = 1``.
- Global placement is neither timing- nor routability-driven, metrics are reported by the
  final step only, and the tools' OpenMP threads wait passively, to save CPU time.

The results are given in the table below, from the clean-clone sign-off run of commit 79e5980
(``.ci/run`` on eight cores, ``NUM_CORES = 8``), with the logic that sets the data skew trim and
the lines' input delays of 400 and 275 ps. They come from the stock flow's routed layout and
OpenSTA. The worst setup paths at both corners end at the gearbox's flops that take the data
and monitor lines from the ports (``data_word[24]`` to ``data_word[31]`` and ``mon_word[15]``,
+0.0349 to +0.0428 ns at the slow corner). The limits are those of the locked
rows ``flow_route`` to ``flow_derate``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow corner
     - +0.0349 ns
     - at least 0
   * - Worst hold slack, slow corner
     - +0.0254 ns
     - at least 0
   * - Worst setup slack, fast corner
     - +0.0701 ns
     - at least 0
   * - Worst hold slack, fast corner
     - +0.0207 ns
     - at least 0
   * - Word clock period as timed
     - 2.000 ns
     - at most 2.0
   * - Line clock period as timed
     - 0.500 ns
     - at most 0.5
   * - Derate, smaller of early and late
     - 5.0 %
     - at least 5
   * - Cells of the final netlist
     - 30,320
     -
   * - Core area
     - 7,587 µm²
     -
   * - CPU time of the bench, all children
     - 198.1 CPU minutes
     - 50 (cap)

With the old input delays of 200 and 40 ps, the clean-clone runs of commits b0c91e7 and
3c60dac gave +0.0499 and +0.0241 ns at the slow corner and +0.2458 and +0.0207 ns at the fast
one, on 30,347 cells, in 121.4 and 129.5 CPU minutes. The run of 79e5980 took 198.1 on a machine
that ran every bench about 1.7 to 2 times as slowly (detailed routing 1,654 s of wall time). The
bench took 121.4 CPU minutes in the run of b0c91e7, against 100.2 in the run of commit c02f150 before the skew
trim's sequencer steps (29,051 cells, 7,256 µm²). Detailed routing took 101 of them (5,935 CPU
seconds of user time by its log, 18.5 minutes of wall time at 5.5 cores). In the run of
c02f150 it took 82.7 (6.3 in pin access, 26.3 in the first of four iterations, which left
6,567 violations, and the rest in the three that cleared them), and global routing 8.4 (6.0 in
the pin access that it runs before routing). Reporting metrics only at the end, placement
without timing or routability driving and passive thread waits were taken first, and cut the
placement steps from about 4.5 to 1.2 CPU minutes, but none of them touches routing. The cost
follows from the cell count, of which the flip-flops on the word clock are a large part
(design failures, section 46).

The figure below shows the routed block, metal 2 to metal 7, drawn from the flow's final GDS by
``flow/plot.py`` (``make routeplot``) from the same run.

.. figure:: logic_routed.png

   Routed ``khafe_logic``, metal 2 to metal 7, from the run of commit c02f150 (``make flow``,
   then ``make routeplot``). The horizontal bands are the power rails and straps.

The layout fault ``word_clock_root_not_kept`` (``tests/faults/word_clock_root_not_kept.patch``)
empties the flow's clock tree hook ``flow/pre_cts.tcl``, as if its body had been lost when the
set-up was copied. The flow's ``repair_clock_inverters`` then clones the word clock's root
inverter next to its loads and removes the original, which holds the generated clock's source
pin, and the clock tree step stops on a crash (signal 11 in ``TritonCTS``, design failures,
section 43). It is caught by its own test, the flow script run through the clock tree
(``python3 flow/flow.py --until cts``), which fails with ``make cts failed`` on the patched
copy. In a design run on a patched copy of commit 492e51c on one core, the flow crashed in the
clock tree step after 4.7 CPU seconds of it. A fault aimed at a row of the flow bench would
rerun the whole flow, which costs as much again as the bench itself, and the whole run has no
room for that.

A first layout fault, ``word_clock_divided_by_8``, divided clk2g by 8 for the word clock in
the constraints, the count of data lines in place of the gearbox's four slots. The bench's
script on a patched copy of commit c02f150 printed ``word_period_ns = 4.0000`` against at most
2.0 (row ``flow_word_period``), with every other figure within its row. That run was restarted
from detailed routing, so its CPU time is not known. It was left out of the configuration for
its cost.

9 Model
-------

The Python model in ``khafe/model/`` works bit by bit on tables that it takes from ngspice at
each corner. The channel comes from ``.ac`` of the transmitter pads and the ladder into the
lane's receiver, by a scikit-rf vector fit with the delay taken out and put back as a pure
delay, and its pulse is checked against an FFT of S21. The fit takes its 0 Hz point from the
ladder's magnitude at 50 MHz and four points filled in below the grid, and fails if it strays
from that value by more than 1 %. It gives 0.4855, 0.5207 and 0.4453 against the ladder's
0.4860, 0.5211 and 0.4455 at tt, ss and ff, so the pulse carries no false tail. Each tap's transfer comes from ``.ac``
at all 32 delay codes with the receiver loaded as in the lane, the summing node's admittance
with and without each array, and a large-signal scale of each tap from three transients at
the operating amplitude. The DAC tables come from operating points of a slicer with its trim
and threshold DACs. Every other table is built on the lane's own instances under the lane's
mismatch draw (seed 1): the termination, the FFE and the three slicer loads of the FFE, channel
and noise decks, and every instance of the phase-table deck, each a copy with the ``delvtrand``
of the lane's device at the same path. The DAC tables stay nominal, and so does the committed
phase bench. The slicer offsets are those of the lane's own even, odd and monitor slicers
under the draw, found by the untrimmed bisection of the slicer mismatch bench at the corner
with their deserialisers, and the FFE's offset is the summing node's offset under the draw at the preset
taps and delay code 8. The phase tables hold the instants of the even, odd and monitor slicers' clocks from the
bench clock's pins at every eighth phase code, interpolated between them, and at codes 0, 32
and 63 at select 1; they come from the phase bench's circuit, written as a shorter deck by
``khafe.phasedeck``. The same deck gives the even and odd instants at data phase code 32 and
select 0 for skew trim codes 0, 16, 32, 48 and 63 at least. The model takes each phase's
shift against code 32, interpolated over the 64 codes, and gives the even phase's shift to the
odd slicer at select 1, where the select swaps the two phases. A deck without these lines, or
whose lines at code 32 lie more than 2 ps from the phase table's, fails, and so do saved
tables of a corner without them; only the synthetic reference tables take no shift. The noise is ``.noise`` of the FFE from 50 Ω pads to the summing node at
the logic's preset codes for the link, and at the trained codes for the margin, and of the
slicer's input pair, each taken in a window of half a UI, which is an assumption. The link (``khafe.model.link``) gives the data and monitor words at the
logic's word interface, and a statistical eye (``khafe.model.stateye``) gives the timing margin
at 1e-12 with 0.3 ps rms clock jitter.

The model bench (``python3 -m khafe.bench model``) builds the tables at its corner, trains
``khafe_core`` on them from reset, and prints the bring-up's word clocks, the trained codes, each
tap's full-code gain, the model eye, the eye of the logic's scan and the timing margin of the
worse data slicer at its trained instant. Its figures are given in the table below, from the
lane bench's model part at each corner in the clean-clone run of commit 4a4a358 (the model
bench's tables and training with the same seeds). The margin is an estimate from the model, with the noise in the
table and 0.3 ps rms of clock jitter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Full-code tap gain, taps 0 to 4
     - 0.388, 0.727, 0.672, 0.334, 0.342
     - 0.373, 0.554, 0.441, 0.199, 0.176
     - 0.377, 0.815, 0.838, 0.438, 0.482
   * - FFE noise at the trained codes, and the total with the slicer's
     - 1.53 and 1.80 mV rms
     - 2.28 and 2.61 mV rms
     - 1.96 and 2.12 mV rms
   * - Bring-up to a trained and scanned lane (row ``bringup``)
     - 1,422,175 word clocks
     - 1,371,164 word clocks
     - 1,609,888 word clocks
   * - Timing margin at 1e-12, worse slicer (row ``timing_margin``, estimate)
     - 0.50 UI
     - 0.59 UI
     - 0.56 UI
   * - Model eye at the trained codes
     - 53.5 mVppd, 0.84 UI
     - 68.9 mVppd, 0.95 UI
     - 57.7 mVppd, 0.94 UI
   * - Tables and training CPU time
     - 1.7 and 1.1 min
     - 1.7 and 1.1 min
     - 1.9 and 1.2 min

The FFE noise exceeds its budget of 1.5 mV rms at the trained codes at every corner, by less
than before the 24-fin summing load (3.6 mV at tt; design failures, sections 12 and 14). It
follows the trained taps, and the codes of this run carry more tap weight at ss and ff than
those of the run before (1.79, 2.35 and 1.55 mV rms at tt, ss and ff). The model adds the FFE offset to every slicer at every code, where it
should scale with the trained taps, so the offset calibration at zero taps takes it up and the
re-centring has little left to remove (``signoff/pending``, ``ffe_offset_model``).

10 Open items
-------------

What is not met is listed in ``signoff/pending``, which CI prints before every sign-off run, and
summarised here. Every part of the specification is built.

One row of the specification is missed. The logic bench fails ``nominal`` (row
``logic_failures``, section 8), where the delay search follows the noise draw. The pending list
also names ``prbs15_phase``, in which the data sweep took a clean phase code on the bench's
two-pole channel for the eye at commit 4a4a358; on commit 712b83b it passed at noise seeds 1,
2 and 3 for a reason not yet traced. The other 46 cases pass.

The items below lie beyond the specification's rows, and are given with their reasons in the
pending list.

.. list-table::
   :header-rows: 1

   * - Item
     - What is open
   * - ``flow_cpu``, ``ci_cpu_budget``
     - The flow bench took 121 to 198 CPU minutes against its cap of 50, because detailed routing of
       the logic dominates it (section 8.2), and the whole run took 292 to 472 CPU minutes against
       its budget of 200, the most on the slowest machine
   * - ``bench_cpu_caps``, ``adc_bench_cpu``
     - On the slowest machine every bench but reset went over its cap at one corner or more, and
       the ADC bench takes 4.1 to 7.2 CPU minutes a corner against a target of 3
   * - ``clock_supply``
     - The data clock moves 5.56 ps per 10 mV of supply at ss, against a budget of 3 ps
   * - ``ffe_noise``
     - The FFE noise at the trained codes is 1.57 to 2.14 mV rms against a budget of 1.5 mV
   * - ``clock_path``, ``clocking_slicer_loads``
     - The clocking bench does not run the monitor at select 1, and its slicers carry no DACs
   * - ``divider_start_states``
     - The whole lane has not been run from each divider start state
   * - ``phase_code_steps``
     - Code steps that carry into bit 0 at ss, and the monitor after select changes at ff,
       miss their interval windows (section 5.5)
   * - ``crossed_corners``
     - Droop, linearity, input stage gain and slicer offset miss at one crossing each
       (section 2.1)
   * - ``adc_bench_loads``
     - The ADC is measured with static inputs only, and without the coefficient arrays on the
       summing node
   * - ``ffe_offset_model``, ``threshold_table``
     - The model adds the FFE offset at every code, and its threshold table reaches about 24 %
       less than the transistors
