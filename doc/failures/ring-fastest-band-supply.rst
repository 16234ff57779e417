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

The limit of 10.8 GHz came from the top of the divider's sweep at the time. Extended past it,
``make divider-highest`` gives 18.0 GHz at tt, at least 13.0 GHz at ss and 24.5 GHz at ff, so
the flow's divider clock became the limit. It moved from 1.25 to 1.1 ns, which times a ring of
up to 14.5 GHz and still holds setup with 69 ps at the slow corner. On this plan 13.20 GHz at
tt and 13.40 GHz at ff stay under 14.5 GHz, 9.12 GHz at ss under 11.7 GHz, and the divider counts every ratio right at 13.4 GHz at ff
(``QS_CORNER=ff python3 benches/divider.py counts 13.4``). Two current limits under Rdeg were
tried first and dropped, because a limit held at rbias degenerates the control device across
the whole window and took the top band at ss below what the layout reserve needs.

The ring kept in the end is the band plan before the reserve at 10/3 of its sizes, whose
fastest selectable bands reach 10.86, 8.31 and 11.86 GHz at tt, ss and ff.
