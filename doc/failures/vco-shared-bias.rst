Ring bias shared with the pump
==============================

What was seen
-------------

The ring's fixed share was a copy of ``nbias``, the same gate line that the pump's mirrors and
trim switches load, with nothing between them. With ``nbias`` moved by 5 mV (tt, band 5 near
5.8 GHz) the ring moved by 34.7 GHz/V, against 7.4 GHz/V from ``vctrl``. A .noise run gave 77,
25 and 21 nV/rtHz on ``nbias`` at 10 kHz, 1 MHz and 10 MHz. On that gain, the noise above the
4.2 MHz loop bandwidth alone would come to about 18 ps rms of jitter at 6 GHz, against a 5 ps
budget (an estimate, not a loop simulation).

Cause
-----

The fixed share sets most of the ring current (three quarters of it in the middle of the
window at tt), so the ring is far more sensitive to its bias line than to its control input.
The loop can only correct what falls inside its bandwidth, and the shared line carried the
bias core's noise and the pump's switching well above it.

Fix
---

The ring has its own bias line, ``qs_ringbias``. It copies eight ``pbias`` units into its own
diode and feeds ``rbias`` through a 500 kohm and 2 pF filter (corner near 160 kHz, 25 times
below the loop bandwidth). Nothing but the ring's fixed share devices sits on ``rbias``. While
``preset`` is high, which the logic holds from reset through the bias wait and band search, a
transmission gate shorts the filter resistor, so ``rbias`` is settled before band search.

A .noise run of the bias core and ``qs_ringbias`` at tt, loaded by the fixed share devices,
gives 96, 14 and 1.4 nV/rtHz on ``rbias`` at 10 kHz, 1 MHz and 10 MHz, against 77, 29 and
25 nV/rtHz on ``nbias``. Below the filter corner the resistor's own noise is higher than
before, but the loop suppresses it there. The gain from the bias line is still about 31 GHz/V
at the 6 GHz lock point at tt (``kbias_6g_ghz_per_v``), so the filter, not a smaller gain, is
what brings the noise down.

The vco bench checks the line at every corner: ``rbias`` must settle within 0.5 mV in the
200 ns bias wait after ``pd`` falls, and it prints the kick and the shift of ``rbias`` when
``preset`` falls, with the ring's frequency step from the measured gain (``kbias_6g_ghz_per_v``).
