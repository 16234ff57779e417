Logic bench passes a lock detector one count wide
=================================================

What was seen
-------------

With ``tests/faults/lockdet_wide.patch`` applied (qs_lockdet accepts a drift of two counts, so
loss of lock needs three), all 20 cases of the logic bench passed (``python3 benches/logic.py
--workers 1`` on a patched copy of 6fd1ea6, 118 s, RTL around the model at tt).

Cause
-----

The only case that drives the loop out of lock, ``r7_slowdown``, keeps the ring slow until lock
drops. The count difference then grows without bound, and any detector width only delays the
loss (496 cycles after the slowdown instead of 297, inside the 2000-cycle limit). No case held
the drift at exactly the two counts that the design must refuse.

Fix
---

Case ``r7_two_slips`` gives the ring its speed back once the divider has slipped two cycles, so
the drift stops at two and the loop relocks. It fails if lock is still held 2000 cycles after
the slowdown. On the design it loses lock 4 cycles after the second slip. With the patch it
fails, and it is the row that catches the planted fault in sign-off (doc/faults.rst).
