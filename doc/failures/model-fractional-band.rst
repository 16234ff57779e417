Fractional lock time that followed the run's length
===================================================

What was seen
-------------

The same fractional cold start at 5.3 GHz (tt) gave a lock time of 7.92 us when the run stopped
at 10.0 us, 8.34 us at 10.4 us and 9.18 us in the logic bench, which runs longer. Cutting the run
at 9.0 or 9.5 us gave no lock at all.

Cause
-----

In fractional mode the output phase is judged against its own steady-state spread, which was
first taken as the bare range of the time error over the last 2 us of the run. The modulator's
filtered noise is bounded, but the peaks seen in a record grow slowly with its length, so a
longer run found a peak just outside a band measured on a shorter stretch and moved the lock
time later, and a short run could find none.

Fix
---

The band is now the steady-state range widened by half of it, and 1 ps, on each side. The lock
time of the same runs moves by 0.1 us or less whether the run stops at 9.3, 9.6, 10.0 or 10.4
us, across tt, ss and ff. A transient still has to fall within half the steady-state range of
its edges before the window passes. The frequency is averaged over 64 cycles in fractional mode,
because over 16 the modulator's noise alone moves the mean frequency by 125 to 180 ppm.
