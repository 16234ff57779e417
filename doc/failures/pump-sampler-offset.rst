Sampler reading 22 ps early
===========================

What was seen
-------------

With the edge-recording sampler, a probe of the detector, sampler and pump at tt (code 6,
phase error stepped by 4 ps) put the sampler's switching point between -24 and -20 ps, while
the pump's zero-charge point was at +2.2 ps. The offset of about -24 ps is well outside the
10 ps that trim can take (design review R6).

Cause
-----

The read flop was clocked by ``ref`` through four inverters, about 15 ps, but the edge flop
needs two NAND delays from the ``div`` edge to its output and the read flop needs its own
setup time on top. So ``div`` had to come earlier by the difference before it was read as early.

Fix
---

The read clock now passes through a replica of the edge flop's clock-to-output gates (a
three-input and a two-input NAND, sized as in the flop) before the inverter chain, so the read
point moves with the flop over corners. With the replica and two inverters the offset was
-15.7 ps, and with four it was -3.7 ps at tt. The four-inverter version is kept.
