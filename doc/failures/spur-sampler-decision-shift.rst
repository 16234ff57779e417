Spur bench read the sampler's decisions a cycle late
=====================================================

What was seen
-------------

A second, finer phase sweep of the sampler's switch point at ss (spur bench, schematic, with
the mismatch of each seed) disagreed with the first sweep by about 2 ps on every seed whose
output switched at all, always toward earlier phases.

Cause
-----

The spur bench's detector deck raises ref and div together once at 0.2 ns (the release
pulse), so that the detector leaves whatever state it took in the operating point. The
function that reads the sampler's decision took every rising edge of the reference source as
a cycle, the release pulse's among them. Each decision was therefore labelled with the phase
of the cycle after the one that made it, and the sweep's phases are 2 ps apart near the switch,
so every sampler switch point and every R6 offset that the bench printed since it was built
was 2 ps late. The pump bench and the model bench read their own decks, which have no release
pulse, and were not affected.

Fix
---

The decisions are read from the reference edges of the plan's cycles only, from the first
cycle's edge on (``benches/spur.py``, ``sampler_decisions``). A unit test builds the bench's
own reference waveform with its release pulse and fails on the old reading
(``tests/test_spur.py``, ``test_sampler_decisions_leave_out_the_release_edge``). The R6 figures
of earlier revisions in the design review are 2 ps too late and are superseded by the figures
of the revision that made this change.
