Modulator misses the divider clock at the slow corner
=====================================================

What was seen
-------------

The first pass of the logic through the stock flow (flow/config.mk with the kit's adder
mapping) ended with -163 ps of setup slack on clk_div at the slow corner, 1.25 ns with the
5 % derate, from ``divider.run_frac[0]`` to ``divider.mash.k[0]``. Repair after the clock tree
and after global routing could not close it. Every other path met timing, the reference domain
with 362 ps to spare.

Cause
-----

The path ran through both accumulators of qs_mash. The second adder took sum1, so it could only
finish after the first one's carry chain, and the combination and clamp to k came after that.
The flow maps adders onto the kit's full-adder cells, which ripple their carry at about 60 ps a
bit at the slow corner. Eight of them in a row, two half adders and the lookahead of the second
sum made up most of the 1.4 ns.

Fix
---

Two changes, checked before placement on the synthesised netlist (ideal clocks, no wires):

- qs_mash takes carry1 + carry2 from one three-operand sum, acc1 + acc2 + frac, whose top two
  bits are that sum, while the first adder alone still gives carry1. The modulator's registers
  and sequence are unchanged. A Yosys equivalence check of the old and new module (equiv_make,
  equiv_simple -seq 2, equiv_induct) proved all 78 of its equivalence points, and the cocotb
  bench against the bit-exact reference passes.
- The flow leaves adders to ABC (``ADDER_MAP_FILE`` empty). With the old modulator this alone
  gave 128 ps of slack on that path before placement; with both changes it gave 264 ps.

After routing, the path has 177 ps of setup slack at the slow corner (doc/flow.rst), which
leaves room for the wider accumulators of a dithered modulator. Generic synthesis grew by 40
cells (2845 to 2885), and the mapped netlist from 426 to 512 um² (ABC's adders alone gave
466 um²).
