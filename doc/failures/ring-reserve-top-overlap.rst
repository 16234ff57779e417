Top bands of the reserve ring overlap too little at ss
======================================================

What was seen
-------------

The first ring with the layout reserve (candidate ``a`` of ``benches/ring_sizing.py``, ring at
5/3 of its current, Cfix 29.9 fF) took its bank groups from a fit of the old bank's measured
steps. Its top band reached 9.81 GHz at ss at the top of the pump's window, as planned, but
bands 6 and 7 overlapped by only 16.5 % there and bands 5 and 6 by 22.6 %, while the lower pairs
overlapped by 25 to 28 %. Schematic, nominal, ``python3 benches/ring_sizing.py`` with the
candidates ``today``, ``a`` and ``b`` at ss and ff on e2e6601 (the script was committed with
3c97e4b).

Cause
-----

A bank group behind its switch adds less frequency shift the faster its band runs. In the old
ring group 7 gave only 62 % of its drawn capacitance's shift at 7 GHz (ss) and group 1 all of
it. Moving the top band to nearly 10 GHz made the upper groups less effective still, and the
fit had over-corrected them.

Fix
---

The groups were re-weighted from candidate ``a``'s own steps for equal steps of about 1.26x
at ss (candidate ``a2``: 71.4, 58.3, 47.3, 38.9, 32.8, 28.6 and 28.4 fF at 5/3). The least
overlap at ss came to 24.2 % in the sweep and 23.77 % in the vco bench, every pair within
24.2 to 25.2 %. The top two groups come out nearly equal for the same reason.
