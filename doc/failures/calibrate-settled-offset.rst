Settling wait judged from zero phase error
==========================================

What was seen
-------------

``make calibrate`` on the plant files of ccc4582 (arrays drawn with a multiplier, model runs
from schematic block figures) stopped twice. The first run's third pass failed its fit of the
k_trim 0 target ("the sums do not fall as the bandwidth rises"). With the fit mended, the run
stopped with "never within 5 ps before trim: ss_integer_1". In that cold start (ss, 4.5 GHz
integer) the phase error had decayed to 5.09 ps after about 900 cycles and stayed at exactly
5.09 ps up to the first trim probe, 1500 cycles after the loop closed.

Cause
-----

The wait was judged by the time for the phase error to stay within 5 ps of zero. A locked loop
settles where the pump's net charge is zero, and at ss that point lies 4.5 ps from zero phase
error (the plant's zero-charge point), more at some targets. The trim probes count from
wherever the loop rests, so only the transient matters to them. With the new plant files the
resting point of one target moved just past 5 ps, and the run counted as never settled.

The k_trim 0 fit had three runs a pass, whose bandwidths lie within 15 % of each other, and six
integer sums in one pass can fall or rise with the bandwidth by chance.

Fix
---

The settling time is now judged against the mean of the last 16 cycles before trim, which must
themselves stay within 0.5 ps (``benches/calibrate.py``, unit tests with a 5.09 ps offset on
both sides). The fits take the sums of every pass, since each pass samples the same relation.
The run then converged in two passes to the targets 0x42 (k_trim 1 to 6) and 0x40 (k_trim 0),
and the longest settling was 526 cycles (ss, 5.0 GHz integer), so the wait is 675 cycles
(0x4042 and 675 in the logic's reset values, from 0x4143 and 800).
