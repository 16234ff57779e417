Loop gain of the first filter with the measured ring
====================================================

What was seen
-------------

With the first filter (R1 = R3 = 2.4 kohm, C1 = 180 pF, C2 = 3.7 pF, C3 = 1.4 pF), the ring's
measured gain (7.3 GHz/V near 6.0 GHz at tt, 5.9 at ss, 7.9 at ff) and the pump's 2.5 uA
unit, trim code 6 gave about 6.5 MHz of closed-loop bandwidth at tt, and 4.2 MHz needed code 0.3
to 3.7 of 0 to 31. A target 9 % from its band's middle took 4.2 us at ss to settle to 5 ps
before trim, half the cold-start budget.

Cause
-----

The filter was designed for 5 GHz/V. The loop gain goes with Icp Kvco R1 / N, and Kvco / f is
0.8 to 1.3 /V over the bands and corners, so the pump had far more current than the filter
wanted. The zero at fc/7 left a tail of 0.41 us at tt and 0.59 us at ss.

Fix
---

The filter was scaled down in impedance and its zero raised to fc/4, with the pole moved out
to keep the margin: R1 = R3 = 1.0 kohm, C1 = 240 pF, C2 = 8 pF, C3 = 2.4 pF. The pump keeps its
eight fixed units, so code 16 is 24 units (about 60 uA), and the small-signal code for 4.2 MHz
lies at 10 to 21 over every band search result and corner (model bench). The zero's tail is now
0.24 us at tt and 0.35 us at ss, and the worst target settled to 5 ps in 627 reference cycles
at ss (``make calibrate`` at the time).
