Ring bias line pulled low by the solver's shunt
===============================================

What was seen
-------------

With the ring's bias filter at 10 Mohm and 12 pF (design review T1), the loop bench's first two
free-running passes, which start from an operating point with preset low, ran 4300 to 6900 ppm
fast at every corner (loop bench in the wire-load study on 4eabe5e). The start search still
met its 20 ppm limit on its third or fourth pass at 0.15 fF, but at ff with the wire load
doubled its later passes scattered by +-30 ppm and it stopped after six. On the same circuits the vco bench's bias-line run stopped with "timestep
too small" 0.5 ns into the run at ss and -40 C, on the source that holds the drain of the
ring's fixed share.

Cause
-----

Every deck carries ``.options rshunt=1e10`` (benches/spice.py), which the bias core needs to
find its operating point at -40 C. Three nodes sit at rbias's level (rbias and one inside each
bypass device), so about 110 pA leaves the line, and through 10 Mohm that is 1.1 mV, about 33
to 42 MHz on the ring. Band search and the fit see the line with the bypass closed, where the
shunt costs nothing, so the lock voltage that the fit gives is that much off for a run with
preset low. With a 1 Tohm shunt the line's real leakage moves it by less than 0.05 mV (the
design failure "Ring bias precharge too weak for the larger filter" gives the leakage by corner). The
line then relaxes with a 120 us time constant, so any rbias that a run starts from moves for
the whole run.

The time-step failure came from the fixed share having three times the devices (the copy ratio
of two, T2): 27 devices held by an ideal source at their drain.

Fix
---

The bias-line deck drives the fixed share's drain through 10 ohm, which brought the run back at
ss and -40 C and changed nothing at tt. The shunt's offset is not mended: the start search takes
it up in its first step, and the loop bench at ff with the wire load doubled is listed as a miss
in the pending list (wireload_loop). A smaller shunt (1 Tohm) removes the offset where it still
converges, but not every operating point at -40 C was found with it, so the solver options stay
as they are until every bench has run with it.
