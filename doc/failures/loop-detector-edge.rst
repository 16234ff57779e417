Settling run stops at a detector edge
=====================================

What was seen
-------------

With the transistor detector, pump, sampler and bias around the behavioural ring, the
settling run at tt stopped with "Timestep too small" at 244.855 ns with a 50 ps step limit,
and at 240 ns with 20 ps. With 10 ps it ran through at tt and ss, but at ff it stopped at
1.41 us. ngspice named node ``t0`` (a trim input of the pump), or gave no cause. Raising
``itl4``, adding ``rshunt`` or ``gmin``, Gear integration, KLU and tighter ``reltol`` did not
move the failure. With the behavioural detector the run went through.

Cause
-----

The simulator setup, not the circuit. ngspice's default ``chgtol`` is 1e-14 C, about a hundred
times the charge on one of our nodes (0.15 fF at 0.7 V is about 1e-16 C), so the truncation
error check never limited the step: ``trtol`` of 1 and 7 gave the same time points. Steps of
8 to 14 ps then spanned whole edges of the detector. BSIM-CMG has no voltage limiting, so in
such a step the Newton iterates ran away (10 V, then -127 V, then NaN), and every retry at a
smaller step started again from the NaN iterate. ``t0`` is only the first node that ngspice
checks. A copy of the detector alone with its inputs replayed from the failing run failed the
same way in about a second of CPU, and passed with a smaller ``chgtol``.

Fix
---

Both loop runs set ``chgtol=1e-15``. The settling run then goes through with a 50 ps step
limit, faster than the 10 ps it needed before. The block benches keep the default for now,
because they ran clean at every corner.
