Logic flow
==========

The start-up logic (``qs_logic``, doc/logic.rst) is the only part of quollsynth that is laid out.
It goes through the stock OpenROAD flow (ORFS under ``$FLOW_HOME``) on the ASAP7 kit, and the
routed block is then timed at a slow and a fast corner. The folder flow/ holds the design's
``config.mk``, its constraints (``constraints.sdc``, in ps and fF as ASAP7 wants) and
``flow.py``, which runs the flow in build/flow and reads the results. ``make flow`` runs it, and
sign-off runs the same command as its bench ``flow`` for the rows flow_setup, flow_hold and
flow_route. A run takes about 9 minutes of wall time and 15 CPU-minutes with 2 threads.

.. image:: logic_layout.png
   :width: 400

The picture shows M1 to M7 of the routed block (40.9 um square). ``make flow-image`` draws it
from the last run's GDS with klayout's Python module, and this one is from the run of 167d7c0
below.

How a run goes
--------------

1. Yosys synthesises the RTL at the slow corner through the slang front end. Adders are left to
   ABC, because the kit's full-adder cells ripple their carry at about 60 ps a bit at the slow
   corner (design failure "Modulator misses the divider clock at the slow corner").
2. The flow places the block at 35 % core utilisation (38 % at the end), builds both clock
   trees and routes on M2 to M7. It repairs setup and hold after the clock tree and again after
   global routing, against both corners in one session, and repairs hold 20 ps past zero.
3. The flow's final step extracts the routed block with OpenRCX (``6_final.spef``).
4. ``flow.py`` reads the final database ``6_final.odb`` with that extraction into one OpenROAD
   session for each corner, holding only that corner's libraries, together with
   ``constraints.sdc`` and propagated clocks. Each session reports the worst setup and hold
   slack, and the script prints the worse of the two corners.
5. The layout's figure ``violations`` adds the detailed router's DRC markers after its last
   iteration (its report, checked against its own count) and the nets that break the antenna
   rule after routing.

The script clears build/flow first and names every path relative to the project, so a copy of
the project (as sign-off makes for a fault) builds in its own folder. It stops with an error if
a step fails or a report is missing or can't be read.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - libraries (RVT, NLDM)
     - supply and temperature
     - used for
   * - slow
     - ``WC_NLDM_LIB_FILES`` (SS)
     - 0.63 V, 100 C
     - synthesis, repair, sign-off timing
   * - fast
     - ``BC_NLDM_LIB_FILES`` (FF)
     - 0.77 V, 0 C
     - repair, sign-off timing

The kit has one set of RC rules, so both corners time the same extraction. The 5 % derate
(``set_timing_derate -early 0.95`` and ``-late 1.05``) is part of the constraints, so the flow's
repair and the final timing both apply it.

We time one corner at a time because the kit's fast library of simple gates gives HAxp5, XNOR2
and XOR2 other timing arcs than the slow one, and the flow's two-corner session warns that it
can't match them (STA-1111). With one corner loaded, each cell is timed with its own tables. In
the run below the flow's own worst hold slack was 28.2 ps and the one-corner figure 28.4 ps.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - clock
     - period
     - why
   * - clk_ref
     - 4.0 ns
     - the 250 MHz reference
   * - clk_div
     - 1.1 ns
     - band search runs the divider at N = 16, and the fastest band that it can meet reaches
       11.9 GHz with vctrl at the supply at ff; 1.1 ns covers a 14.5 GHz ring (design review
       R14 and V4; 1.25 ns before)

.. list-table::
   :header-rows: 1

   * - ports
     - clock
     - input or output delay, max and min
     - why
   * - sel, write, addr, wdata
     - clk_ref
     - input 1600 and 50 ps
     - 40 % of the period for the bus master. The minimum takes the master's clock as ideal,
       so hold repair covers all of the logic's own clock tree on these inputs.
   * - rdata
     - clk_ref
     - output 1600 and 0 ps
     - the read is combinational from addr, which leaves 800 ps for the read path
   * - band, trim, en, preset, pd, lock, cal_error
     - clk_ref
     - output 2000 and 0 ps
     - flop outputs to the analog blocks and the system, which need them well inside a cycle
   * - k[2:0]
     - clk_div
     - output 300 and -30 ps
     - the window in which the divider bench shows k may change (below)
   * - early, rst_n
     - none
     - none
     - asynchronous, each bounded to 500 ps into the first flop of its synchroniser

Every input is driven by a BUFx2 and every output loaded with 2 fF.

The divider takes its word on the rising edge of end1, about 150 ps before div rises (qs_divider,
qs_div23). The divider bench drives k at the logic's earliest time, 30 ps after a div edge, and
at its latest, 300 ps before the next one, and the divider divides right in both (design review
R13). An output delay of 300 ps (max) and -30 ps (min) against clk_div holds k inside that
window, counted from the div edge at the logic's clk_div pin. In the run below k arrives 103 ps
after that edge at the fast corner and 258 ps after it at the slow one, against 30 and 950 ps.

The exceptions cover the crossings exactly as the synchronisers make them, and each has its
reason written above it in the constraints.

.. list-table::
   :header-rows: 1

   * - paths
     - exception
     - why
   * - clk_ref to the first flops of the word and probe synchronisers
     - at most 1.1 ns without clock latency, no hold check
     - toggles into two-flop synchronisers
   * - clk_ref to run_k, run_frac, run_frac_en, run_dither and the modulator's k register
     - the same
     - the word bus and probe_k change with their toggle and hold until the acknowledge or the
       next probe, so the divider domain takes them two or more of its cycles later
   * - clk_div to the falling-edge flops of the edge count
     - the same
     - Gray code, so with every bit inside one divider period the bits differ by at most one
       count step when caught
   * - clk_div to the first flop of the acknowledge synchroniser
     - the same
     - a toggle into a two-flop synchroniser
   * - rst_n to the two flops of each reset synchroniser, early to its first flop
     - at most 500 ps, no hold check
     - asynchronous inputs; the bound keeps the wires short

There is no clock group and no full false path. Any other path between the two clocks would be
timed as if the clocks were related and would fail, and in the run below all 26 paths from
clk_ref to clk_div and all 9 from clk_div to clk_ref end in the exceptions above. The
synchronisers' outputs, the reset trees and everything inside each domain keep their normal
setup, hold, recovery and removal checks. ``check_setup`` lists early and rst_n as inputs with
no input delay, and the first flop of early's synchroniser as having no hold check, on purpose.

Results
-------

From the flow bench in the CI run of 5d395a6 (extracted layout, one corner at a time, 5 %
derate, clk_div at 1.1 ns):

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - row
   * - setup slack (ns)
     - 0.0667
     - 0.5387
     - flow_setup, worst 0.0667, at least 0
   * - hold slack (ns)
     - 0.0480
     - 0.0209
     - flow_hold, worst 0.0209, at least 0
   * - router DRC markers and antenna nets
     - 0
     -
     - flow_route, at most 0

The worst setup path is the modulator's, from the LFSR's top stage ``lfsr[22]`` through the
dither bit and the three-operand sum to the ``k`` register on clk_div, with 67 ps to spare. With
clk_div at 1.25 ns (the flow bench on 167d7c0) the same path had 221 ps, and at 1.1 ns on
4b859e1 69 ps. The next path, from ``acc1[0]`` to ``k[1]``, has 85 ps. The worst hold, 21 ps, is
at the fast corner. The block has 4691 cells on 561.8 um². The
run took 586 s of wall time and 976 CPU-seconds in CI, beside the other benches, and sign-off
gives the bench 20 minutes.

What is not checked
-------------------

- LVS. The flow's ``make lvs`` fails as installed, so the routed layout is judged by the flow's
  own routing and antenna checks only, and the layout is not compared with its netlist.
- The kit's KLayout DRC deck (``make drc``) is not counted in ``violations``. On the layout of
  this run it took 20 minutes of wall time and 20 CPU-minutes, held to two cores (its deck asks
  for 8 threads), and gave 179 markers. 30 of them lie inside the kit's own cells and via cells (TIEHI, TIELO, DFFASRHQN,
  AO211 and the power grid's vias), 122 come from M1 and gate shapes where cells meet each other
  or the M1 rails, and 27 are on routing (parallel run length and tip-to-tip on M4, corner
  spacing of V1), which the router, working from the kit's technology LEF, did not flag. Since
  the deck flags the kit's own cells as installed, it can't judge this layout, and its markers
  are recorded here and not gated.
- The routed netlist is not proven equal to the RTL (the flow's equivalence checks are off by
  default and stay off) and is not simulated. The RTL is verified by the cocotb benches and the logic bench.
- Metastability is not analysed. The synchronisers are two plain DFFASRHQNx1 flops.
- The k window counts from the logic's own clk_div pin, and the 2 fF load stands in for the wire
  to the divider. Neither wire between the two blocks is extracted.
- IR drop and power. The flow runs its own drop analysis, and nothing judges it.

The layout fault
----------------

``tests/faults/flow_no_hold_repair.patch`` is a slip a designer could make in ``config.mk``: it
turns off the flow's timing repair after the clock tree and after global routing, for a shorter
run. No hold buffer then goes in, and the register port's inputs, whose minimum delay of 50 ps
does not cover the logic's clock tree, break hold at both corners. Sign-off's ``[[fault]]`` entry
expects it to fail flow_hold.

On a copy of 37a84e4 with the patch (``git archive``, ``patch -p1``, ``python3 flow/flow.py``)
hold slack came out at -0.0993 ns at the slow corner and -0.0286 ns at the fast one, from
``write`` into ``regs.refused``, so flow_hold fails. Setup (0.1765 ns) and the layout (0
violations) still pass, so only the hold row catches it. The run took 489 s of wall time and
822 CPU-seconds.
