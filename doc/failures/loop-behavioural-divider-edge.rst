Behavioural divider stalls the settling run
===========================================

What was seen
-------------

The first settling runs at tt put the fitted ring and the divider in one B source: a phase
integrator driving ``tanh(A sin(...))`` onto ``div``. The operating point failed as soon as
the transistor detector was connected, and with ``uic`` the transient stopped at the first
``div`` edge with "Timestep too small" (at 0.6 to 0.9 ns, and again at 116 ns with a 20 ps
step limit). The same deck ran with the behavioural detector, and with a PULSE source in
place of the B source.

Cause
-----

A B source that depends on ``time`` sets no breakpoints, so the solver stepped across the
edge with its full step and the detector's NAND flops could not converge from there. ``div``
was also a bare gate node behind 500 ohm, so it had a sub-picosecond time constant. With the
operating point, the integrator node had no DC path and the detector saw ``div`` at a level
between the rails.

Fix
---

The behavioural ring and divider is now an XSPICE ``d_osc`` running at the divided rate with
the fitted tuning table, followed by a ``dac_bridge`` with 20 ps edges. The bridge's edges are
breakpoints, and the oscillator integrates its phase in double precision. ``div`` carries
1 fF for the output flop's drain and wire. A unit test holds the divided period to the table
within 1 ppm.
