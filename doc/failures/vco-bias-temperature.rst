Band that moved with temperature
================================

What was seen
-------------

The fixed share of the control current was first a like copy (rvt, twice minimum length) of
the reference diode in the bias block. The vco bench passed at tt, ss and ff, but its drift run
(``python3 benches/vco.py drift``: typical models, band 3 at vctrl = 0.39 V, -40 to 125 C and
0.665 to 0.735 V) moved from 4.91 GHz at -40 C to 7.13 GHz at 125 C, a spread of 38 % about
5.84 GHz. A band chosen at room temperature could not hold a 6 GHz lock after the die warmed,
because the loop would need vctrl below the window.

The copy was then changed to lvt devices at the same gate voltage. The drift fell to 11 %, but
the crossing of the fast corner with 125 C and 0.665 V (``QS_CORNER=ff QS_TEMP=125
QS_VDD=0.665 python3 benches/vco.py``) put the lowest band floor at 4.14 GHz, above the
specification's 4.0 GHz.

Cause
-----

The reference current is nearly PTAT: a two-fin rvt copy carries 1.95, 2.51 and 3.43 uA at
-40, 25 and 125 C at tt. With a constant current the ring itself moves only about 5 % over the
same range. The lvt copy is flat over temperature, but near the bottom of the window the
control device is in weak inversion, so its current still rises when hot, and the fast process
adds to it.

Fix
---

The fixed share is copied by 18 slvt fins. At the reference gate voltage their current falls
from 18.7 to 16.9 uA a fin pair between -40 and 125 C, which offsets both rises. The drift run
now gives 5.75 to 5.97 GHz about 5.82 GHz (band 4, vctrl = 0.35 V), a 3.8 % spread, and the
ff crossing at 125 C and 0.665 V gives a floor of 3.61 GHz. The bank was resized for the wider
process spread of the slvt copy. The vco bench at the three corners, its drift run and the two
crossings cover it.
