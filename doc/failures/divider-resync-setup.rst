Strobe too close to the resync clock at ss
==========================================

What was seen
-------------

In the first wiring the 2/3 cells were clocked by the prescaler's ``qb`` and the resync by
``q``. At ss with an 8.0 GHz input and k = 7, end1 rose only 35 ps before the resync's clock
edge and fell 202 ps after it (scratch run ``build/divider/try2.py ss 8e9 7``). The flop's
own setup time comes out of those 35 ps, which leaves less than the 20 ps of margin that the
resync must keep at every corner.

Cause
-----

end1 is high for exactly one prescaler period, and the resync should sample it near the
middle. In the TSPC, n3 falls one gate after ck but rises only two gates after it, so ``q``
rises early and ``qb`` rises late. With the cells on the late phase and the resync on the
early one, the skew came off the half period on the setup side, together with the delay
from the cell clock through the first A flop and the end-of-cycle gate.

Fix
---

The phases were swapped: the first cell is clocked by ``q`` and the resync by ``qb``. At 8.0
GHz and k = 7, end1 now rises 73 ps (ss), 88 ps (tt) and 97 ps (ff) before the resync clock and
falls 147 to 165 ps after it. The divider still divides right with a 12 GHz input at every
corner, where the setup side is 42 ps shorter. The price is about 20 ps more delay from ck
to div, which does not depend on the word.
