Start search reads its residual from the divider's edges
========================================================

What was seen
-------------

In the wire-load study the loop bench at ff with cwire doubled to 0.30 fF stopped in its
start search at +25.3 ppm after six passes, against the 20 ppm in-lock limit. The same run
on e2e6601 (``QS_CORNER=ff QS_CWIRE=0.3e-15 python3 benches/loop.py``, schematic) gave the
same passes:

.. list-table::
   :header-rows: 1

   * - pass
     - start (V)
     - from
     - residual (ppm)
   * - 0
     - 0.366605
     - operating point
     - +6869.89
   * - 1
     - 0.367605
     - operating point
     - +5454.51
   * - 2
     - 0.371459
     - end of pass 1
     - +42.22
   * - 3
     - 0.371488
     - end of pass 2
     - +25.44
   * - 4
     - 0.371506
     - end of pass 3
     - -33.40
   * - 5
     - 0.371483
     - end of pass 3
     - +25.30

The first two passes give a slope of 1.415 ppm/uV, so 18 uV between passes 3 and 4 should
have moved the residual by 25 ppm. It moved by 59 ppm, and pass 5, 5 uV under pass 3, read
the same as pass 3.

Cause
-----

A pass read its residual from the divider's own edges over two divider periods, and the
divider's latency wanders by a fraction of a ps from one edge to the next. We ran one free
pass of 40 ns from the operating point at 0.371459 V (the start of pass 2) and wrote the ring
and the prescaler with the divider. From the ring edge that ends each divide cycle to its
divider edge the delay read 46.71 to 46.92 ps. A wander of 0.2 ps over two periods of 4 ns is
25 ppm. The readings over two periods from 13 ns on are:

.. list-table::
   :header-rows: 1

   * - periods starting at (ns)
     - 13.4
     - 17.4
     - 21.4
     - 25.4
     - 29.4
   * - from the divider's edges (ppm)
     - +68.7
     - +46.4
     - +73.2
     - +98.5
     - +87.5
   * - from the ring's edges (ppm)
     - +71.2
     - +72.8
     - +75.8
     - +73.0
     - +73.2

The ring itself runs steadily, so neither a drift within the pass nor the search's update was
at fault. At a start inside the limit a divider reading lands within 20 ppm only by chance.
At the nominal loads the search had met the limit at the third pass in every corner, inside
the same scatter.

Fix
---

Every pass now also writes the ring's output and reads its residual from the ring's edges
(``ring_residual`` in ``benches/loopmeasure.py``). The edges inside each of the two divider
periods are averaged, and the residual comes from the spacing of the two means, so the
divider's latency and any pattern that repeats every divide cycle drop out. Each divider
period must still hold exactly N ring edges. The passes run as long as before, so the search
costs no more CPU.

With the fix, ``signoff sim signoff/quollsynth.toml loop --corner ff --at cwire=0.3e-15`` on
a43a221 (schematic) read +123.45 ppm at pass 2 (0.371402 V) and +4.80 ppm at pass 3
(0.371488 V), and the bench ran through. Start search took 551 CPU-s in four passes. Every
row was met: lock phase 0.130 ps, lock frequency 2.28 ppm, no count errors or wrong
corrections, power 3.217 mW and model agreement 6.60 %. At the nominal loads at ff
(``QS_CORNER=ff python3 benches/loop.py`` on a43a221) the search met the limit at pass 2
(+9.81 ppm at 0.369123 V) in 462 CPU-s. Lock phase, lock frequency, power and both counts
were as in the CI run of 50c3cc7, and model agreement moved from 5.13 to 4.91 %.
