Sampler that only saw div while it was high
===========================================

What was seen
-------------

The first ``qs_sampler`` was a master-slave flop clocked by ``ref`` with ``div`` on its data
input. In the loop ``div`` comes from the resynchronizing flop and is high for one prescaler
period only (333 ps at 6.0 GHz). A trim probe that shortens a divide cycle puts the ``div``
edge one prescaler period ahead of ``ref``, so the flop sampled ``div`` just as it fell and
could read the phase error as late.

Cause
-----

A flop that samples the level of ``div`` reads "early" only while the pulse is still high,
so its range on the early side is the width of the ``div`` pulse, not half a reference period.

Fix
---

The sampler now records the ``div`` edge itself. A NAND edge flop clocked by ``div`` (the same
cell as the detector's) is set by the rising edge and held clear while ``ref`` is high, and a
master-slave flop clocked by a delayed ``ref`` reads it. A ``div`` edge anywhere in the low
half of ``ref`` reads as early and one in the high half as late, so the range is half a
reference period each way. At tt the bench reads early at -300 ps and late at +300 ps.
