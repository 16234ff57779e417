Degenerated fixed share no longer follows the reference
========================================================

What was seen
-------------

We put a resistor under ``Nbias`` in ``qs_vco`` with a 100 mV drop at its 480 uA, and a
resistor under ``Ndiode`` in ``qs_ringbias`` with the same drop at the diode's 167 uA, so that
``rbias`` rose by the same 100 mV. The control path's noise fell as expected (the mirrors'
line from 2.60 to 2.34 ps at tt), but the fixed share's current moved by -3.1 % at tt, +4.7 %
at ss and -14.3 % at ff against the present cells, far outside the 2 % that keeps the band
ends in place.

The currents are from the operating point of the control deck of
``QS_CORNER=<corner> python3 benches/budget.py control`` on 64689d8, with the two resistors in
uncommitted copies of the cells (schematic).

Cause
-----

``Nbias`` is not a ratio mirror of ``Ndiode``. It is an slvt device driven from an rvt diode,
on purpose, so that its current falls with temperature against the reference's rise. Its
current per diode current is 6.81 at tt, 5.32 at ss and 9.12 at ff. A resistor drop matched
at tt is therefore wrong at the other corners by the change in that ratio, and a strongly
degenerated ``Nbias`` follows the resistor ratio instead, that is the reference current itself.
The error grows with the drop, so a drop small enough to stay within 2 % at ff (about 15 mV)
leaves almost all of the noise.

Fix
---

None in the cells. A degenerated fixed share needs its rvt to slvt conversion moved into the
filtered bias line, with an slvt diode degenerated like ``Nbias``. That keeps the fixed share
within about 2 % of its present value over the corners once its count is trimmed, but costs
about as much as a lower copy ratio that gives the same noise (page "Ring control path
noise", attempt 2).
A fixed share that reaches the ring on tail fins of its own, behind a filter, avoids both
problems and is proposed on the same page.
