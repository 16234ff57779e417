Spur bench's coarse sweep moves the dwell
=========================================

What was seen
-------------

The spur bench places its dwell from a phase sweep of the detector deck. A coarse sweep of 8
cycles from -12 to +16 ps, 4 ps apart, in place of the 1 ps sweep, was tried to save CPU
(schematic, spur bench on 706fadc, outside CI). At tt the worst spur moved from -107.42 to
-106.91 dBc, and single seeds moved by +1.90, -9.60 and -3.20 dB. At ss one seed stopped the
bench with "no repeating cycles near zero charge in 4 runs". At ff single seeds moved by up to
9.9 dB. With the dwell started by hand a few tenths of a ps apart, seed 2 at tt gave -119.34 to
-112.72 dBc for starts from 4.40 to 4.58 ps, and seed 5 gave -129.2 to -119.7 dBc and needed
7 to 19 dwell cycles.

Cause
-----

Not found. The dwell interpolates two held phases 4 ps apart to zero net charge, and far below
the limit (under about -115 dBc) its result depends on where those phases lie to several dB.
The coarse sweep's start estimate differs from the fine sweep's by a few tenths of a ps, which
is enough. The detector deck's chgtol of 1e-15 C is near the charge of one pump pulse and may
play a part; this was not tested.

Fix
---

The spur bench keeps the upward half of the 1 ps sweep (22 cycles in place of 44), which gives
the same charges and the same dwell start, so every seed's spur is the same as before (tt and
ss, every seed). The downward half, which gives the sampler's hysteresis and design review
R6, moved to ``make sampler``. The spur row's limit of -35 dBc is more than 60 dB away from
any seed, so the dwell's sensitivity does not threaten the row, but a change that moves a
seed's zero-charge point can still make the dwell fail to repeat, and then the bench fails.
