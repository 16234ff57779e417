Band ends read where the pump cannot hold vctrl
===============================================

What was seen
-------------

The vco bench read every band end at 0.20 and 0.50 V, the plan's control window. The pump
holds vctrl at code 16 only from 0.199 to 0.445 V at ss, so the top of band 7 at 0.50 V is a
frequency that the loop cannot reach there. At ss band_ceiling read 7.449 GHz (the worst seed
of band 7, CI run of e27b7c1), 6.4 % above its 7.0 GHz limit. Read at 0.445 V, the worst seed
(seed 2) gives 7.1645 GHz, which leaves 2.35 %, and the least overlap of neighbouring bands
falls from 41.54 to 30.21 % (``signoff sim signoff/quollsynth.toml vco --corner ss`` on
77720d5, schematic). The ring's layout tolerance in the wire-load study took its band ends at
the same voltages. With them band_ceiling at ss failed at +6.7 % of each node's capacitance,
and read inside the pump's window it fails at +2.5 %.

Cause
-----

The bench already measured the pump's window, but used it only for the lock voltages and the
hold margin. The band figures, the seeds' single points and the band order kept the plan's
fixed window.

Fix
---

Every band figure is read over the band window, the part of the plan's window that lies inside
the pump's own window at that corner. The nominal curves are still swept from 0.20 to 0.50 V
and interpolated at the band window's ends, the seeds run at those ends, and band order, lock
voltages and hold margin are judged inside the same window. A band window that is empty fails
the bench. At tt and ff the pump's window holds the whole plan window, so their figures did not
move. The layout tolerance reads its band ends the same way.
