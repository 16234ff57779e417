Second end-of-cycle state when B holds A low
============================================

What was seen
-------------

Before any transistors, the cells were checked with a zero-delay model of the ripple chain
(scratch ``build/divider/logic.py``). In the first version B held A low for one more input
period, as a swallow is often drawn. Words 0 to 3 divided right, but with k = 4 the chain
reached the all-zero state twice in one cycle: cell 3's B was still set when the cells first
read 000, so end1 would have strobed the C flops twice and the resync would have given two
div pulses.

Cause
-----

The cells count down, and the all-zero state is the last one before the wrap. Holding cell
3's A low stretches its low phase across that state, so the counter passes through 000,
pauses, and passes through it again.

Fix
---

B holds A high instead. B is set on the wrap edge itself, when every A is zero and the strobe
has just loaded the word, and its input is gated by the end-of-cycle chain, so it can be set
on that edge alone. The model then gave 8 + k prescaler periods for every k from 0 to 7, and
the divider bench on transistors shows the same at tt, ss and ff.
