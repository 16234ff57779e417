No operating point for the pump at the fast cold corner
=======================================================

What was seen
-------------

The first DC sweeps of ``qs_pump`` (held output from 0.05 to 0.65 V, trim code 6) ran at tt
and ss, and stopped at ff (-40 C) before the first point. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, the node voltages went to NaN, and ngspice ended with
"Transient op failed, timestep too small". A plain ``.op`` failed the same way with ``en`` low,
even with ideal sources on ``nbias`` and ``pbias``. The scratch decks are under
``build/pump/dc_ff``.

Cause
-----

Each trim group was a stack of two devices, and its bit switched the gates of both. A group
that is off then has a middle node between two devices that are both off, so the node is set
by leakage alone, which at -40 C is far below the solver's tolerances. A 10 Gohm shunt on the
twelve middle nodes, and on nothing else, let the operating point converge, which pinned the
fault on them.

Fix
---

The lower device of every group now has its gate on ``nbias`` (``pbias`` for the source side)
and is always on, and only the upper device is switched by its bit and by ``en``. A group that
is off has its middle node pulled to the rail through its lower device. The unit current and
the window did not change, and the operating point now converges at tt, ss and ff with ``en``
high or low.

The bench's DC sweep holds ``up`` or ``dn`` on for good, which starves the dump buffer, and at
ff that sweep still stalled near 0.44 V. The bench therefore sets ``.options rshunt=1e10``
for the DC sweeps only. That moves the measured currents by less than 0.1 nA.
