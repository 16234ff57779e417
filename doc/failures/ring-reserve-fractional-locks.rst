Layout reserve moves fractional locks to the pump's mismatched end
==================================================================

What was seen
-------------

The ring with the layout reserve (candidate ``c`` of ``benches/ring_sizing.py``: 10/3 of the
first current, Cfix 60 fF, bank steps of about 1.26x at ss) met every band row bare and held
them at ss to +33.6 % of each node's capacitance. On its plant files the model bench at ss
failed fractional_spur: the dithered word 2+1/256 gave a line of -22.23 dBc at 0.977 MHz,
against -38.78 dBc on the ring before (``signoff sim signoff/quollsynth.toml model --corner ss``
on e1a79ed, loop model on schematic block figures). Mode 1's line for the same word rose from
-33.6 to -22.1 dBc.

Cause
-----

The word runs at 5.0 GHz in band 5 in both rings, but band 5 of the reserve ring is faster,
so the loop locks it at 0.239 V instead of 0.366 V. The pump's up and down currents differ by
11 % at 0.24 V at ss and by 2.2 % at 0.37 V (the plant's pump table, identical in both), and
the mismatch folds the modulator's 256-cycle pattern into the band. The same record with up
and down set to their mean gives -44.4 dBc, and the trim code (10 or 14) moves the line by
less than 0.1 dB. The wider band steps that bought the reserve put more of the band search's
targets near the ends of the window, where the pump is least matched.

Fix
---

Not fixed in the ring. The ring went back to the band plan it had, at 10/3 of its first sizes
for the noise, so the pump's window keeps its locks where they were, and the reserve stays open
(signoff/pending, layout_tolerance). A reserve needs a pump whose up and down currents match
over the band window at ss, or a band plan with finer steps than the 3-bit bank gives at that
range.
