..
   ---------------------------------------------------------------------------
   failures.rst    design failures met, with cause and fix
   ---------------------------------------------------------------------------

Khafe design failures
=====================

Each entry names the failure as it was seen, its cause and the fix that is in the design now.

1 Lane operating point did not converge
---------------------------------------

The first whole-lane deck spent five minutes in gmin and source stepping and then aborted with
"Transient op failed" and NaN on every node. The analog front end and the slicers alone
converged, and the clock path with the deserialisers alone did not. The AC-coupled clock
receiver is self-biased, so at DC its output and every clock net sit at the inverter trip
point, where every transmission-gate latch in the dividers and deserialisers is half open and
metastable. Newton iteration has no defined state to find. A weak fail-safe bias (2 MOhm from
each receiver input to the opposite rail, against the 20 kOhm feedback) now parks the clock at a
rail when it is not toggling. It shifts the input by a few mV against a 400 mVpp clock. The
whole-lane operating point then converged by dynamic gmin stepping.

2 Delay cell operating point with open switches
-----------------------------------------------

With a capacitor segment switched off, the node between the switch and the capacitor was held
by leakage alone, and the operating point of the delay bench failed. Each such node has a
100 MOhm bleeder to the cell output, which sets its DC level without loading the delay.

3 Deserialisers clocked on the wrong divider output
---------------------------------------------------

The first hookup of ``khafe_rx`` clocked the even and monitor deserialisers from the ``q``
outputs of their first dividers. ``q`` moves on the rising edge of the slicer clock, when the
even slicer's output is changing, so those bits were captured about 10 ps before the data
settled. The first 150-bit lane run at tt read 11 to 16 errors in 120 bits at the
deserialiser outputs. The even and monitor deserialisers now take ``qb``, which comes from the
divider's master latch and moves on the falling edge, in the middle of the even bit. The odd
deserialiser stays on ``q``.

4 Phase delay swallows the clock at ss
--------------------------------------

With all code bits set at ss (0.665 V, 105 °C), the 32-stage phase delay, loaded as in the
receive slice, lost the 8 GHz clock half way along the line, and the code picker's phase table
at ss failed, so no codes at ss were picked. The cause first recorded here, too little drive in
the line's stages, was wrong. The lane's clock sources started at an extreme level, so the clock
receiver's 200 fF coupling capacitors and 20 kΩ feedback resistors took about 2 ns to settle,
and meanwhile the receiver's output pulses were as narrow as 18 to 33 ps. The line swallowed
those pulses. In the review of the first lane (design review, case L4), the same line passed the
clock at code 63 at ss once the bench clock started at its mean level. Every bench clock now
starts at its mean level (``lane.py``, ``clock_pwl``). A faster receiver (50 fF into 5 kΩ) was
built with the phase delay of entry 11 and is not in the design yet.

5 Sampling instants of the two slicers differ by 0.13 UI
--------------------------------------------------------

In the lane at tt the data clock ``ckd`` was high for 70.5 ps of its 125 ps period, so the odd
slicer, which samples on the rising edge of ``ckdb``, sampled 8 ps (0.13 UI) later relative to
its bit than the even slicer. The cause first recorded here, unequal loads on the line, was only
part of it. The rest came from the clock receiver still settling from a bench clock that started
at an extreme level (entry 4, design review case L4): ``ck`` was high for 76.5 ps at 1 ns and
66.2 ps at 4 ns at tt. With a clean input clock the line still amplified a small duty error
about 2.6 times at ss (case L7), because ``ckd`` drove a slicer and a divider and ``ckdb`` a
slicer only. The bench clock now starts at its mean level. Matched paths with equal loads for both clock
phases were built (entry 11) but are not in the design yet.

6 Measurement faults found on the first lane runs
-------------------------------------------------

The ngspice runner first treated every "singular matrix" warning as a failure, although the
lane's operating point passes through one on its way to converging by gmin stepping. It now
fails only on the lines that ngspice prints when an analysis is really abandoned. The monitor
alignment searched only non-negative bit lags, while the retimed monitor trails the data by a
word, so at some starts its best lag lies before the first sent bit. It reported a slip of one
word with 69 of 152 bits wrong on a run whose monitor bits were all right. The search now
starts 16 bits early and compares only whole words.

7 Padé delay cell drooped under its real load
---------------------------------------------

With the next cell and its coefficient array as load, the first cell lost 4.1 to 14.6 dB at
8 GHz through the four taps, and a buffer of equal ratio still left 2.1 to 3.8 dB. The output
impedance of a β = 1 buffer cannot hold the feed-through ratio against the array's input. Each
cell now drives a resistive-feedback inverter (80 fins, 2.4 kΩ in, 4.4 kΩ back), whose input
resistor is the section's extra load, and whose low output impedance carries the next cell and
the array. The worst loaded droop is 0.84 dB at tt, 0.62 dB at ss and 0.71 dB at ff.

8 Gain set by fin ratios was not linear
---------------------------------------

Cells whose gain came from a 1.4 to 2.4 fin ratio lost 18 to 36 % of their gain at ±0.4 V at
the pads, even with the swing attenuated, because inverter ratio gain holds only within about
0.09 V of overdrive at mid-rail. The gain of each cell is now set by a resistor ratio around a
feedback inverter, and the input stage scales the pad swing by about 0.53. The worst loss is
7.7 % at ff.

9 Last delay cell peaked
------------------------

Cell 4 rose 1.6 to 3.1 dB at 8 GHz because tap 3 carried a Padé section as load and tap 4 did
not. A dummy fifth cell now loads tap 4 like the other tap nodes.

10 Crossed input stage inverted every tap
-----------------------------------------

With the input stage's outputs crossed, every tap came out negative at sign 0, and the tap
search centred on the wrong peak and showed a saturated pre-cursor, which led to a wider
pre-cursor array. The input stage now inverts like the arrays, the pre-cursor array is back to
one unit, and ``benches/ffe_ac.sp`` prints the main tap's sign.

11 Matched-line phase delay not taken
-------------------------------------

A phase delay of two matched lines was built for the review cases L5, L7, L11 and S1: a
splitter into two identical lines for ck and its complement, cross-coupled at every stage,
16 loaded stages of four 0.38 fF units, a half-period select at the line ends, dummy dividers
on ckdb and ckmb, a reset retimed to the 8 GHz clock, and a receiver coupled by 50 fF into
5 kΩ. Its bench, with the lane's clock loads, met the step, duty, even and odd spacing, select
and lost-edge figures at tt, and a 330-bit lane at tt on it gave no error. It is not in the
design, because it gave a monotonic span of 61.4 ps at ff (row ``phase_span``, at least
62.5 ps) and a largest step of 4.38 ps at ss (row ``phase_step``, at most 4 ps), which the
first line meets, and because the data clock still moved 5.07 ps for 10 mV of VDD at ss against
a budget of 3 ps. The ss and ff spans differ by 2.48 times and the largest step at ss is 1.8
times the mean step, so the unit size alone cannot meet both rows. The steps must be made more
even before the span is widened. Its clocking bench found no operating point at ff, because
the latches of the dividers and deserialisers have no unique DC state. On the way, three
faults were found and mended in that line: 8 loaded stages of 8 units lost the clock at ss
(about 20 ps of load delay a stage against a 62.5 ps half period), lines cross-coupled at only
every second stage put ck0 and ck180 15 ps apart at ss, and a merged group of units that
carried one unit's wire on its switched node made the code 31 to 32 carry step 11.6 ps at tt.
The whole version is kept in the project's history, in the commit before the one that took it
out.

12 FFE noise over its budget
----------------------------

``.noise`` of the repaired FFE gives 6.4 mV rms at the slicer input at tt (5.9 at ss, 6.6 at
ff) in a half-UI window, against the 1.5 mV budget. Most of it comes from the resistors of the
delay cells' feedback buffers (4.4 kΩ and 2.4 kΩ). The timing margin at 1e-12 in the model
includes this noise. Lower resistances at equal ratio, at more current, are the fix, and the
budget is recorded as unmet in the datasheet.

13 Block benches over their CPU caps
------------------------------------

The delay bench first cost 4.4 CPU minutes, because each of its 96 ``.ac`` runs solved the
operating point again by gmin stepping. One sweep per code brings it to 1.0 to 1.2 minutes.
The phase bench of the matched-line version (entry 11) stepped all 64 codes and the select in
one transient at a 1 ps step under the lane's clock loads, and cost 28 to 33 CPU minutes a
corner, and its clocking bench about 20, against a cap of 2. The lane costs about 45 CPU
minutes a corner against a cap of 25, with the model and training not yet in it.

14 Timing margin of zero from a noise figure at full code
---------------------------------------------------------

The first training on the model's tt tables ended with taps of −1, 15, −13, 6 and −6 and a
model eye of 68 mVppd, and the statistical eye gave no timing margin at 1e-12. The tables
held the FFE's noise from one ``.noise`` run with every tap at full code (6.4 mV rms), while
at the trained codes the same run gives 2.7 mV. The FFE's noise reaches the slicer through the
taps, so the link now takes it at the logic's preset codes, and the margin takes it from a
``.noise`` run at the trained codes (0.53 UI on that first training).

15 Phase bench over its CPU cap
-------------------------------

The lane-loaded phase bench, with both phase delays, the three slicers with their DACs and
the four dividers (949 devices), steps the codes in one transient and holds each code until
the edges launched after the change have left the line, which is up to 475 ps at ss. Its 70
windows take 37.75 ns at a 1 ps step limit and 16 to 24 CPU minutes a corner, against a cap
of 2. A 2 ps limit moved every instant by 1 to 1.9 ps and aborted at ff with a time step too
small at the clock pads. The lane met the same abort and passes with a charge tolerance of
1e-16, so the bench now runs at the lane's 2 ps limit and tolerance, at 13 to 16 CPU minutes a
corner, and its instants come from the lane's integration. The model's tables come from the
same circuit at every eighth code with linear interpolation between them (12 windows), which
costs about a quarter of the bench.

16 Clock phases uneven at ss
----------------------------

The lane-loaded phase bench gave even and odd instants 0.139 UI away from their 1 UI spacing
at ss (0.060 at tt, 0.034 at ff), a 6.6 % duty error on ``ckd`` and a half-period select 7.7 ps
away from one UI, against 0.03 UI in review case L7. The cause was first put on the 32 loaded
stages and on the divider that ``ckd`` carries and ``ckdb`` lacks. Short transients that timed
both edges at each point of the data clock path at code 63 showed otherwise. At ss the 32
stages added 0.8 ps of the 7.0 ps, and the missing divider on ``ckdb`` took 1.1 ps off it. The
restoring buffer after the line, a 2:2 inverter carrying the splitter and the select, gave
4.0 ps, because its rising edge was slow, and the splitter's inverter path was 5.2 ps slower
than its transmission-gate path. The output drivers took 2.6 ps back. The restoring buffer is
now 3 NMOS and 4 PMOS fins, which gave spacings of −1.1, +0.4 and −1.6 ps at tt, ss and ff at
code 63 (3:3 gave 5.0 ps at ss and 3:2 gave −3.5 ps at ff). Dummy dividers on ``ckdb`` and
``ckmb`` and a dummy slicer on ``ckmb`` give both phases equal loads. The dummy slicer's inputs
were first at the rails, which left one input device off and its drain floating, and the
clocking bench's operating point then needed source stepping; they now sit at ``vdd`` and
``vcm``.

17 Clocking bench over its CPU cap
----------------------------------

The clocking bench carries about 1,170 devices (clock path, dividers, the three slicers,
deserialisers and retimer) and needs an operating point for each monitor code. It costs 6.0
to 6.7 CPU minutes a corner against a cap of 2. At ff a 2 ps step limit aborted with a time
step too small at the clock pads, as in the phase bench. With the first dummy slicer of
section 16, inputs at the rails, it took 12.1 CPU minutes at tt at a 1 ps limit. It now runs with KLU at the lane's 2 ps limit and
charge tolerance, at 3.5 to 4.2 CPU minutes a corner.

18 Eye width cut at a slot boundary
-----------------------------------

At ff the lane's eye measured 0.66 UI and its centre lay 0.178 UI from the trained data
instant, while the model's eye on the same codes measured 0.33 UI, so three rows missed. The
logic had trained to delay code 4 (near 0.55 UI) with taps of −2, 27, −29, 25 and −11, and the
cause was first sought there. A delay-search window that held the search to tap spacings near
one UI moved ff to codes with moderate taps but cost tt up to half its model eye, and was
dropped. The cause was in the eye measurement. It took the run of open phases around the best
phase circularly within one bit slot, so the last phase of a slot was joined to the first phase
of the same slot. At ff the eye straddles the boundary between two slots, and its width was cut
to the part on one side, with the centre moved with it. The run now goes on from the last phase
of one shift into the first phase of the next, and a run that reaches an end of the shifts
searched without filling one UI raises an error. Measured again on the waves and tables of the
same runs, the ff lane gives 88.9 mVppd and 0.95 UI with the instant 0.030 UI from the centre,
and the model 89.0 mVppd and 0.95 UI. The ss lane with doubled FFE wire loads, given as 0.30 UI
wide before, is 0.84 UI wide.

19 Repeated time points in the lane's wave file
-----------------------------------------------

The lane at ff with doubled FFE wire loads stopped in its measurement with time points that did
not increase. Near 15.8 ns ngspice cut its time step far below a picosecond, and the wave file,
printed with seven digits, gave three neighbouring time points as one time. The file is now
printed with twelve digits.


20 Delay ranked last where the monitor eye is taller than the threshold reach
-----------------------------------------------------------------------------

The delay search ranks each code by the monitor eye's width times its height, and the first
version took the height from a threshold scan that, like the centring scans, rejected a scan
clean at both threshold rails. On the smoke bench's behavioural lane, whose eye is taller than
the ±62 mV reach, the best codes therefore ranked last, and the search chose delay 16 where the
lane's best is 13. A centring scan needs both edges, but a ranking height only needs a size, so
the height scan now counts a scan clean at both rails as the whole reach (64 codes). The smoke
bench then chose 13. The trainings on the tt, ss and ff tables of the model bench gave the same
codes and word counts before and after the change.

21 Training spread at ss set by the SS-LMS dither
-------------------------------------------------

The first run of ``make spread`` with the repaired delay search gave worst timing margins of
0.562, 0.266 and 0.602 UI at tt, ss and ff, so ss missed the 0.40 UI design target. The worst
training (PRBS15, seed 1) ended at delay 2 with taps 5, 12, −18, 13 and −8. With the same delay
code the search itself had converged to 6, 12, −16, 12 and −6, worth 0.65 UI. The trace of the
last SS-LMS showed each tap dithering by one or two codes from block to block, and the margin at
ss moved from 0 to 0.51 UI with a single code on one tap, because the eye there is limited by
noise (3.4 to 3.8 mV rms at the trained codes). The taps kept were whatever the last block left.
SS-LMS now keeps the rounded mean of each tap over its last 64 blocks. The six ss trainings on
the same tables then gave 0.609 to 0.648 UI, and the mean of the last 64 blocks of the two worst
first-run trainings is worth 0.69 and 0.60 UI.

22 Phase alignment on PRBS15 from the preset taps on the logic bench's channel
------------------------------------------------------------------------------

The logic bench's case ``prbs15_phase`` runs the phase-alignment step on PRBS15 from the preset
taps, on the bench's two-pole channel with 1 mV rms of noise. The data sweep found one clean
phase code, at 0.5 UI from the eye centre, took it as the data eye, and the monitor alignment
then failed with ``mon_align``. Without noise the same step finds a data eye of 41 codes. The
preset taps leave this channel's PRBS15 eye a few millivolts high, so most of its phases read
errors at a dwell of 8 word clocks. On the model's tables of the three corners every PRBS15
training of ``make spread`` aligned its phases and trained. The case stays in the bench as a
listed miss and is not fixed. A data eye of one or two codes is not treated as a failed sweep
yet.

23 Unity-gain input stage lost its bandwidth
--------------------------------------------

The input stage became a unity-gain inverting stage (1.2 kΩ back over 1 kΩ in) behind a tap of
the split termination. The first split (23.5 Ω and 27.2 Ω a side, aimed at the 0.53 of the old
stage) gave a pad-to-tap-0 gain of 0.541 at tt and raised the worst gain loss at ±0.4 V from
7.18 % to 7.79 %, because the old stage's gain was 0.516, not 0.53. The split is now 24.7 Ω and
25.9 Ω, which gives 0.516. At unity gain the stage's feedback factor falls to 0.45, and the
tap-0 bandwidth fell from 24.4 to 17.4 GHz at tt (``benches/ffe_ac.sp``). A 5 fF capacitor
across each input resistor restores 25.2 GHz.

24 Tap delay range moved down
-----------------------------

The delay range was moved down so that the trained code lies inside it at every corner. Cutting
the fixed feed-through capacitor from 7.7 to 4.0 fF alone drove the 8 GHz droop to 1.41 dB at
ss (codes 1 to 8), because the open switches' capacitance at the section output grew against the
smaller feed-through. Lowering the section's resistors to 1.7 kΩ and 3.7 kΩ brought it to
0.82 dB. A 6-fin Gm and load made the droop worse (1.72 dB at ss, 1.29 dB at ff) and was dropped.
Graded thermometer segments alone left the ss step at 6.0 ps at the top codes, where the fixed
1 and 2 fF binary capacitors give a smaller step than the segment transitions, so two more
binary pairs (0.25 and 0.5 fF from segment 3, 0.4 and 0.8 fF from segment 6) are switched in
with the upper segments. The largest ss step is now 1.157 times the mean (1.339 before).

25 Bring-up from delay code 0 on the moved range
------------------------------------------------

With the delay range moved down, code 0 spaces the taps by 17.5 ps at 8 GHz at ff and the preset
taps' eye at ss falls to 24 mV. Bring-up starts phase alignment at the delay register's reset
code 0, so the model bench failed at ss with ``mon_align`` and at ff with ``no_level_eye``.
The bring-up now writes delay code 8 before it starts the sequencer (``START_DELAY`` in the
training script). Starting from the code of the widest preset-tap eye instead, the model
benches at ss and ff trained to codes 5 and 14; from code 8, the clean-clone run of commit
ba80970 trained to 1, 5 and 16 at tt, ss and ff. A reset value of 8 in the register file was
tried first and failed the smoke bench's case ``split_eye_joined`` (delay 19 chosen, best 13),
so the register keeps its reset value.

The start code moves the logic bench's case ``nominal`` too. It chose delay 12 against the
model's best 10 (26 % of the data eye's width lost, 10 % allowed) where it chose 9 from code 0.
Over noise seeds 2, 3 and 4 the same case chose 13, 10 and 11 (17, 0 and 23 % lost), so the
delay search's choice still follows the noise draw on this channel (review finding L19). The
case stays in the bench as a listed miss.

26 Threshold DAC carry steps
----------------------------

The threshold DAC's coarse and fine cells ran from separate biases, and their carry steps were
3.76 mV by operating point and 4.57 mV in transient at tt, against 2 mV. Every mirror fin now
sits at one replica bias and the bits differ only by fin count, which gives a largest step of
1.675 mV at tt and 1.575 mV at ff. At ss the settled transient shows bits 2 to 4 giving about
25 % more per fin than bits 0 and 1, so every fourth step reads 2.1 to 2.7 mV. Operating points
do not show it, and a smaller unit does not remove it, so it comes from the switching of the
integrating nodes into the mirror gates and from leakage at 105 °C. A switch between each
mirror's drain and the integrating node was tried next: it changed the capacitance on the
integrating nodes with the code, so the DAC acted as a capacitor DAC with a unit step of 13 to
14.5 mV. The mirror gates now sit on the decoupled bias for good and the code switches each
mirror's source, to the supply through two series devices for an on bit or to the bias for an
off bit. The largest steps are 1.60, 1.85 and 1.55 mV at tt, ss and ff in the design runs.
Holding no settling cycle after a code change read the ss carries at codes 56 and 60 about
0.15 mV low, so the bench keeps one.

27 Slicer mismatch bench
------------------------

A positive ``delvtrand`` lowers the threshold magnitude of both device types in this kit (a
single 6-fin device at tt: +10 mV gives the drain current of a 10 mV larger gate drive), so the
draws are written negated. A trim code change kicks the trim DAC's fine bias by about 3 mV,
which recovers over nanoseconds; with one cycle of settling one of three units chose a
neighbouring code. Every trim code of the search now gets its own transient from an operating
point. The operating point failed with an even clock chain (the slicers regenerating) and at
code 32 with KLU, fixed by a three-inverter chain, a shunt conductance and nodesets on the
latches. Where a trial code's trip point lies within about 0.3 mV of zero, small numerical
differences pick either neighbour, so the worst figure can move by one DAC step between runs.

28 DAC switch nodes without an operating point at ff
----------------------------------------------------

The rebuilt DACs put two switches in series on each bit's path. With both open, the node
between them sits on leakage alone, and at ff and 0 °C the operating point of the phase bench
and of the model's phase-table deck failed (``Transient op failed, timestep too small``, first
singular node ``xteven.sp1``) in the clean-clone run of commit c1877c4, which also stopped the
model and lane benches at ff. Each such node now has a 100 MΩ bleeder, to the bias in the trim
DAC and to the supply in the threshold DAC, which draws under a nanoampere. The phase bench at
ff then found its operating point by source stepping, and the DAC bench at ss gave the same
figures as before.

29 Lane rows under the mismatch draw
------------------------------------

With one fixed draw on every transistor of the lane and the model's tables still nominal
except for the slicer and FFE offsets, the clean-clone run of commit c1877c4 missed two lane
rows: ``model_eye_agreement`` at tt (20.005 %, model 60.7 mVppd against 50.6) and
``sampling_offset`` at ss (0.110 UI, odd slicer), and that of commit ac384e9 missed
``sampling_offset`` at tt (0.083 and 0.131 UI, even and odd). The draw moves the tap gains
(full-code gains of taps 2 to 4 rise from 1.04, 0.52 and 0.50 to 1.18, 0.61 and 0.61 at tt) and
the clock path, where the odd slicer's clock runs 1.3 to 4.5 ps early against the even one.
The model's tables are now built on the lane's own instances under the draw, phase tables
included. In a design run of the lane bench at tt on commit 8f6959c the model then agreed with
the lane within 2.3 % and the sampling offsets fell to 0.012 and 0.067 UI, but the training
chose delay code 8, where the eye was 39.2 mVppd against the 40 of ``eye_height``, and the
scan read 28.7 % low, while the same tables give about 58 mVppd at codes 16 to 22 with the
same taps. At ff the phase-table deck under the draw stopped on a time step too small at the
clock receiver's input, so the clock receiver stays nominal in that deck (a run with gear
integration and the receiver under the draw moved the even-to-odd spacing by 0.3 ps). The logic centres one data phase code on the
data eye, so the odd slicer still carries the whole even-to-odd skew of the draw.

30 Lane offsets at ss with the deserialisers
--------------------------------------------

The model measures the lane slicers' offsets with the slicer mismatch bench's method on three
units. With the deserialisers in that deck, the operating point at ss failed at the fourth
search code (every node NaN, singular warnings in the deserialiser flip-flops), which stopped
the model and lane benches at ss. The offset deck then left the deserialisers out; section 32
gives the fix that put them back.

31 Small trained eye at ff
--------------------------

In the clean-clone run of commit ba80970 the lane at ff had no error over 272 bits but an eye of
31.8 mVppd and 0.61 UI, against 40 mVppd, and the model's timing margin at the trained codes
was 0 UI. The training ended at delay 16 with taps 2, 8, −6, 3 and 0. SS-LMS drives the main
cursor to dLev, which the threshold DAC's reach holds at 31 codes (44.8 mV at ff, about 55 mV
before the DAC met its step row), and under the lane's draw the full-code gains of taps 1 to 4
are 1.20, 1.39, 0.79 and 0.86 at ff. So the main tap settles at 8 codes, where one code of a
post-cursor tap is an eighth of the main cursor, and the residual ISI closes most of the eye.
Model margins near 0.8 UI at ff come from main taps near 24 (section 5.2 of the datasheet).
The summing load went from 16 to 24 fins a side, which lowers every tap's full-scale gain by
about a third (main tap 0.83 at ff under the draw). In design runs of the lane on that change
the main tap trained to 12, 16 and 10 at tt, ss and ff, and the ff lane gave 57.1 mVppd and
0.91 UI with no error over 272 bits, with scan agreement 1.9 % and a model margin of 0.65 UI.

32 Lane offsets with KLU and the 24-fin summing load
----------------------------------------------------

With the 24-fin summing load, the lane-offset deck (the slicer mismatch method on the lane's
three slicers) found no operating point at tt: KLU reported singular matrices in the slicer's
buffer and the trim DAC's mirrors, and gmin stepping, source stepping and the transient
operating point all failed. The default sparse solver finds the point, and on three units it
costs no more. With it the deck also keeps the deserialisers, which it had left out for the
ss failure of section 30; they moved the offsets by 0.25 mV at most at tt and ss. The deck now
runs only the untrimmed bisection, because the model takes the trip point at code 32 and not
the trim search's result, which cut its cost from 1.25 to 0.33 CPU minutes at tt.

33 Lane operating point at ff with doubled FFE wire
---------------------------------------------------

After the delay section became one subcircuit, the devices of the section took new instance
paths and so new mismatch draws, and the lane at ff with doubled FFE wire stopped at its
operating point: KLU reported singular matrices at the switched capacitor nodes of the delay
sections, and gmin stepping, source stepping and the transient operating point failed. The
lane deck now puts a 1 GΩ shunt on every node (``rshunt``), which draws under 1 nA a node, and
the operating point of that deck is found in 4.8 CPU seconds.

34 Trim DAC carry gap at ss and 0 °C
------------------------------------

At ss and 0 °C the slicer mismatch bench gave a worst trimmed offset of 11.75 mV against 8 mV.
Seed 16's even slicer trips at about −12.5 mV at trim code 15 and +0.5 mV at code 16, so the
search stops at 15. The fine units come from a divider and mirrors at an eighth of the coarse
current density, in deep subthreshold at ss and 0 °C, where the threshold draws scale every
fine unit together; seven fine units gave about a quarter of a coarse unit. Fine units built as
stacks of one-fin devices on the coarse bias closed the gap at the carry (seed 16 trimmed to
−3.75 mV, worst 4.25 mV at ss and 0 °C), and also cut the DAC's static current from 135 to
46 µA by operating point. But the stacks' inner nodes charge in precharge and dump into tp and
tn early in evaluation, so their steps in transient were two to four times those at DC (worst
7.75 mV at ff), and with them the slicer mismatch bench found no operating point at tt and ss.
Not fixed; the design keeps the divider (``signoff/pending``, ``crossed_corners``).


35 Odd slicer's instant at ss under the draw
--------------------------------------------

In the clean-clone runs of commits 76de831 and 79c7427 the odd slicer at ss sampled 0.104 UI
from the transistor eye's centre, against 0.10. Three effects added up. Under the draw the odd
slicer samples about 2.9 ps earlier than the even one against the same phase code, the model's
eye centre lies 1.3 to 2.0 ps before the transistor eye's at the trained codes, and the data
sweep's clean window (codes 2 to 21) had an even number of codes, of which the sequencer always
took the lower middle one, half a phase step early. A model that took each coefficient array's
transfer at full negative code for negative codes (not taken) moved ss to 0.080 UI but broke
the model's agreement at tt (71 %). The sequencer now takes, for a window of an even number of
codes, the middle code on the side whose bounding code read fewer errors, because the eye
reaches further there, and keeps the lower one on equal counts. The monitor sweep and a window
joined across the ends of the span follow the same rule. In design runs of the lane on that
logic the worse instant lay 0.059, 0.080 and 0.058 UI from the centre at tt, ss and ff, and the
logic bench's cases ``centre_rounding_up`` and ``centre_rounding_down`` check the rule against
the model's centre.

36 Slicer mismatch bench over its CPU cap
-----------------------------------------

Run alone, the bench cost 4.1, 4.4 and 4.65 CPU minutes at tt, ss and ff against its cap of 4.
Device evaluation took 92 % of the time, so the cost follows the Newton iterations. With all 21
units in one deck an iteration cost 1.5 ms a unit, and with one unit a deck 0.95 ms, so the
bench now runs one deck a unit. On single-unit decks KLU lost the operating point of six units
at tt (singular matrices at the trim DAC's mirror drains), and the default solver finds every
one. Each operating point still took about 500 iterations of gmin stepping, 40 % of a unit's
run. Source stepping was cheaper but left two slicer latches in the other state, because the
nodesets scale with the source factor, and Newton from the point at code 32 failed at other
codes while the trim DAC's code inverters and switch nodes kept their code-32 levels. A deck of
its own now solves the point at code 32 by gmin stepping and prints every node voltage. The
bench deck takes them as nodesets, with each DAC switch node and code inverter at the level
that its new switch state holds at code 32, and Newton converges in 6 or 7 iterations. The
bench then cost 2.0 to 2.35 CPU minutes a corner alone, with every unit's trim code and trimmed
offset unchanged. Seed 11's odd slicer at tt reads +6 mV untrimmed instead of +10 mV, because
its trip point lies on the 8 mV boundary of the bisection (7.9 and 8.1 mV in finer runs of the
two decks).

37 Reset retimer that passed the bench reset straight through
-------------------------------------------------------------

The first ``khafe_rstsync`` copied the divider's latches, with the reset on the NOR gate of
each master and each slave. In reset such a master holds its NOR output low, which is the state
that sets the slave's output once the reset falls, so a flop released while its slave was open
set its output at once. Driven by a clock of its own at every corner, the retimer's output
then fell a few gate delays after the bench reset whenever that fell while the clock was low,
on no clock edge. Each slave's latch node is now pulled low in reset by a 2-fin device, which
outdrives the 1-fin keeper, and the slave's output is a plain inverter. A released flop then
changes its output only when its slave opens at a falling clock edge, and the retimer releases
the dividers 26.8 ps after the second falling edge of ``ckd`` that follows the bench reset at tt
(datasheet, section 5).

38 Start-state bench stopped at ff
----------------------------------

At ff one run of the start-state bench in twelve stopped on a time step too small at the clock
pads, 0.4 ns after the release. A 1 GOhm shunt on every node, as in the lane, let that run
finish but stopped two others. The bench now repeats a run that ends early with gear
integration, which finished those runs at ff with 40 % more time points, and its make target
fails when an aborted run was not repeated. The first version's summary also called a function
that ngspice lacks, so its check that every run read clean words never ran, and it printed
figures over a failed run. The check now takes the smallest of the runs' flags.

39 Flash ADC trimmed comparator by comparator
---------------------------------------------

The ADC bench first searched each comparator's trim in a deck of its own, with its trim DAC,
its deserialiser and the summing load, and the ladder's taps as ideal sources, and then
measured the transitions in the whole ADC at those codes (in the runs of section 41, whose
clock chains shared a net). Each comparator trimmed alone to
within 2.25 mV of its nominal level at tt, but in the ADC the transitions lay up to 9.4 mV
(0.75 LSB) from it, most of them pushed outward, and the worst DNL and INL were 0.66 and
0.52 LSB. At a comparator's transition every comparator below it fires and every one above
it does not, and their decisions kick the shared summing node and the ladder's taps in a way
that the lone deck does not have. The search now runs in the whole ADC, with the input at each
comparator's nominal level and the other comparators in the states they hold at that
transition, so the trim takes up the static part of the kicks. The worst DNL and INL at tt
became 0.12 and 0.18 LSB. A transition that moves with the input's history, as under data,
is not measured.

40 Flash ADC bench over its CPU target
--------------------------------------

The whole ADC with its loads costs 35 to 40 ms of CPU a time point at the 2 ps step limit.
With a full ``khafe_deser`` on each of the seven outputs it cost 60 ms, so each output now
drives the deserialiser's input stage only (its ``ck4`` buffers and the master latches of its
first two flip-flops, taken from the cell). At the searched codes gmin and source stepping
failed, and the transient operating point had not converged when the run was stopped. The
bench therefore runs one transient from code 32 and changes the codes at stops in precharge,
reading nothing for the two cycles in which the DACs' biases settle.
A 4 ps step limit saved about a fifth but stopped on a time step too small at the summing
node at tt and ff. The bench still takes 117 clock cycles and 4.1 to 4.7 CPU minutes a corner
at tt, ss and ff, against a target of 3.

41 Flash ADC bench clocks on one net
------------------------------------

The first runs of the ADC bench named the inner nets of each clock chain by the clock's name
and a letter, so the second stage of the ``ckd`` chain was the net ``ckdb``, which the odd
slicer's chain also drove. The two chains fought on that net, ``ckd`` sat high at the
operating point, and the odd slicer saw no clean clock. The ADC's figures of those runs were
read one clock cycle after each input change as intended, but they are not those of the
datasheet. The inner nets now carry a suffix that no clock name ends in, and a unit test
checks that the three chains share no net.

42 Supply sense sources that stopped the lane's operating point
----------------------------------------------------------------

To give the energy by block, the lane's copy of ``khafe_rx`` first put each block group's supply
behind a 0 V source. With KLU the operating point then failed at tt, after gmin and source
stepping, on a time step too small at the even slicer's tail, while the same deck without the
sources found it in 8.5 s. Without KLU the deck with the sources converged to within 3 µV of
the summing node's voltage. Each group now takes its supply through a 1 mΩ resistor, whose
current ngspice saves, and the operating point converges with KLU (design run of the lane at
tt on the working tree of b3dd729, with the same bits, eye and energy as before the change).

43 Word clock lost before its tree
----------------------------------

The word clock is created on the inverter that synthesis puts after the QN output of the
gearbox's ``slot[1]`` flop. The stock flow's clock tree step first runs
``repair_clock_inverters``, which clones every clock inverter next to its loads and removes the
original. That removed the word clock's source pin, and the tree builder then crashed with
signal 11. The flow's ``PRE_CTS_TCL`` hook now marks the inverter as don't touch.

44 Word clock shared with the gearbox logic and its port
--------------------------------------------------------

Synthesis merged ``slot[1]`` and ``clk_word`` into one net, which also fed the gearbox's slot
decode and the ``clk_word`` port. The word clock therefore reached the slot decode as a clock,
and the tree builder took its gates for clock gates and inserted 558 delay buffers to balance
them, with a setup slack of −19.5 ns after the tree. Once the port was buffered the clock net
also held that buffer, and the tree builder skipped the word clock as already buffered, leaving
2,988 clock pins on one inverter (4,047 endpoints with setup violations). The flow's
``POST_FLOORPLAN_TCL`` hook now gives the slot decode and the port a second inverter on the
same flop output, so the word clock's inverter drives the register clock pins alone. The RTL
is unchanged.

45 Error counters over the word period
--------------------------------------

The platform maps every adder to a ripple chain of its full-adder cell. The PRBS checker's
error counter adds the popcount of a 32-bit error word to a 32-bit sum in one word clock, and
that path took 2.88 ns at the slow corner after synthesis (−0.92 ns of slack with ideal
clocks), which the flow's repair could not bring below −1.0 ns after the tree. With the
flow's ``ADDER_MAP_FILE`` empty, ABC maps the adders from gates and balances their depth, and
the worst word-clock path after synthesis had +0.33 ns of slack at the slow corner, for 2 %
more cell area.

46 Flow over its CPU budget
---------------------------

The flow bench took 100.2 CPU minutes in the run of commit c02f150, against a budget of 12.
Detailed routing took 82.7 of them and global routing 8.4, and each of the two runs the
router's pin access for the 30,145 placed instances (about 6 CPU minutes each). The first
routing iteration took 26.3 CPU minutes and left 6,567 violations, which three more iterations
cleared. The settings that were tried cut the steps before routing only: placement without
timing or routability driving, metrics reported by the final step alone, and passive OpenMP
waits, which took one global placement from 197 to 27 CPU seconds on a loaded machine. Not
fixed. A detailed route that reuses the global router's access points (``-no_pin_access`` in
``DETAILED_ROUTE_ARGS``) finished in a design run of the same logic with no violations and the
same slacks in 90.8 CPU minutes (49 minutes of wall time on two cores), a saving of about 6.
Core utilisations of 30 %, 35 %, 40 % and 60 %, cell padding of one and two sites, and
area-driven synthesis (24,223 cells against 24,903, but −278 ps of setup slack after the
tree's repair) were tried in design runs that were stopped in the first routing iteration,
which none of them shortened. The cause is the logic's size, so the cure is a leaner logic.

47 Skew trim loads on the splitter outputs
-----------------------------------------

The first data skew trim switched binary loads onto the phase splitter's outputs a1 and b1.
The splitter's cross-coupled pair took back about a quarter of each load's skew, so 3 fF a
side reached only ±7.5 ps at ss, and 6.3 fF a side left b1 swinging 0.07 to 0.38 V, with
spacing jumps of tens of ps. MOS varactors reached 9.6 ps at ss and were not monotonic at
code 2. The trim now drives two trim nodes through a 10-fin and an 8-fin inverter from the
opposite splitter outputs, and loads them with switched capacitors, which gives 0.32 to 0.42
ps a code and −13.4 to −20.4 ps over the range (phase bench at tt, ss and ff, commit
b205838).

48 Binary switch fins and corner-dependent trim carries
-------------------------------------------------------

With the trim's switch fins binary (1 to 32) the switches' junctions took a share of each
bit's load that changed with the corner, and the 31/32 step fell to 0.06 ps at ff against a
mean of 0.21 ps. The fins now follow each bit's capacitor (about 3.6 a fF for NMOS and 5.4
for PMOS, whose on resistance is 1.5 times higher at ss), so every bit has the same time
constant and junction share.

49 Divider state in the skew windows
------------------------------------

The first divider loads ckd differently on alternate edges, which moved the even-to-odd
spacing by 0.3 to 0.6 ps between neighbouring periods, and the first pair after a skew code
change read up to 3 ps off, so a table read a 0.93 ps step at the 15/16 carry. Every skew
window now holds an even number of periods, so all launch in one divider state, and one
period after each code change is left unread. The step then reads 0.35 ps at tt in the
clock-path mismatch bench and 0.34 ps in the phase bench.

50 Clock-path draws and the receiver's start
--------------------------------------------

From its plain start the clock-path mismatch bench took about 2,000 gmin iterations a draw at
ss, half its run, and with the bench clock at its mean level the clock receiver could rest
with ck at either rail, so the same draw read 0.5 ps apart (ss, seed 5). Every draw now
starts from the nominal operating point with the receiver's latch held as nominal. Under
seed 10 at ff KLU stopped on "timestep too small" at the receiver's input, so a draw that
fails on KLU is run again on the default solver and then with gear. The same bench first
left the trim DACs out, which moved the spacing by 0.3 ps at ss through the slicers'
integrating nodes, so each DAC's output stage is kept.

51 Skew trim counts at a sharp window edge
------------------------------------------

At a 3.5 ps phase step the data window's edge code had 13 to 18 % errors in each slicer, so
the data checker lost its lock there and counted every bit wrong, and the even and odd counts
compared nothing. The checker now keeps its lock while the skew points are counted, and a
point with errors in 7/16 of its bits or more is a failed point. Walking from a cut window's
centre to its low edge crossed the closed codes and left the checker's generator a bit off,
so the hold is taken at the edge on the centre's own side, and a window that starts at code 1
put the hold at code 0, where it could not move out, so the hold is taken at the edge with
more codes beyond it.

52 Re-sweep after every trim move
---------------------------------

Sweeping the data window again after every trim move changed its count of codes, and the
centring rule then picked a code 0.016 UI from the centre in logic case
``centre_rounding_down``. The window is swept again only after a trim move of four codes or
more, because a smaller move shifts the midpoint of the two instants by less than a whole
code can resolve.

53 Monitor re-sweep one UI away
-------------------------------

After the lag check swapped the monitor's select, the monitor's new sweep could take the eye
one UI away, which pairs the monitor with the odd bits, and alignment swapped the select back
and flagged ``mon_align``. The re-sweep now keeps the eye that holds the phase where the
alignment passed.

54 Line input delays timed from the wrong clk2g edge
----------------------------------------------------

The logic's constraints put the data and monitor lines at most 200 ps (40 % of the line
period) and at least 40 ps after clk2g rises, as for lines launched on that edge, while
``khafe_deser`` and the retimer's second rank change them after the falling edge. The timer
therefore credited every path from ``d`` and ``m`` with over 100 ps of setup time that the
circuit does not give. The lane bench left the lines and clk2g unloaded and never measured
their timing. It now loads each line and clk2g with the cells and routed capacitance that the
port drives in the routed logic, plus 2 fF (3 fF on clk2g) for the route to the pin, and sets
the lines' earliest and latest change after each rising edge of clk2g against the two input
delays (rows ``line_input_setup`` and ``line_input_hold``). On the old constraints the tt lane
gave a latest change of 331.7 ps and a setup margin of −131.7 ps (signoff sim of 439b5b4).
The lines changed 297.1 ps after the rising edge at the earliest (ff) and 366.8 ps at the
latest (ss, signoff sim of the same circuits and load), so the constraints now put them at
most 400 ps (80 % of the line period) and at least 275 ps after clk2g rises. A first choice
of 375 ps left 8.2 ps at ss. The flow routed with 400 ps gave +0.0349 ns of setup slack at the
slow corner and +0.0701 ns at the fast one, against +0.0499 and +0.2458 ns with the old
delays, and the worst paths end at the gearbox's flops that take the lines from the ports
(clean-clone run of 79e5980).
