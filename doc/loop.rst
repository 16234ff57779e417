Loop bench
==========

The whole transistor loop has about 560 devices, and one time point costs about 10 to 15 ms
of CPU at tt, so a settling run from preset on transistors would take well over an hour a
corner. The loop bench therefore runs in the split form. Each figure it prints names its run.

Runs
----

Every run below is made by ``benches/loop.py`` at the corner that signoff (or ``make loop
CORNER=...``) gives it, on the schematics.

.. list-table::
   :header-rows: 1

   * - run
     - what is on transistors
     - what it gives
   * - band search and ring fit
     - bias, ring, buffer and prescaler load
     - the band that band search would keep (binary search from code 4 on the mid-window
       frequency) and the tuning curve of that band at six points from 0.10 to 0.60 V
   * - trim code
     - pump, bias (.dc at every trim code)
     - the code whose small-signal closed-loop bandwidth at the fitted lock point is nearest
       4.2 MHz, from the ring fit, the pump sweep and the filter read from the netlist
   * - settling run
     - bias, detector, sampler, pump and filter, with the fitted ring and an exact
       divide-by-N as an XSPICE oscillator in the bench
     - ``phase_pp_ps`` and ``freq_error_ppm`` over the last 16 of 400 reference cycles
   * - transistor run
     - the whole of ``qs_core`` (bias, detector, sampler, pump, filter, ring, buffer and the
       resynchronized divider), with the MASH 1-1 modulator in d_cosim driving k
     - ``count_errors`` and ``wrong_corrections`` over its first ten reference cycles, and
       ``power_mw`` over the whole run

Both later runs hold the pump at that trim code. It is the loop model's small-signal code, not
the code that the logic's trim reaches from a cold start. The model bench prints both for each
of its cold starts; in the CI run of the revision that added the model they differ by up to
three codes at tt, four at ss and five at ff, because the trim holds the time to the first zero crossing after a step
rather than the bandwidth (doc/model.rst).

The settling run starts with the filter at the fitted lock voltage and the reference one
prescaler period ahead of the divider (333 ps at 6.0 GHz). The pump is enabled at 20 ns, once
the bias is up. At that moment vctrl dips by about 50 mV at tt, because the pump's inner bias
and switch nodes start discharged under ``uic``, so the loop in fact pulls in a phase error
that grows to about 1.3 ns before it turns. The run lasts 1.6 us, and at every corner the last
16 cycles are well inside 5 ps peak to peak.

Cold start from the preset's mid-window voltage, with band search and trim, is the model's
job and is not run on transistors.

The transistor run is made twice from the same initial state. The first pass runs 14 ns with
no reference and finds the divider's third edge. The second pass puts the first reference edge
on that divider edge and every later one a prescaler period early, so the divider is late by
333 ps from the second cycle on. It runs 12 reference cycles in sign-off, and 60 with
``make loop STEP_CYCLES=60``, the length the comparison with the loop model will need. For
each of the first ten cycles the bench counts ring edges between divider edges (every period must hold exactly N)
and takes the net charge into the filter as the sum of C dV over C1, C2 and C3 between
reference edges. A late divider needs positive charge, and any cycle with the opposite sign
counts as a wrong correction. Power is the mean of the main supply over the stepped part of
the run. The reference drivers and the modulator's output drivers sit on their own supplies,
so the figure holds the analog blocks and the buffer only.

Both runs start with ``uic`` because the divider's static flops have no DC operating point
that ngspice finds. The bias lines start at their operating point from a separate ``.op`` of
``qs_bias``.

The behavioural blocks live in ``benches/behavioural`` and are never part of a product
netlist. The loop was first closed on the behavioural detector and pump of ``pfd_pump.sp``
with the fitted ring, then with the transistor detector, sampler, pump, filter and bias, and
then on transistors alone. The design failures met on the way have their own notes among the
design failures ("Behavioural divider stalls the settling run" and "Settling run stops at a
detector edge").

Known limits
------------

- Both runs set ngspice's ``chgtol`` to 1e-15 C. At the default the step control misses the
  detector's edges and the run stops (note "Settling run stops at a detector edge").
- The 60-cycle run is not part of sign-off until the loop model it is compared with exists,
  because it takes about half an hour of CPU a corner.
- The fitted ring carries the divider's latency as zero. A fixed latency only moves the
  locked phase, not the settling.
