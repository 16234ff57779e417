Spur bench read the sampler's decisions a cycle late
=====================================================

What was seen
-------------

A second phase sweep of the sampler over its switch interval at ss (spur bench, schematic, with
each seed's mismatch, outside CI) stopped with "the decision does not go from early to late".
Reading that run's waveforms, the reference source had 17 rising edges for the 16 cycles of the
phase plan, and the sampler's output changed one cycle later than the decisions the bench had
labelled with each phase: seed 1 switched between the cycles at +2 and +4 ps, where the bench
had reported +5 ps.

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
