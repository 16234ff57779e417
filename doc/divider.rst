Divider
=======

The feedback divider is the resynchronized multimodulus divider of Chen and Wu: a TSPC
divide-by-two prescaler, three divide-by-2/3 cells and a resync flop clocked by the prescaler.
It divides by N = 16 + 2k for k = 0 to 7. The divider bench (``make divider``) drives it at
8.0 GHz from a copy of one ring stage and gives the rows divide_ratio and divider_edge. This
page holds the divider's figures above that input, which no row judges.

Highest working input
---------------------

Band search can visit bands faster than 8.0 GHz (design review R15), and the ring's fastest
band with vctrl at the supply must stay 10 % under the divider's highest working input
(design review V4). ``make divider-highest CORNER=...`` (``benches/divider.py highest``)
searches for that input. At each frequency the stage copy's tail current is set so that a ring
of three copies runs at that frequency, and the divider runs from power-up with k = 0 and k = 7.
It passes when both words give two divide periods of the right length. The search bisects a
grid from 8.0 to 32.0 GHz in 0.5 GHz steps, the top first, so it runs at most seven grid
points. It assumes that a divider that fails at some input also fails above it. The grid is
cut at the highest point that the copy ring reaches with its largest tail current (8 mA), so
at a corner where the divider still divides at the cut the figure is only a lower bound
(``max_input_bounded = 0``).

The figures are from schematic transistor runs on 729fec0, one corner at a time on two
threads, with cwire at 0.15 fF. A copy of the stage is the input, so the edges are those of
the ring's own stage at the same frequency.

.. list-table::
   :header-rows: 1

   * - corner
     - copy ring reach (GHz)
     - highest input (GHz)
     - first failing point (GHz)
     - points run
     - CPU (s)
   * - tt
     - 19.19
     - 18.0
     - 18.5
     - 6
     - 331
   * - ss
     - 13.29
     - at least 13.0 (the grid's cut)
     - none
     - 1
     - 54
   * - ff
     - 27.13
     - 24.5
     - 25.0
     - 6
     - 349

At tt the search ran 18.5 (fails), 13.0, 15.5, 17.0, 17.5 and 18.0 GHz (all pass), and at ff
26.5 (fails), 17.0, 21.5, 24.0, 25.0 (fails) and 24.5 GHz. At ss the copy ring reaches only
13.29 GHz at 8 mA, so the real highest input there is not found. The ring at ss is the slowest
of the three corners (band_ceiling 7.16 GHz), so the bound is enough for V4 there.

These runs drove the divider from the ring's stage at its first size. The stage is now 10/3
of that size at the same current density, and the highest input has not been searched again
on it; the counts at 11.9 and 13.4 GHz below are on the larger stage.

For V4 the ring's fastest selectable band with vctrl at the supply must therefore stay under
16.2 GHz at tt, 11.7 GHz at ss and 22.0 GHz at ff, as far as the divider is concerned. The
flow's divider clock and the count's wrap set their own limits.

Counting at the ring's fastest frequency
----------------------------------------

``make divider-counts CORNER=ff INPUT_GHZ=12.8`` (``benches/divider.py counts 12.8``) runs
every word k = 0 to 7 from power-up at one input, two divide periods each, and prints ``counts_k<k>_n<N>`` for each
and ``counts_every_ratio``, which is 1 only when every ratio counts right. It is meant for the
ring's fastest selectable band with vctrl at the supply (11.86 GHz at ff on the ring kept,
vco bench on 7314327). The first two runs below are on 729fec0 with the ring's stage at its
first size, the others on the 10/3 stages, whose copy's tail currents scale with the deck's
tail fins. All are schematic, with cwire at 0.15 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - input (GHz)
     - every ratio counts right
     - CPU (s)
   * - ff
     - 11.0
     - yes (copy tail 1.307 mA)
     - 196
   * - ff
     - 12.8
     - yes (copy tail 1.567 mA)
     - 219
   * - ff
     - 13.4
     - yes (copy tail 4.260 mA, the stage of the reserve plan at 10/3, on 0298890 with the tail scaling not yet committed)
     - 167
   * - ff
     - 11.9
     - yes (copy tail 4.707 mA, the ring kept at 10/3, on 7314327)
     - 187
