Control path that did not starve the ring
=========================================

What was seen
-------------

In the first sizing the pmos diode that sums the control current had four lvt fins at twice
minimum length. The scratch operating point at tt put its gate ``pg`` at 66 mV, with the sum
asked to be about 120 uA. The pmos tails were then fully on and the ring ran at 22.2 to
22.4 GHz over the whole control window, about 0.25 mW, with no band bank effect to speak of.
With one band switched in, the ring did not start at all and sat at 0.333 V.

Cause
-----

An lvt pmos at twice minimum length carries only about 10 uA a fin at 0.5 V of gate drive, so
four fins could not carry the sum. The diode collapsed towards ground, and the ring lost both
its starving and its control.

Fix
---

The summing diode and its copy use slvt pmos at twice minimum length, 64 fins, near 4 uA a fin,
which keeps ``pg`` about 0.33 V below the supply and leaves the control device 0.2 V of drain
headroom at ss. The tails are six times the diode. The vco bench checks every band over the
window at each corner, so a ring that stops or loses its control shows there as a failed run
or a flat gain.
