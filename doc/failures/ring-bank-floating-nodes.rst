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

Not made yet. The repair is a weak pull-up on each off group's node (held by the group's own
decoder line, so that it draws nothing while the group is on), after which the vco bench, the
plant files, the cold start sweep and the loop bench at every corner must run again, because
every band moves. Until then the loop bench at ss prints no step_error_pct, and
model_agreement stays in the pending list. In silicon the nodes settle long before lock, so
the drift would be a start-up transient, but the band search's 64-cycle counts at ss are
taken while it is still under way.
