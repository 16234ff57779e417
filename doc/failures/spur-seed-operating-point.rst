Spur bench stops on one seed at ff
==================================

What was seen
-------------

In the clean-clone CI run of d46778d the spur bench at ff ran past its time limit, and a run
outside CI stopped on seed 7 with "no repeating cycles near zero charge", its estimate of the
zero-charge phase near 373 ps where the other seeds lie within 15 ps of zero. Seed 7's phase
sweep gave a net charge of about -238 fC every cycle whatever the phase.

Cause
-----

For that seed ngspice found no operating point of the detector deck: Newton, gmin stepping and
source stepping all failed (a singular matrix in the bias core), even with every bias node
given as a nodeset, and the pseudo-transient operating point took over. It stops at 300 ns,
so the filter's C1 (about 0.4 us through R1) sat at 0.306 V against the held 0.356 V, and the
ring bias's filter (1 us) at 0.14 V against 0.37 V. The -238 fC a cycle was C1 charging
through R1 from the source that holds the pump output, not the pump.

Fix
---

The detector deck holds the filter's C1 node with a source as well as the pump output, and
counts the current into both sources as the loop's charge (the current into C1 is the preset
switches' leakage, which the loop integrates like the pump's). The ring bias's bypass stays
closed through the operating point and opens 1 ns into the run, as in the start-up sequence,
so rbias starts at its diode's voltage. The filter's ripple was already taken from the current
through its transimpedance, so nothing the bench reports depends on the filter being
simulated. The spur bench at ff (schematic, run outside CI on this revision's circuits) now gives all
eight seeds, worst -101.3 dBc (seed 1), zero-charge points -4.5 to 12.3 ps.
