Preset switch far weaker than 200 ohm
=====================================

What was seen
-------------

The pump bench measures the preset as a Thevenin source on ``c1`` (preset high, ``c1`` swept
from 0.30 to 0.40 V). With 250 ohm resistors and 16-fin lvt switches it read 588 ohm at
0.296 V at tt and 871 ohm at 0.257 V at ss, against the 200 ohm that the first band decision
needs (design review R12).

Cause
-----

The divider draws over 0.6 mA, and a 16-fin switch at that current is close to saturation,
so its incremental resistance is several hundred ohms. The pmos side is the weaker one,
which also pulled the midpoint low.

Fix
---

The resistors are now 180 ohm and the switches 128-fin rvt devices. The preset reads 124 ohm
at 0.334 V at tt, 163 ohm at 0.308 V at ss and 94 ohm at 0.357 V at ff. A 128-fin lvt pair
met the resistance too, but leaked 355 nA into ``c1`` at ss with the preset off, against
71 nA for the rvt pair. The divider draws about 1.4 mA while the preset is held, and nothing
once it is released.
