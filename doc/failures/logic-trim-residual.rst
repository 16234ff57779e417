Trim count stopped by the last probe's residual
===============================================

What was seen
-------------

In the first calibration runs around the loop model, some second measurements summed to 39 to
43 cycles where the first gave 67 (ss at 7.0 GHz, ss fractional 5.3 GHz, ff at 4.5 GHz). One of
the two probes of the pair had stopped after about five cycles.

Cause
-----

Each probe comes 150 reference cycles after the one before, and by then the undershoot of the
last step has not quite decayed. At ss the phase error was still -10 to -13 ps, right at the
sampler's switch point (-9 ps from the pump's zero-charge point), so the synchronised ``early``
flickered in the cycles after the request. The count arms on the probe's own sign and stops on
the other one, and it read that flicker as a whole response before the step had even reached
the detector, which takes about eight cycles.

Fix
---

``qs_trim`` ignores ``early`` for the first ten cycles of every count, so only readings made
after the step has reached the detector can arm and stop it. The cocotb case
``count_ignores_early_blips`` flips ``early`` to the other sign two and three cycles after a
request and checks that the count still runs to its end. It fails on the RTL without the
blanking.
