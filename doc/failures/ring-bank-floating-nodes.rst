Ring drifts from its operating-point start at ss
================================================

What was seen
-------------

In the loop bench at ss (outside CI, on a revision with this ring and band bank) the start
search found a start voltage whose free-running divider was -5.35 ppm from 24 times the
reference, yet in the 60-cycle step run the phase error decayed from 333 ps to +13 ps without
ever crossing zero, while the model crossed at cycle 27 with a 48 ps undershoot. The ring's
period in each reference cycle of the step run, set against vctrl, showed the ring running
+1510 ppm above its own later frequency-against-vctrl line in the first cycle and drifting
down to it over about 30 cycles. At tt the same comparison stays within about 100 ppm.

A free-running pass of the whole transistor core at ss (schematic), pump disabled and vctrl and rbias
steady, lengthened from 14 to 60 ns, shows the ring alone drifting: +2248 ppm in its first
4 ns, +167 ppm at 4 to 8 ns, then -198, -351, -451, ... -996 ppm at 56 ns and still falling.
The start search reads its residual from the first divider cycles after 2 ns, so it sees a
frequency that the ring leaves within tens of ns.

Cause
-----

Each band group is a capacitor from a stage node to an nmos switch. When the group is off,
the node between capacitor and switch floats: the operating point puts it near ground, and
once the ring oscillates the switch conducts whenever that node is pushed below ground, so its
average climbs cycle by cycle, and the load that the off group puts on the stage changes with
it. The time constant is set by the off switch's leakage and is far longer than the runs.

With a 200 kohm pull-up from each of the 21 floating nodes to vdd added to the same 60 ns
deck (first 32 ns run, outside the project), the ring settles with the pull-up's own time
constant (about 7 ns: +17, +8, +4, +2.5, +1.4, +0.8, +0.4 MHz in successive 4 ns windows),
and it runs about 1.4 % faster at that code and vctrl, because the off switches' junctions now
sit reverse-biased.

Fix
---

Each of the 21 switch nodes now has a pull-up to vdd while its group is off: a one-fin pmos
held by the group's own decoder line, so that it draws nothing while the group is on, in series
with a resistor (qs_vco). The same 60 ns free-running deck at ss (schematic, outside the
project) chose the resistor. Frequency in successive 4 ns windows against the last one:

.. list-table::
   :header-rows: 1

   * - pull-up
     - 0 to 4 ns
     - 4 to 8 ns
     - 8 to 12 ns
     - 12 to 16 ns
     - 20 to 24 ns
     - last window
   * - none
     - +3270 ppm
     - +1163 ppm
     - +799 ppm
     - +645 ppm
     - +467 ppm
     - 5.994 GHz, still falling
   * - 200 kohm
     - -5427 ppm
     - -3406 ppm
     - -2090 ppm
     - -1314 ppm
     - -516 ppm
     - 6.075 GHz
   * - 100 kohm
     - -6615 ppm
     - -2276 ppm
     - -933 ppm
     - -389 ppm
     - -71 ppm
     - 6.117 GHz
   * - 50 kohm
     - -7981 ppm
     - -1152 ppm
     - -238 ppm
     - -41 ppm
     - +8 ppm
     - 6.191 GHz

The settled frequency depends on the resistor because the off switch leaks more while its drain
swings above vdd, so a weak pull-up lets the node's average sag below vdd (at the operating
point the node sits at 0.643 V with 200 kohm and 0.659 V with 50 kohm, against 0.665 V). The
resistor is 50 kohm: the ring is within 41 ppm of its settled frequency 12 ns after the
operating point, and the resistor is still 28 to 73 times the groups' reactance at 6 GHz.

Three things followed from it:

- Every band moved up, by about 2 % at ss, which left the 4.25 GHz target at ss 1.4 % above
  the floor of the band that band search keeps (its trim point, 4.5 GHz, lies above the band
  below). The fixed capacitors went from 28 to 30 fF (times cscale) to bring the bands back.
- The vco bench's hold margin and lock points now choose each target's band as band search
  does, by the band's frequency at the preset voltage (the bench runs the preset's DC sweep),
  and take the band's ends inside the pump's window. With the middle of the 0.2 to 0.5 V sweep,
  used before, the 200 kohm revision's vco bench at ss put 4.50 and 5.55 GHz in bands where
  they lock at 0.449 and 0.447 V, above the window's 0.445 V; by the preset's rule the same run
  put no target outside the window.
- The loop bench's free passes read their residual from 16 ns rather than 2 ns (28 ns passes),
  and the step run starts on a divider edge after 16 ns, so both see the settled ring. A later
  revision keeps this for the first pass only: each later pass, and the step run, start from
  the end state of the pass before, whose ring has settled already ("Loop bench", Runs).

On that revision the loop bench at ss (``signoff sim signoff/quollsynth.toml loop --corner ss``,
schematic, outside CI) found its start voltage in two passes (+180.9 ppm, then +3.85 ppm), and
the step response crossed zero at 110.9 ns against the model's 105.7 ns with an undershoot of
0.120 against 0.144: step_error_pct 16.33, inside the 20 % of model_agreement. The vco bench
met its rows at every corner (floor 2.36, 1.54 and 3.78 GHz, ceiling 10.57, 7.48 and
14.59 GHz, overlap 49.9, 41.4 and 57.3 % at tt, ss and ff, worst of the nominal run and eight
seeds), with hold margins of 6.82, 3.63 and 7.22 %.
