Free-running filter gives no usable ripple
==========================================

What was seen
-------------

The spur bench first ran the loop filter free at the zero-charge phase and took the 250 MHz
component of vctrl cycle by cycle. At tt with mismatch seed 2 and trim code 16, the first
cycle put -57 fC into the filter, and the 250 MHz component then fell from 24 uV in cycle 3 to
0.87 uV in cycle 12 and 0.06 uV in cycle 24, by a factor e about every 2.7 cycles. Forty cycles
(over 100 s of CPU for one seed) were not enough for two successive cycles to agree within
0.5 dB. In the same run the net charge a cycle, read from the drift of the filter nodes, stepped
from 0.007 to 0.027 fC at cycle 26 with nothing in the circuit to cause it.

Cause
-----

The kick of the first cycle comes from the operating point of the detector and pump, and it
decays with R1 C2 (8 ns at tt, 11.5 ns at ss), so the start transient stays larger than the
ripple for some twenty cycles. The ripple itself is 0.02 to 7 uV, while ngspice solves a node
near 0.36 V only to reltol times its voltage (36 uV at reltol = 1e-4), so what is left after
the transient is at the edge of what the node voltages resolve. The step from 0.007 to
0.027 fC is that resolution showing.

Fix
---

The bench holds the pump output at the lock voltage with a source and reads the source's
current, which ngspice solves directly. Two phases 4 ps apart around the zero-charge estimate
are each held for a few cycles, the 250 MHz component of the current is integrated on the
simulator's own points, and the current and rbias phasors are interpolated to the phase of
zero net charge. vctrl's ripple is that current through the filter's transimpedance (19.8 ohm
at 250 MHz at tt), which is exact for the ideal R and C of qs_filter. At tt the nominal
netlist gave -125.9 dBc with 6 + 4 held cycles and -126.1 dBc with 5 + 3.
