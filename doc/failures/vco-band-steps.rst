Band bank with too few, uneven steps
====================================

What was seen
-------------

The ring was first measured at a fixed code over the corners, with the bias from a 2.5 uA
diode (scratch runs under ``build/vco/dev``). With the tails at 512 fins, the band at the
lowest code ran 1.53 to 2.23 GHz at ss and 2.17 to 4.67 GHz at ff, and at the highest code
the ss band covered only 1.17x over the window. A binary bank of three weighted capacitors
can keep its largest step at 1.17x in capacitance for a total of only 2.32x, while the slow
corner needed about 2.7x between the floor at ff and the ceiling at ss. The ss bands would
have touched with no overlap.

A second try with a thermometer bank whose caps followed a geometric series left the ss
bands unevenly spaced: 1.15x apart at the bottom and 1.085x at the top. The bench at ss gave
32.8 % least overlap (at the lowest pair) while the top pairs overlapped by more than half.

Cause
-----

Two things. The tails were so wide that at ss, with 0.665 V, the ring's frequency rose only
as the 0.44 power of the control current, so the bands there were narrow. And about 37 fF of
device load on each ring node does not scale with ``cscale``, so equal ratios of bank
capacitance did not give equal ratios of frequency.

Fix
---

The tails came down to 384 fins, which raises the ss band to about 1.2x over the window. The
three code bits are decoded to seven thermometer lines, each switching one capacitor group on
every ring node, so the code moves the frequency monotonically and each step is one group. The
group values come from a fit of 1/f against capacitance at the three corners (1/f = a + b C,
within 5 %), chosen for equal frequency ratios at ss. The vco bench at tt, ss and ff is the
run that covers it.
