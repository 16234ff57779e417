Divider's stage copy too slow after the ring grew
=================================================

What was seen
-------------

With the ring's stages at 10/3 of their size, the divider bench, ``make plant`` (blocks.py)
and ``benches/divider.py counts 13.4`` all stopped at their first copy-ring run:
"copy ring at 0.50 mA: fewer than two rising edges in the window". Schematic, on 0298890, tt,
ss and ff.

Cause
-----

The copy of the ring stage that drives the divider takes its devices from qs_vco, but its
tail-current grid (0.5, 2 and 8 mA) was fixed for tails of 336 fins. At 10/3 the fins and the
capacitance, 0.5 mA ran the copy too slowly for two edges in its 1.2 ns window, and the search
for the tail current never started.

Fix
---

The grid scales with the deck's own pmos tail fins (``divider.tail_grid``), so the copy runs at
the current density it was drawn for whatever the ring's size. A unit test doubles the tail
fins and checks that the grid doubles, and that a tail without a fin count fails.
