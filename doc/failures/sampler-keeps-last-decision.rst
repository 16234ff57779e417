Sampler keeps its last decision
===============================

What was seen
-------------

A phase sweep of the sampler that started at its switch point, rather than 16 ps early, read
"late" at every phase on five of the eight seeds at ss (spur bench deck, schematic), even 4 ps
early, where the first sweep had read "early". Sweeps of the same deck up from -16 ps and down
from +16 ps in 1 ps steps (ss, schematic, outside the project) gave two switch points:

.. list-table::
   :header-rows: 1

   * - sampler
     - seed
     - switch going up (ps)
     - switch going down (ps)
   * - before the fix
     - none (nominal)
     - +1.5
     - -5.5
   * - before the fix
     - 2
     - +1.5
     - -4.5
   * - with the buffer
     - none (nominal)
     - -0.5
     - -0.5
   * - with the buffer
     - 2
     - -1.5
     - -1.5

So the sampler held its last decision over 6 to 7 ps, a third of R6's 20 ps window, and a
sweep in one direction, as every bench made, measured only one edge of that band.

Cause
-----

The read flop's master node m1 follows the edge flop's output through a pass gate and is still
between the rails when the read clock closes it (0.32 to 0.34 V at the switch point, vdd 0.665
V). The master then needs some tens of ps to regenerate. One gate later the slave's pass gate
opened onto the master's output node m2, and the slave's node, which still held the last
decision, shared its charge with m2 and pushed the half-resolved master toward that decision:
in the downward sweep at -5 ps m1 fell from 0.45 to 0.12 V between 9 and 69 ps after the read
edge, and in the upward sweep at the same phase it rose from the same 0.45 V to 0.65 V.

Fix
---

The slave now samples a minimum inverter on m2 (mb) instead of m2 itself, and the output
inverter is driven from the slave's strong node s2, so the polarity is unchanged
(``circuits/qs_sampler.sp``). The master resolves on its own, and the sweeps up and down agree
to the 1 ps step (table above). ``make sampler`` sweeps up and then down in one run and prints
both switch points, the hysteresis and both offsets from the zero-charge point; the worst of
both offsets is R6's figure. In the CI run of 7f80e25, when the spur bench still made this
sweep (schematic), no seed at tt, ss or ff showed hysteresis at the 1 ps step. The buffer moved the switch point about 2 ps earlier
at ss, so the read clock's gate load went from 7 to 15 fins to centre R6's offsets again
(design review R6).
