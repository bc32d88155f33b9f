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
starts at its mean level (``lane.py``, ``clock_pwl``), and the receiver's bias must settle
within 1 ns.

5 Sampling instants of the two slicers differ by 0.13 UI
--------------------------------------------------------

In the lane at tt the data clock ``ckd`` was high for 70.5 ps of its 125 ps period, so the odd
slicer, which samples on the rising edge of ``ckdb``, sampled 8 ps (0.13 UI) later relative to
its bit than the even slicer. The cause first recorded here, unequal loads on the line, was only
part of it. The rest came from the clock receiver still settling from a bench clock that started
at an extreme level (entry 4, design review case L4): ``ck`` was high for 76.5 ps at 1 ns and
66.2 ps at 4 ns at tt. With a clean input clock the line still amplified a small duty error
about 2.6 times at ss (case L7), because ``ckd`` drove a slicer and a divider and ``ckdb`` a
slicer only. The bench clock now starts at its mean level, and both clock phases of each phase
delay pass through matched paths with equal loads.

6 Measurement faults found on the first lane runs
-------------------------------------------------

The ngspice runner first treated every "singular matrix" warning as a failure, although the
lane's operating point passes through one on its way to converging by gmin stepping. It now
fails only on the lines that ngspice prints when an analysis is really abandoned. The monitor
alignment searched only non-negative bit lags, while the retimed monitor trails the data by a
word, so at some starts its best lag lies before the first sent bit. It reported a slip of one
word with 69 of 152 bits wrong on a run whose monitor bits were all right. The search now
starts 16 bits early and compares only whole words.
