No DC solution for the band decoder at -40 C
============================================

What was seen
-------------

The first thermometer decoder of the band bank used rvt gates, with a three-high nand for
``g7``. At the ff corner (-40 C) every run of the oscillator stopped before the transient with
``Transient op failed, timestep too small``, and the last node voltages were all ``nan``. The
same deck ran at tt and ss, and at tt it failed again once ``.temp`` was set to -40 or -20. The
run was the scratch sweep under ``build/vco/dev`` with the band code held at 0.

Cause
-----

With a static code, the node between two off devices of a stack (the inner node of each nand,
aoi and oai) is tied to the rest of the circuit only by the off current of those devices. At
-40 C an rvt device leaks around a femtoampere, and the BSIM-CMG models loaded through OSDI do
not add ngspice's gmin across their junctions, so the DC matrix was singular. Each gate on its
own solved. The seven together did not. A 10 Gohm resistor from each inner node to ground, or
``.options rshunt=1e10``, cured it, which confirmed the cause.

Fix
---

The decoder uses slvt devices, whose off current is about a hundred times larger, and ``g7`` is
built as a two-high nand of ``b0`` and the inverse of ``g6`` in place of a three-high stack. No
resistor or simulator option is needed, so the cell solves in any deck that includes it. The
vco bench at ff (all eight codes) is the run that covers it.
