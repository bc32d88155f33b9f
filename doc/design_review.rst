..
   ---------------------------------------------------------------------------
   design_review.rst    findings of the plan review and their coverage
   ---------------------------------------------------------------------------

Khafe design review
===================

1 Scope
-------

The architecture of the receive slice was reviewed before design by reading and hand
calculation against the specification, and a second reading of the plan added five cases
(S1 to S5). Each finding was fixed in the plan or in the circuits, or is carried as an open
item in ``signoff/pending``. No limit was eased.

2 Findings of the first review
------------------------------

The table below gives each finding with its failing case, its severity, the fix, the run that
covers it, and whether that run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 20 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - R1
     - serious
     - Coefficient arrays and summing load at one bias gave a full-scale tap gain of at most
       0.30, and an ss eye of 34 to 39 mVppd at main code 20.
     - Full-scale gain 0.6 for the main and first post-cursor taps and 0.3 for the others, with
       the summing load halved.
     - ``lane`` prints the ``.ac`` gain of each tap at full code; ``eye_height`` at every corner;
       logic case for a saturated main tap.
     - lane yes; logic case yes (``main_tap_full``)
   * - R2
     - serious
     - Without a monitor trim, the threshold DAC had to hold the monitor offset and dLev, and 39 %
       of monitors could not reach both levels.
     - The monitor has its own trim DAC, and the threshold DAC is its own cell. Both take their
       unit current from a replica of the slicer input pair.
     - ``dac`` rows ``trim_range`` and ``threshold_step``; ``slicer_mismatch`` with the monitor.
     - yes; worst trimmed offsets 4.25, 4.75, 4.25 mV at tt, ss and ff over 21 samples, monitor
       included (datasheet, section 5.4)
   * - R3
     - serious
     - A delay of 4C/Gm over 9 to 26 fF/mS was 56 ps at its shortest at ss, over the 55 ps limit.
     - C/Gm from 6.7 to 26 fF/mS with parasitics, thermometer-decoded upper bits.
     - ``delay`` rows at every corner.
     - yes
   * - R4
     - serious
     - Training at the power-up clock phase left a third of the starting phases below 40 mVppd.
     - A data phase delay and a phase-alignment step after offset calibration. The bench clock
       phase is fixed and never aligned by hand.
     - ``lane`` at the stated bench phase; row ``sampling_offset``; logic case starting 0.5 UI
       off centre.
     - lane yes; logic case yes (``off_centre``)
   * - R5
     - serious
     - One 4 GHz capture clock for the data and the swept monitor let monitor words slip inside
       the open eye.
     - The monitor deserialiser runs on dividers of its own clock and is retimed into clk2g.
     - ``clocking`` prints the monitor's word slip at phase codes 0 and 63 (project rows
       ``monitor_slip_code0`` and ``monitor_slip_code63``); ``lane`` prints it at the trained
       code.
     - yes
   * - R6
     - serious
     - The model had no clock-path insertion delay and no channel delay, so its sampling instant
       could land up to a UI from the lane's.
     - The model keeps the channel delay and the clock-path delays, and uses the offsets of the
       lane's own slicers under the lane's mismatch draw (seed 1), measured at each corner by
       the slicer mismatch bench's method.
     - ``sampling_offset``, ``model_eye_agreement``, ``scan_eye_agreement``.
     - yes, all three rows in ``lane`` at every corner under the draw; sampling offsets
       0.059, 0.080 and 0.058 UI, model agreement 5.9, 2.3 and 16.4 % and scan agreement
       11.5, 13.8 and 4.7 % at tt, ss and ff in the clean-clone run of 4a4a358. The model's
       eye centre lies 1.3 to 2.0 ps before the transistor eye's at the trained codes (L32)
   * - R7
     - serious
     - A whole run could take 311 CPU minutes, over the CI limit on two cores.
     - Tables from ``.ac`` and short transients, Verilator training, short fault benches, about
       330 lane bits, 150 CPU minutes budgeted.
     - CI log; README records the lane's CPU minutes.
     - lane yes; whole budget no
   * - R8
     - moderate
     - 63 steps of 1.6 mV reach 50.4 mV, and a zero code misses 50 mV at tt.
     - Trim reach of at least 55 mV at the weakest corner, unit current tracking the input pair.
     - ``dac`` row ``trim_range``.
     - yes; 70.1, 75.6, 73.9 mV at tt, ss and ff
   * - R9
     - moderate
     - Offsets of the input stage and delays reach the slicer through the trained taps, about
       6 mV sigma.
     - A re-centring step after SS-LMS moves the data trims by the eye's vertical centre.
     - ``lane`` with a mismatch draw; logic case with a 3-sigma FFE offset.
     - yes; logic case ``ffe_offset``, and the lane at every corner under draw seed 1
       (FFE offsets 3.5, 5.0 and 1.8 mV at the preset taps at tt, ss and ff)
   * - R10
     - moderate
     - The delay search gave each code 12 % of the LMS time that convergence takes.
     - Full SS-LMS from the same preset at each code, or coarse then fine.
     - ``bringup`` row; logic case against the model's exhaustive best.
     - logic case yes (``delay_search``); ``bringup`` row no
   * - R11
     - minor
     - The deserialiser and gearbox latency put 32 of a scan point's 2,048 samples in the
       previous point.
     - The counters wait out the pipeline latency plus one word clock after every code write.
     - Logic case scanning a known model eye.
     - logic case yes (``eye_scan``)
   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - S1
     - serious
     - The data and monitor divider chains start in unrelated states, so monitor words are
       corrupted or sit 2, 4 or 6 UI from the assumed data bits.
     - Each divider has a reset, and ``khafe_rstsync`` retimes the bench reset to the falling
       edge of ``ckd``, so both chains leave reset in the same clock cycle at equal phase
       codes. The logic slips the monitor's word pointer when its alignment differs.
     - Start-state bench at tt, ss and ff: each of the four start states without a reset
       pulse and with the reset released at eight instants over one clock period. A lane run
       from each of the four start states.
     - start-state bench yes (``benches/startstate.sp``, outside CI); logic cases yes
       (``monitor_lag`` at 32 UI, and ``monitor_lag_minus_4``, ``monitor_lag_minus_2`` and
       ``monitor_lag_2``, the relations that the start-state bench gives without a reset);
       lane from each start state no
   * - S2
     - serious
     - The delay search adapts the taps at a sampling phase that each delay code makes stale,
       so it favours codes near the preset.
     - The sequencer aligns the data phase before LMS at every delay code and once more after
       the final LMS.
     - Logic case with the delay spread of the ss corner.
     - logic case yes (``delay_search``)
   * - S3
     - moderate
     - A phase range of 1 UI shows only halves of two eyes at some clock phases, so the centre
       lands 0.13 UI off and the scan halves the width.
     - Phase delays span more than 1 UI at ff (1.14 UI on the phase bench, short of the
       1.5 UI suggested); the logic accepts only eyes with both edges.
     - ``phase`` rows at every corner; lane at several bench clock phases; ``codesteps`` walks
       both phase codes over their whole range and back on the running transistor clock path
       (datasheet, section 5.5).
     - phase rows yes; logic case yes (``split_eye``); lane at ss with the bench clock 0.25
       and 0.5 UI later yes, and at ff (datasheet, section 6.2); ``codesteps`` yes at
       tt, ss and ff, with the misses of S5
   * - S4
     - serious
     - The odd slicer samples on the complementary clock, which the monitor never sees, so its
       error escapes training and the sampling row.
     - The phase delay makes both clock phases through matched paths, and the lane reports the
       worse of the even and odd sampling instants.
     - ``sampling_offset`` in ``lane``; the model's use of both instants.
     - yes (the model's phase tables hold the even and odd instants from the lane-loaded
       phase deck)
   * - S5
     - serious
     - Large phase-code jumps shorten clk2g and can drop monitor clock pulses, so the monitor
       divider slips.
     - The logic moves both phase codes one step at a time and decodes them without glitches.
     - Transistor run that steps the codes while the clock runs: bench ``codesteps``
       (``make codesteps``) steps both phase codes one code a ``clk2g`` period over their
       range and back, and toggles both selects, at tt, ss and ff (datasheet, section 5.5).
     - transistor run yes (``codesteps``, outside CI). It misses at two corners: at ss a
       step that carries into bit 0 moves a clock period by about two unit steps (117.8 to
       132.2 ps), and at ff the selects' changes left a 19.8 ps pulse on ``ckd`` and merged
       two ``ckm`` pulses, so the monitor chain ended one 8 GHz period from its place.
       Listed under ``phase_code_steps``
   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - L1
     - critical
     - Each Padé delay cell fell 4 to 15 dB at 8 GHz under its coefficient array, because the
       array's input equalled the feed-through capacitance.
     - Each cell is a Padé section into a resistive-feedback inverter buffer whose input
       resistor loads the section, and whose low output impedance drives the next cell and the
       array. A dummy fifth cell loads the last tap node.
     - ``delay`` prints ``droop_db`` (row ``tap_delay_droop``) over every cell and code;
       ``eye_height`` in ``lane``.
     - yes
   * - L2
     - critical
     - The main tap trained to +31 with no gain to spare, and the eye scaled with the
       full-scale gain.
     - The summing load went from 60 to 16 fins a side and the sign gates were widened. The
       full-scale gain of the main tap is 1.06 at tt and 0.87 at ss (0.62 before). The logic
       flags a main tap at full magnitude.
     - ``model`` prints each tap's full-code gain and the trained codes; logic case
       ``main_tap_full``.
     - yes
   * - L3
     - serious
     - The input stage and delay cells compressed on the unequalised swing.
     - The input stage is an inverting feedback stage that scales the pad swing by about 0.53,
       and each delay cell sets its gain by a resistor ratio.
     - ``delay`` prints ``gain_loss_pct`` (row ``ffe_linearity``) from a DC sweep at ±0.4 V.
     - yes
   * - L4
     - serious
     - The lane's clock started at an extreme level, so the receiver's coupling took about 2 ns
       to settle, the duty cycle was 56 % and the clock was lost at ss.
     - Every bench clock starts at its mean level (``lane.py``, the phase and clocking
       benches and the model's phase deck). A receiver coupled by 50 fF into 5 kΩ was built
       with the matched-line phase delay and is not in the design (design failures, section
       11).
     - ``lane`` at ss; ``phase`` at every corner.
     - yes
   * - L5
     - serious
     - A 10 mV drop in VDD moved the data clock 6.4 ps at ss.
     - Not fixed. The lane-loaded phase bench gives 3.40, 5.54 and 2.05 ps per 10 mV at tt,
       ss and ff, with 156 to 475 ps of insertion delay. The matched-line version cut the
       insertion delay to 237 ps at ss and still moved 5.07 ps (design failures, section 11).
     - ``phase`` prints ``supply_ps_per_10mv`` and ``insertion_delay_ps``.
     - bench yes; fix no
   * - L6
     - moderate
     - The threshold DAC's largest step was 2.73 mV at tt.
     - Every mirror gate on one decoupled bias with the code switching the mirror sources, the
       bits matched by fin count (design failures, section 26). The reach is about ±44 to
       ±51 mV, below the ±62 mV of the plan, because the largest step at ss caps the unit.
     - ``dac`` rows ``trim_range`` and ``threshold_step``.
     - yes; largest steps 1.60, 1.85, 1.60 mV at tt, ss and ff
   * - L7
     - moderate
     - ckd and ckdb saw unequal loads and the line amplified a small duty error.
     - The restoring buffer after the line is 3:4 fins, which balances its edges under the
       splitter, and dummy dividers on ckdb and ckmb and a dummy slicer on ckmb give both
       phases equal loads (design failures, section 16). The phase bench gives even and odd
       instants 0.023, 0.023 and 0.028 UI from their spacing at tt, ss and ff, a ckd duty
       error of 1.6, 1.3 and 1.6 % and a select within 1.7 ps of one UI.
     - ``lane`` prints the even and odd sampling instants; ``phase`` prints ``even_odd_ui``,
       ``duty_error_pct`` and ``sel_error_ps``.
     - yes
   * - L8
     - serious
     - The lane cost 48 CPU minutes a corner, and decoders were repeated in every cell.
     - The delay code is decoded once (``khafe_dcode``, 52 devices in place of four decoders),
       and the FFE has 128 fewer devices. The far-code monitor check moved from the lane to
       the clocking bench, and the lane, the phase bench, the phase-table deck and the
       clocking bench run at a 2 ps step limit. In the clean-clone run of commit 825b4ef the
       lane bench, with its model and training, cost 13.7 to 16.5 CPU minutes a corner, the
       phase bench 7.2 to 9.0, the clocking bench 2.1 to 2.5 and the model bench 3.8 to 4.3,
       107.8 in all (README, section 1).
     - Every bench prints ``cpu_minutes``.
     - yes; the phase bench is over its cap at ff
   * - L9
     - moderate
     - Block benches loaded their blocks more lightly than the lane.
     - ``delay`` instantiates ``khafe_ffe`` behind ``khafe_term`` with the three slicers. The
       phase bench and the model's phase deck carry both phase delays with the three slicers,
       their trim and threshold DACs and the four dividers, as in ``khafe_rx``.
     - ``delay`` and ``phase`` netlists.
     - yes
   * - L10
     - serious
     - Equal codes on the data and monitor lines are not equal phases.
     - The logic centres the data phase on the data slicers' own eye by the PRBS checker, and
       the monitor phase on its own eye.
     - logic cases ``nominal`` and ``off_centre``; ``sampling_offset`` in ``lane``.
     - yes
   * - L11
     - serious
     - A 1.5 UI span at ff cannot keep steps under 4 ps at ss.
     - The first line keeps its span and steps, and each phase delay has a half-period select
       of two matched transmission-gate muxes after its splitter, so code and select cover
       more than 2 UI at every corner. The select's error from one UI is 3.2, 7.7 and 1.5 ps
       at tt, ss and ff.
     - ``phase`` rows ``phase_span`` and ``phase_step``; ``sel_error_ps``.
     - yes
   * - L12
     - serious
     - A span shorter than one UI plus the eye leaves no whole eye at some bench phases.
     - The select moves the instant by exactly 1 UI, so both selects see the same error-free
       codes. The logic therefore joins an eye cut at both ends of the span through the number
       of phase codes in one UI (register ``UI_CODES``), and sets the select where the joined
       centre lies. The select is in both phase delays.
     - logic case ``split_eye``; lane at ss and ff with the bench clock 0.25 and 0.5 UI later
       (``make clockphases``, corner parameter ``clock_phase``), all four without error.
     - logic yes; lane at ss and ff yes (datasheet, section 6.2, design runs of 882d819). At ss
       the span is about 3 UI, so those runs needed no joined eye; at ff (1.1 UI) every run
       trained at select 1.
   * - L13
     - serious
     - The whole run would reach about 250 CPU minutes.
     - Logic cases start from preloaded registers; bring-up is coarse then fine. The model's
       phase table takes every eighth code of the phase deck.
     - README records each bench's CPU minutes.
     - yes; 107.8 CPU minutes in the clean-clone run of commit 825b4ef, within the budget,
       with the phase bench over its cap at ff
   * - L14
     - serious
     - An FFE offset stayed on the monitor through the delay search and LMS.
     - The monitor trim is centred by a threshold scan after phase alignment and after each
       delay code's LMS.
     - logic case ``ffe_offset``; lane with its mismatch draw.
     - yes; the lane at every corner under draw seed 1

3 Findings of the review of the trained lane
--------------------------------------------

The lane trained by the logic at tt, ss and ff was reviewed against the logic's sequences, with
short Icarus and Verilator runs and trainings at other noise seeds and with PRBS15. The table
below gives the findings on the training logic, in the same form as section 2. The cases named
are those of the logic bench (datasheet, section 8).

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 20 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - L15
     - serious
     - The self-synchronising PRBS checker had no lock. A lane stuck at 0 read error-free, so
       the scan read every point open and the re-centring moved the trims to a rail, and one
       flipped bit counted three errors.
     - Each checker locks a local generator, counts each bit error once, counts every bit of
       an unlocked word in error and keeps a loss of lock until a clear. The monitor's
       comparison with the data counts unlocked words in error, and a centring scan or scan
       phase clean at both threshold rails is rejected.
     - Cases ``stuck_at_0`` and ``stuck_at_1`` (re-centring, scan, bring-up and counters),
       ``flipped_bit``; fault ``checker_without_lock``.
     - yes
   * - L16
     - serious
     - The counters that the bus reads waited out the pipeline only while the sequencer ran,
       so a bad code, then a good code and a clear read 33 errors after 100 clean words.
     - Every code change, bus code write, pattern change and clear holds both checkers'
       counters for the LATENCY register plus five word clocks, in every mode.
     - Cases ``bus_hold`` and ``prbs15_counters``.
     - yes
   * - L17
     - moderate
     - dLev 32 or more wrapped the 6-bit LMS thresholds and inverted the error sign.
     - DLEV is 5 bits, and a larger write is held at 31.
     - Cases ``dlev_31``, ``dlev_32`` and ``dlev_40``.
     - yes
   * - L18
     - serious
     - The eye scan swept the current select only, and after the last realignment the monitor
       sat near code 11 of select 1 with its eye cut at code 0. The scan gave 0.567 UI against
       0.875 UI on transistors.
     - The scan step first re-centres the monitor on its own whole eye, and then scans one UI
       of codes centred on it with the monitor's own PRBS checker, so codes one UI apart show
       the same eye. The scanned eye is the run of open codes through the monitor phase,
       joined across the ends of the codes through UI_CODES.
     - Cases ``eye_scan``, ``scan_straddle_63`` and ``scan_straddle_0``; row
       ``scan_eye_agreement`` in ``lane``.
     - yes
   * - L19
     - serious
     - The delay search ranked codes by one zero-threshold width in phase codes, took the
       lowest of tied codes, and restarted every code from the preset taps, so long codes
       never trained and the trained code followed the noise draw (margins of 0.37 to
       0.68 UI over six trainings at tt).
     - Warm starts from the last code that trained, a ranking figure of width times height
       at DWELL_RANK word clocks a point, railed taps ranked last, and the middle of the
       longest run of codes at the best figure.
     - Cases ``delay_search`` and ``nominal``; ``make spread`` (datasheet, section 8).
     - yes; worst margins of six trainings 0.711, 0.609 and 0.684 UI at tt, ss and ff, after
       the SS-LMS taps were averaged (design failures, section 21)
   * - L24
     - moderate
     - The logic bench never ran PRBS15 through the core, never read the counters over the
       bus, tested the unreachable offset only on the even slicer's high rail, and ran the
       nominal bring-up with zero slicer offsets.
     - Cases for each of these.
     - Cases ``prbs15_phase``, ``prbs15_counters``, ``unreachable_offset_odd``,
       ``unreachable_offset_mon``, ``unreachable_offset_low``; ``nominal`` with offsets of
       +20, −20 and +20 mV on the even, odd and monitor slicers.
     - yes; ``prbs15_phase`` fails and is listed in ``signoff/pending`` (design failures,
       section 22)
   * - L28
     - serious
     - The select moves the instant by exactly one UI, so both selects show the eye at the same
       codes and choosing a select cannot uncut it.
     - The phase sweeps and the scan work within one select and join a cut eye through
       UI_CODES.
     - Cases ``split_eye``, ``scan_straddle_63`` and ``scan_straddle_0``.
     - yes
   * - L29
     - serious
     - A ranking point dwelt 32 word clocks (512 monitor bits), so a point at a bit error rate
       of 1e-3 read clean 60 % of the time and widths moved about one code from run to run.
     - DWELL_RANK is 256 word clocks (4,096 monitor bits), at which such a point reads clean
       1.7 % of the time.
     - ``make spread``; row ``bringup`` at every corner.
     - yes; bring-up 1.37 to 1.68 million word clocks at tt, ss and ff

4 Findings on the circuits of the trained lane
----------------------------------------------

The same review read the trained lane's circuits, the delay code range against the model's
margin at every code, the DAC and mismatch benches that were still missing, and the cost of a
whole run. The table below gives those findings in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 20 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - L20
     - moderate
     - The taps see a cell's 8 GHz phase delay (44 to 67 ps at ss over the 32 codes), not the
       1 GHz group delay of the delay rows, and ss trained to the low end of the range, where
       the model's margin was still rising.
     - The fixed feed-through capacitor is 4.0 fF (7.7 fF before), the thermometer segments
       are graded and two more binary pairs switch in with the upper segments, and the
       section's resistors are 1.7 kΩ and 3.7 kΩ. The range now spans 34.5 to 151.5 ps of
       group delay and 32.1 to 67.1 ps of phase delay at ss, and the model's best code lies
       inside it at every corner. Bring-up starts at delay code 8 (design failures,
       section 25).
     - ``delay`` prints both delays for every code; ``make delaymargin`` prints the model's
       eye and margin at every code (datasheet, section 5).
     - yes; trained codes 10, 5 and 8 at tt, ss and ff in the clean-clone run of 4a4a358,
       each at least two codes inside the range (5, 3 and 11 in that of 76de831)
   * - L21
     - serious
     - The input stage was an attenuating stage of gain 0.53, not a unity-gain stage.
     - A unity-gain inverting stage (1.2 kΩ back over 1 kΩ in, 5 fF across the input
       resistor) fed from a tap of the split termination (24.7 Ω and 25.9 Ω a side, 50 Ω with
       the stage's input).
     - ``delay`` prints ``input_gain`` and ``pad_gain``; ``ffe_linearity``; lane rows.
     - yes; gain −1.020, −0.980 and −1.031 at tt, ss and ff
   * - L22
     - serious
     - The clean-clone run cost 203 CPU minutes with 70 more to come, on a CI machine that may
       have two cores.
     - Caps of the architecture's table for every bench; the phase bench's clock from
       behavioural sources and holds sized to the line delay (15 % fewer Newton iterations).
     - README records each bench's CPU minutes from the clean-clone run.
     - yes; 98.4 CPU minutes in the clean-clone run of 4a4a358, every bench within its cap
   * - L23
     - minor
     - The channel fit's DC value was 0.451 against 0.486 from the ladder's ``.ac``.
     - The fit takes 0 Hz from the magnitude at 50 MHz and fills the gap below the grid; it
       fails beyond 1 %.
     - ``tests/test_model_channel.py``.
     - yes; 0.4855, 0.5207 and 0.4453 against 0.4860, 0.5211 and 0.4455 at tt, ss and ff
   * - L25
     - serious
     - A feedback resistor equal to the input resistor gives a gain of only 0.83.
     - The ratio is 1.2.
     - ``delay`` prints ``input_gain`` at every corner.
     - yes, as L21
   * - L26
     - serious
     - With the largest ss step 1.34 times the mean, the range could not move down.
     - Graded steps: the largest ss step is 1.157 times the mean.
     - ``delay`` rows and ``step_ratio`` at every corner.
     - yes
   * - L27
     - serious
     - The plan's CPU cuts did not add up.
     - Caps set from measured costs.
     - README's CPU table.
     - yes; 98.4 CPU minutes in the clean-clone run of 4a4a358, every bench within its cap
   * - L30
     - moderate
     - The dummy fifth delay cell's 80-fin buffer drove nothing and drew 0.64 mW at tt.
     - ``khafe_dload``: the Padé section with its switched capacitors, its output held by its
       input resistor (1.85 kΩ) into a 2-fin self-biased inverter with 100 fF of decoupling.
     - Tap 4's ``.ac`` at 8 GHz within 0.045 dB and 0.052 ps of the full cell at codes 0, 16
       and 31 at tt, ss and ff; FFE supply 6.86 to 6.07 mA at tt; row ``energy``.
     - yes

5 Findings of the corner closing
--------------------------------

Closing the corners on the lane under its mismatch draw, and running each block's shortest
bench at the crossings of the operating range (datasheet, section 2.1), gave the findings in
the table below. They are numbered C1 onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 20 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - C1
     - serious
     - At ff the lane trained a 31.8 mVppd eye, because dLev is held at 31 threshold codes
       and the full-code tap gains under the draw left the main tap at 8 (design failures,
       section 31).
     - The summing load is 24 fins a side (16 before).
     - Lane rows ``eye_height``, ``scan_eye_agreement`` and ``timing_margin`` at every corner.
     - yes; 52.3, 67.3 and 49.6 mVppd, scan agreement 11.5, 13.8 and 4.7 % and margins 0.50,
       0.59 and 0.56 UI at tt, ss and ff in the clean-clone run of 4a4a358
   * - C2
     - moderate
     - The lane-offset deck left the deserialisers out to find its operating point, and with
       the 24-fin load KLU found none at tt.
     - The default solver, with the deserialisers; only the untrimmed bisection runs
       (design failures, section 32).
     - ``model`` and ``lane`` at every corner.
     - yes; clean-clone run of 4a4a358
   * - C3
     - minor
     - ``khafe_dload`` copied the Padé section of ``khafe_delay`` line for line.
     - One subcircuit, ``khafe_dsec``, in both cells. Its devices took new instance paths and
       so new draws.
     - ``delay`` gave every printed figure equal to the last digit at tt, ss and ff, and tap
       4's ``.ac`` at 8 GHz was equal to 11 digits (design runs of 94d787b).
     - yes
   * - C4
     - minor
     - The slicer mismatch bench named the deserialiser's inner nodes in its nodesets by hand.
     - The names are checked against ``khafe_deser``'s nets, and a nodeset on a missing node
       fails the bench.
     - ``tests/test_mismatch.py``.
     - yes
   * - C5
     - moderate
     - With the new draws the lane at ff with doubled FFE wire found no operating point.
     - A 1 GΩ shunt on every node of the lane deck (design failures, section 33).
     - Stretch row ``eye_height_double_wire`` at every corner.
     - yes; 69.7 mVppd at ss in the clean-clone run of 4a4a358, 57.7 and 55.6 mVppd at tt
       and ff in design runs of bb9588e
   * - C6
     - serious
     - At the crossings of the operating range, four figures miss: droop and linearity with
       ff devices and slow passives, the input stage's gain with ss devices and fast
       passives, and the slicer offset at ss and 0 °C.
     - Not fixed. Fine trim units as stacks on the coarse bias closed the carry gap at ss and
       0 °C but broke the mismatch bench's operating point at tt and ss (design failures,
       section 34). A fine divider of 10 fins meets the slicer offset at every crossing and
       the lane at tt, ss and ff in design runs on a copy, and is not yet in the circuits. An
       input stage of 240 fins meets its gain at every crossing, but with the divider's mend
       the ff lane trained its monitor on the eye's crossing. The droop needs a section
       balance that follows the devices.
     - Datasheet, section 2.1; ``make crossings``; ``signoff/pending``, ``crossed_corners``.
     - yes; ``make crossings`` at 7e0ad7f outside CI (the same four figures miss), and the
       clocking bench with the reset retimer at the crossings
   * - C7
     - moderate
     - The clocking bench cost 3.1 to 3.4 CPU minutes a corner against its cap of 3.
     - Behavioural clock and data sources, each word read 125 ps after the edge that launches
       it, and each run stopped 50 ps after its last word: 24 % fewer Newton iterations at tt.
     - README's CPU table.
     - yes; 1.7, 1.6 and 1.8 CPU minutes in the clean-clone run of 4a4a358
   * - C8
     - moderate
     - The slicer mismatch bench cost 4.8 to 5.7 CPU minutes a corner against its cap of 4.
     - One deck a unit on the default solver, and every operating point after the first
       found by Newton iteration from the point at code 32, with the trim DAC's switch nodes
       at their new states' levels (design failures, section 36). Every unit's trim code and
       trimmed offset is unchanged.
     - README's CPU table; rows ``slicer_offset`` and ``slicer_samples``.
     - yes; 2.16, 2.00 and 2.12 CPU minutes in the clean-clone run of 4a4a358
   * - C9
     - serious
     - The odd slicer at ss sampled 0.104 UI from the transistor eye's centre, because its
       instant lies 2.9 ps before the even one's, the model's eye centre lies 1.3 to 2.0 ps
       early, and a clean window of an even number of codes was centred on its lower middle
       code (design failures, section 35).
     - A window of an even number of codes is centred on the middle code on the side whose
       bounding code read fewer errors, in the data and monitor sweeps alike.
     - Row ``sampling_offset`` at every corner; logic cases ``centre_rounding_up`` and
       ``centre_rounding_down``.
     - yes; 0.059, 0.080 and 0.058 UI at tt, ss and ff in the clean-clone run of 4a4a358

6 Findings of the review of the closed corners
----------------------------------------------

The lane under its mismatch draw was read from its waves at the trained codes, and the plan
revised for what was found. The table below gives those findings and how far each is built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 20 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - L31
     - serious
     - Under the draw the odd slicer samples 3.1 to 4.6 ps (0.050 to 0.073 UI) earlier than
       the even one at select 0, against a budget of 0.03 UI, and no shared phase code takes
       it out.
     - A 6-bit skew trim in ``khafe_phase`` between the phase splitter and the half-period
       select, 0.32 to 0.42 ps a code, which the logic sets from the even and odd bits' own
       error counts.
     - Bench ``clock_mismatch`` (20 draws, rows ``clock_skew_trimmed`` and
       ``clock_skew_samples``); the lane's signed instants and row ``sampling_spacing``.
     - yes; bench ``clock_mismatch`` at tt, ss and ff (0.0030, 0.0031 and 0.0034 UI after
       trim, signoff sim of f7abcdd and ffd11c8) and the lane at tt, ss and ff (spacing
       −0.011, −0.026 and +0.016 UI, signoff sim of b0ae2cd with the logic of 712b83b)
   * - L32
     - serious
     - The midpoint of the two data instants lies 1.4 to 4.3 ps before the transistor eye's
       centre: the model's centre is 1.3 to 2.0 ps early, and the data window was centred on
       its lower middle code.
     - Built in part: the sweep's centring rule of C9. The final centring on the FFE's timing
       at the trained codes is not built.
     - Row ``sampling_offset``; logic cases ``centre_rounding_up`` and
       ``centre_rounding_down``; the lane's printed midpoint.
     - in part; the row and the two cases in the clean-clone run of 4a4a358
   * - L33
     - moderate
     - The delay search follows the noise draw, and the logic bench's ``nominal`` and
       ``prbs15_phase`` cases fail.
     - Not built.
     - Logic cases ``nominal`` and ``prbs15_phase``; the training spread.
     - no; both cases fail and are listed in ``signoff/pending``
   * - L34
     - serious
     - A skew trim after the half-period select would hand its correction to the other slicer
       when the select swaps.
     - The trim sits between the chain and the select, and the logic sets it again after the
       data realignment that follows SS-LMS.
     - Logic case ``skew_after_select``; the lane at ff, where the data select trained to 1.
     - yes; ``skew_after_select`` passes (+0.006 UI at select 1) and the ff lane gives
       +0.016 UI at select 1
   * - L35
     - serious
     - Whole-code windows cannot set a trim to 0.03 UI.
     - The logic holds the data phase at a window edge and steps the trim until the even and
       odd error counts, 256 word clocks a point, match or cross.
     - Logic case ``skew_trim`` (the odd slicer 4.6 ps early on a 3.5 ps phase step).
     - yes; +0.003 UI after trim, against −0.074 UI before
   * - L36
     - serious
     - A midpoint budget of 0.03 UI is out of reach with whole-code centring.
     - The midpoint is budgeted at 0.05 UI.
     - Row ``sampling_offset``; the lane's printed midpoint.
     - in part; the lane prints the midpoint (−0.051, −0.005 and −0.026 UI at tt, ss and ff,
       signoff sim of b0ae2cd with the logic of 712b83b), and no row holds it at 0.05 UI yet
   * - L37
     - moderate
     - A monitor whose select is swapped by the lag check sits up to 0.07 UI off its eye.
     - The monitor is swept again, and its alignment checked again, after the lag check
       changes its select, before its trim is centred or SS-LMS runs.
     - Logic case ``monitor_select``.
     - yes; the monitor ends 0.000 UI from its own eye's centre at select 1
   * - L38
     - moderate
     - A clock-path mismatch bench that searches a trim at every seed would cost about 9 CPU
       minutes a corner.
     - One untrimmed point a seed at each select, the trimmed spacing from the trim's table
       measured once a corner on nominal devices, and the worst seed trimmed on transistors;
       a draw that stops on KLU is run again on the default solver, then with gear.
     - The bench's CPU minutes in the README.
     - yes; 2.69, 1.97 and 2.46 CPU minutes at tt, ss and ff (signoff sim of ffd11c8 and
       f7abcdd)

7 Findings on the logic's constraints
-------------------------------------

The table below gives the finding on the timing that the flow takes for the lines.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 20 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run
     - Run exists
   * - T1
     - serious
     - Lines change after clk2g falls; constraints timed them 200 ps after it rises.
     - Input delays 400 ps at most, 275 ps at least.
     - Lane rows ``line_input_setup`` and ``line_input_hold``, lines loaded by the routed pins.
     - yes; every lane corner
