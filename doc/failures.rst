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
