Settling run pulls the wrong way at its start
=============================================

What was seen
-------------

In the settling run at tt, vctrl fell by about 40 mV in the 20 ns after the pump was enabled,
and the phase error grew from the intended 333 ps to about 1.3 ns before the loop turned. We
took this for a kick of the enable, because the pump's inner nodes started discharged under
``uic``. Starting every pump, bias and filter node at its operating point did not change the
dip at all.

Cause
-----

The behavioural ring and divider started at a phase of 180 degrees, so its output rose at time
zero. The detector, also started under ``uic``, took that for a divider edge and held dn. The
first reference edge then cleared both flops, and from there on the detector paired each
divider edge with the following reference edge. It saw the divider 3.67 ns early instead of
333 ps late, so dn was high for most of every cycle and the pump pulled vctrl down until the
phase had slipped by a whole cycle.

Fix
---

The behavioural ring now starts low (phase 0), so its first divider edge comes half a divided
period in, and the first reference edge comes one prescaler period before it. The detector and
sampler start from the state that a reference edge followed by a divider edge leaves, taken
from a short run of the two cells. The pump, bias and filter start from an operating point of
a copy of ``qs_core`` with the filter held at the start voltage, and the run no longer uses
``uic``. Its .ic cards hold those nodes while ngspice solves the transient's own operating
point, so the devices' internal nodes start consistent as well. At tt vctrl now moves by less
than 0.01 uV across the enable, and the loop pulls in the 333 ps directly and settles in 900 ns.
