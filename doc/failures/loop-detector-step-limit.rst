Settling run needs a 10 ps step limit
=====================================

What was seen
-------------

With the transistor detector, pump, sampler and bias around the behavioural ring, the
settling run at tt stopped with "Timestep too small" at 244.855 ns with a 50 ps step limit,
at 240 ns with 20 ps, and ran through with 10 ps. Raising ``itl4``, adding ``rshunt`` or
``gmin`` and Gear integration did not move the failure. Swapping the transistor detector for
the behavioural one let the run go through with a 50 ps limit.

Cause
-----

Newton does not converge in the detector's NAND flops when a reference or divider edge and
a reset fall into one long step. The exact mechanism inside the detector is not found yet.

Fix
---

The settling run uses a 10 ps step limit. That costs about 0.46 s of CPU a nanosecond at tt,
so the run starts from the fitted lock voltage with a one-prescaler-period phase error and
lasts 1.6 us. The detector's convergence stays open as a CPU-time item.
