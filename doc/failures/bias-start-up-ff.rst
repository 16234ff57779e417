Bias core held in a wrong state by its own start-up at ff
=========================================================

What was seen
-------------

After the nmos unit of ``qs_bias`` and ``qs_pump`` moved from rvt to lvt stacks, the pump
bench's power-down release at ff settled within 11 ns, but at nbias 0.342 V and pbias 0.321 V
against the operating point of 0.392 V and 0.285 V. The core current was about 65 % of its
nominal value and stayed there for 2 us. Two of the eight mismatch seeds at ff found a similar
state in their DC operating point, with 26 and 35 uA at code 16 instead of about 60 uA.

Cause
-----

The start-up is an inverter (``Npu2``, ``Nsn``) that reads nbias and drives the gate of
``Nst``, which ties pbias to nbias while nbias is low. With rvt devices its threshold at ff
was close to 0.35 V. That cleared the old nbias of 0.46 V, but the lvt unit brought nbias down
to 0.39 V, and with ``Nst`` half on the core and the start-up met at a point where the inverter
still saw nbias as low. ``kick`` sat at 0.69 V and ``Nst`` kept shorting the two lines.

Fix
---

``Nsn`` is now a 4-fin lvt device, which moves the inverter's threshold below 0.3 V at every
corner. From power-down the core now reaches its operating point at tt, ss and ff, and ``kick``
falls below 30 mV within 20 ns of pd falling. The pump bench now compares nbias and pbias at
the end of the release run with the DC operating point and fails when either differs by more
than 5 mV (``wake_shift_mv``), so the same fault would stop the bench.
