Charge offset from a dump node that had not settled
===================================================

What was seen
-------------

The first run of the pump bench at tt put the zero-charge point at +36.7 ps, with a gain of
0.0369 fC/ps. At zero phase error each cycle took -8.6 fC from the filter, in a spike of up
to -440 uA during the reset pulse. A probe of the internal nodes showed ``dump`` at 0.02 V
against 0.35 V on ``out``.

Cause
-----

The bench started with ``uic`` and a supply ramp, so the dump node began at 0 V. The dump
buffer charges the 1 pF hold capacitor at about 20 mV/ns, so it needs some 20 ns to reach
vctrl, and the bench had its first reference edge at 2 ns. Until then the source and sink
nodes sit near the dump voltage, and every time the switches move to ``out`` they share
their charge with the filter.

Fix
---

The bench now starts from the DC operating point, with the filter nodes set by ``.ic``, and
the dump node then sits within 3 mV of vctrl. The zero-charge point moved to about +2 ps.
Note that a loop run started with ``uic`` needs the same 20 ns before the pump is
trustworthy. The preset phase is 48 reference cycles long, so a cold start covers it.
