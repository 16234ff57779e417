Bands met by band search run past the divider at the supply
===========================================================

What was seen
-------------

The vco bench now runs every band that band search can keep or visit with vctrl at the
supply. On the ring of 6323699 the fastest is 13.20 GHz at tt (band 6, which the search
visits for any target above band 4) and 13.40 GHz at ff (band 4, where the search starts),
against 10.8 GHz, 10 % under the divider's 12.0 GHz. At ss it is 9.12 GHz. Every band stays
under 10.8 GHz at the preset. Schematic, nominal, ``QS_CORNER=tt python3 benches/vco.py`` and
the same at ff.

A current limit of 30 fixed-share units on rbias under Rdeg (candidate ``l30`` of
``benches/ring_sizing.py``) left band 6 at tt at 11.47 GHz and band 4 at ff at 11.30 GHz at
the supply, and took the top band at ss at the top of the window from 9.78 to 8.95 GHz, below
the 9.56 GHz that the layout reserve needs.

Cause
-----

The control current keeps rising up to the supply, by 1.1 to 1.4 times over the top of the
window, and the binary search visits bands two steps above the one it keeps. A limit device
whose gate is held at rbias sits in its linear region across the window, so it degenerates
the control device everywhere instead of holding the current only above the window.

Fix
---

Not fixed. The limit must hold nearly the same current at every corner and bend sharply just
above the top of the pump's window at ss. The next try is a limit that sets the current with
a saturated device and takes no headroom below it, for example a copy of the fixed share
that feeds the control current through a cascode, or a narrower band plan at tt and ff.
