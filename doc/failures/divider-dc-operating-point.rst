No DC operating point for the divider
=====================================

What was seen
-------------

The first transient of the whole divider with a plain ``.tran`` (no ``uic``) stopped before
its first point at tt: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and ngspice ended with "Transient op failed, timestep too small". A bare ``.op`` of
``qs_divider`` failed the same way at tt, ss and ff with the input held at 0, at vdd and at
vdd/2. The prescaler on its own with a single inverter on ``qb`` failed at tt with the input
held at 0 ("Dynamic gmin stepping failed"), and passed with no load. The scratch decks are
under ``build/divider`` (``optest*.py``).

Cause
-----

With ck held, some TSPC nodes have no driver at all. With ck low, n3 floats (both Np4 and
Nn4 are off). With ck high, n1 and n2 float in turn, and the loop n3, n1, n2 has three
inversions, so the only solution is set by leakage, at a very high gain. The static flops of
the 2/3 cells are bistable, and with their clocks coming from those floating nodes Newton
does not find a consistent state.

Fix
---

Each dynamic node of the prescaler now has a 10 Mohm bleed to the rail it would sit at with ck
held (n1 and n3 to vss, n2 to vdd). This defines the prescaler at DC: with one inverter on
either output it converges at tt, ss and ff. The bleeds droop a floating node by less than 3%
over half a period at 3.5 GHz, and the prescaler still divides 3.5 to 12 GHz at ss and ff.

The whole divider still has no DC solution that ngspice finds, because its 2/3 cells hold
nine bistable flops. The divider bench therefore starts every run from a 50 ps supply ramp
with ``uic``, which is how the chip powers up anyway. The first div edge after the ramp is
discarded. Any deck that contains ``qs_divider`` must start the same way or set initial
conditions on it. This stays open for decks that need a DC operating point.
