Ring noise at ss did not fall with 5/3 of the current
=====================================================

What was seen
-------------

Scaling the ring and its control path to 5/3 of their current and capacitance (candidate
``a2``) was meant to bring the ring's own devices from 2.60 ps to about 2.0 ps in the jitter
budget at ss. At the 6.0 GHz point, ``ring_noise.ring_noise`` gave a white density of
4.78e5 rad^2/s^2/Hz (band 5, 0.3664 V) against 4.75e5 for the old ring (band 6, 0.3559 V).
The old ring scaled by the same 5/3 with its own band plan gave 2.77e5, 0.58 of its figure, as
expected. The impulse sensitivity's rms rose from 1.79 to 2.28. Schematic, estimate, at ss:
``ring_noise.ring_noise`` on the sweep copies of ``benches/ring_sizing.py`` (candidates
``today`` and ``today_53`` at band 6 and 0.3559 V, ``a2`` at band 5 and 0.3664 V), run on
3c97e4b before ``--noise`` gave the same runs a command
(``python3 benches/ring_sizing.py --designs a2 --corners ss --noise 5:0.3664``).

Cause
-----

The layout reserve moves 6.0 GHz at ss two bands below the top band, where two bank groups
of 57 fF in all (at 5/3) are on. Their capacitance sits behind the switches, which a fast
charge sees only in part, so a larger share of the node no longer quiets the ring as a
capacitor straight on the node does.

Fix
---

The ring and its control path went to 10/3 of their first sizes (candidate ``c``), which
halves the white density of ``a2`` if the scaling holds as it did for the old ring.
