..
   ---------------------------------------------------------------------------
   datasheet.rst    Khafe receive slice datasheet
   ---------------------------------------------------------------------------

Khafe 16 Gb/s NRZ receive slice
===============================

1 Description
-------------

Khafe receives 16 Gb/s NRZ on the host-side electrical input of an optical-module retimer. The
equaliser is an inverter-based analog receive FFE with five taps: an inverting feedback input
stage that scales the pad swing by about 0.53, four single-path Padé-inspired delays tuned by
one shared 5-bit capacitor code and each buffered by a resistive-feedback inverter, five
coefficient arrays of 5 bits plus sign and an inverter summing node. Two half-rate StrongARM
slicers sample the FFE output on the two edges of the data clock, and a monitor slicer with its
own phase delay and threshold DAC samples the even bits. CMOS 1:4 deserialisers give eight data
lines and four monitor lines at 2 GHz. A SystemVerilog gearbox makes a 32-bit word at 500 MHz,
and the training logic trims the slicers, aligns the phases, searches the delay code, adapts
the taps by sign-sign LMS and scans the eye. A bit-by-bit Python model of the lane, with tables
from ngspice, closes the logic's loops. The design is on the ASAP7 predictive FinFET kit at
0.7 V, and every analog block is a transistor-level ngspice subcircuit. All figures below are
from schematic simulation or from the model, as each says. Nothing is drawn on ASAP7.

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
on each block's own bench. The whole FFE, arrays at full code and termination excluded, draws
7.90 mA at tt, 6.08 mA at ss and 12.08 mA at ff (``benches/ffe_ac.sp`` run with ngspice at each
corner).

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Current at tt
     - Bench
   * - khafe_term
     - 52.63 Ω per side to a replica-biased VCM with 2 pF decoupling (50 Ω with the input
       stage's 1 kΩ)
     - 0.30 mA
     - ``benches/ffe_ac.sp``
   * - khafe_input
     - Inverting feedback stage, 160 fins a side, 1 kΩ in and 620 Ω back (gain about 0.53)
     - 1.61 mA
     - ``benches/ffe_ac.sp``
   * - khafe_dcode
     - Shared thermometer decoder of the delay code, single-fin static logic
     - 0.034 mA
     - ``benches/ffe_ac.sp``
   * - khafe_delay
     - Padé section (5-fin Gm, 7.7 fF fixed and switched feed-through) into an 80-fin
       resistive-feedback buffer (2.4 kΩ in, 4.4 kΩ back); four cells and a dummy fifth
     - 0.90 mA each
     - ``benches/delay.sp``
   * - khafe_coef
     - Binary unit inverters with enable switches, sign by transmission gates
     - included in the FFE total
     - ``benches/ffe_ac.sp``
   * - khafe_sum
     - Self-biased 16-fin summing load
     - included in the FFE total
     - ``benches/ffe_ac.sp``
   * - khafe_slicer
     - NMOS-input StrongARM with an SR latch
     - 17.5 µA at 8 GHz
     - ``benches/slicer.sp``
   * - khafe_dac
     - 6-bit sign-magnitude trim, replica-biased PMOS mirrors
     - 56.6 µA
     - ``benches/dac.sp``
   * - khafe_vth
     - 6-bit monitor threshold DAC, same replica bias
     - 79.5 µA
     - ``benches/dac.sp``
   * - khafe_clkrx
     - AC-coupled self-biased receiver with fail-safe bias and CMOS buffers
     - 0.07 mA
     - ``benches/clocking.sp``
   * - khafe_phase
     - 32 inverter stages with 64 switched 0.45 fF loads, matched ckd and ckdb
     - 0.18 to 0.30 mA
     - ``benches/phase.sp``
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

5 Block results
---------------

The block rows of the specification, and the project's own rows for the delay cell, are given
below with the run that made each figure. The delay bench instantiates ``khafe_ffe`` behind
``khafe_term``, with the three slicers held in precharge and every tap at full code, and reads
each of the four cells between its tap nodes over the 32 codes, by one ``.ac`` sweep a code
and a DC sweep for the linearity. The delay and phase rows are judged by ``signoff run`` at
every corner. The margins are thin on three rows: 1.8 ps on the shortest delay at ss, 2.7 ps on
the longest delay at ff and 0.21 ps on the largest step at ss.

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
     - 36.62 ps
     - 53.17 ps
     - 25.63 ps
     - bench ``delay``, RUNREF
   * - Tap delay, longest code
     - at least 70 ps
     - 108.84 ps
     - 151.41 ps
     - 72.68 ps
     - as above
   * - Tap delay, largest step
     - at most 4.5 ps
     - 2.75 ps
     - 4.29 ps
     - 1.69 ps
     - as above
   * - Loaded cell, 8 GHz gain below its low-frequency gain, worst cell and code (project row)
     - at most 1 dB
     - 0.843 dB
     - 0.618 dB
     - 0.713 dB
     - as above
   * - Input stage or cell, gain loss at ±0.4 V at the pads (project row)
     - at most 10 %
     - 7.18 %
     - 6.04 %
     - 7.72 %
     - as above
   * - Monitor phase, monotonic span
     - at least 62.5 ps
     - 115.3 ps
     - 188.1 ps
     - 71.3 ps
     - ``signoff sim``, bench ``phase``, at each corner
   * - Monitor phase, largest step
     - at most 4 ps
     - 1.97 ps
     - 3.28 ps
     - 1.40 ps
     - as above
   * - Trim DAC reach, smaller sign
     - at least 50 mV
     - 66.96 mV
     - not run
     - not run
     - ``benches/dac.sp`` by hand, not yet in the configuration
   * - Threshold DAC, largest step
     - at most 2 mV
     - 2.73 mV (not met)
     - not run
     - not run
     - ``benches/dac.sp`` by hand, not yet in the configuration

The slicer resolves ±5 mV at tt and ss, and its clock-to-output delay is 31.0 ps at tt and
42.2 ps at ss (``benches/slicer.sp`` run by hand). The slicer offset after trim needs the
mismatch bench, which is not built.

6 Lane results
--------------

The lane bench (``python3 -m khafe.lane``, bench ``lane``) builds the whole deck from the corner's
header and the cells, sends 330 bits of PRBS7, and compares the bits at the eight deserialiser
outputs, read once per clk2g period, with those sent after a lag search. The first 24 bits are
left out while the lane settles. The eye at the slicer input is measured on the differential
summing-node voltage, with each bit's slot set by the sent bits, over 64 phases a UI. The
sampling offset is the distance from the eye centre to the rising edges of ``ckd`` and
``ckdb`` at the slicer pins, the worse of the two. The energy is the mean supply current of
``khafe_rx`` times VDD over the bit rate. A second 128-bit run beside the first holds the
monitor at phase code 63 and checks its word alignment. The table below gives the figures from
one ``signoff run`` by ``.ci/run`` on a clean clone of commit d6c41cb, on 330 bits sent at each
corner. The lane at ss does not run yet, because no codes at ss have been picked (Khafe design
failures, section 4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ff
   * - Bits compared
     - at least 254
     - 304
     - 304
   * - Bit errors
     - 0
     - 0
     - 0
   * - Eye height at the slicer input
     - at least 40 mVppd
     - 26.4 mVppd (not met)
     - 25.1 mVppd (not met)
   * - Eye width at the slicer input
     - at least 0.40 UI
     - 0.53 UI
     - 0.67 UI
   * - Sampling instant from the eye centre
     - at most 0.10 UI
     - 0.038 UI
     - 0.139 UI (not met)
   * - Energy per bit
     - at most 1.3 pJ/bit at tt
     - 0.281 pJ/bit
     - 0.428 pJ/bit
   * - Monitor word slip at codes 0 and 63
     - 0
     - 0 and 0
     - 0 and 0
   * - CPU time of the lane command
     -
     - 47.9 min
     - 51.0 min

The eye height with the FFE wire loads doubled was 26.6 mVppd at tt in a design run
(``signoff sim signoff/khafe.toml lane --corner tt``, which also runs ``ffe_wire=2``), so the
doubled wire costs little here. Its row is at ss, where the lane does not run yet.

The tt eye is plotted in ``doc/eye_tt.png`` from the run of ``signoff sim signoff/khafe.toml
lane --corner tt``, which gave the same figures, by ``python3 -m khafe.eyeplot``, with the eye
centres (dashed) and the two sampling instants (solid). The eye height misses its limit at tt already. The Padé delays are first
order, so each tap's pulse is spread over several UI, and the best five-tap setting found by the
peak-distortion search opens only 36 mVppd at tt on the linearised pulses.

7 Codes
-------

The lane runs on static codes written by ``python3 -m khafe.codes --corner CORNER`` into
``codes/CORNER.json``. The script takes the delay table from ``.ac`` runs of one loaded delay
cell, searches the side taps for the widest peak-distortion eye over per-tap pulse responses
from short transistor transients at a coarse set of delay codes, and picks the data phase code
from a table of the even and odd sampling instants at five phase codes. These codes are not yet
trained by the logic, which is not built. The trims and the threshold sit at code 32 (zero),
because the lane runs on nominal devices with no mismatch draw yet.

The codes in use are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay code
     - Taps 0 to 4 (signed)
     - Data phase
     - Monitor phase
     - Trims, threshold
   * - tt
     - 2 (39.2 ps)
     - −21, 31, −15, −4, 0
     - 37
     - 0
     - 32
   * - ff
     - 6 (31.2 ps)
     - −19, 31, −17, −3, 0
     - 41
     - 0
     - 32
   * - ss
     - not picked
     -
     -
     -
     -
