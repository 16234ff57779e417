Calibration stops at the k_trim 0 fit
=====================================

What was seen
-------------

``make calibrate`` on the plant files of 7314327 (the ring at 10/3, model) stopped at the end
of its first pass with "the sums do not fall as the bandwidth rises". It starts both trim
targets at 0x44. The same script on the plant files of the reserve plan tried before had
finished, with 0x3f41 and 850 cycles.

Cause
-----

The k_trim 0 group has only three cold starts a pass, at bandwidths within about 15 % of each
other, so a count of one in either probe sum can most likely tip the fitted slope's sign. That
was not isolated: no run separated it from any other cause.

Fix
---

Run from the last targets instead (``python3 benches/calibrate.py --pair 66 --zero 64``). It
converged in two passes to 0x41 and 0x3f, with a wait of 650 cycles, now the logic's reset
values. The script's default start and its fit were left as they are.
