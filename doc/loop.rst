Loop bench
==========

The whole transistor loop has about 800 devices since the bias core and the pump were drawn as
parallel stacks, and one time point costs about 33 ms of CPU at tt, so a settling run from
preset on transistors would take hours a corner. The loop bench therefore runs in the split
form. Each figure it prints names its run.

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
   * - start search
     - the whole of ``qs_core`` with the pump disabled
     - the filter voltage at which the free-running divider is within 20 ppm of N times the
       reference, by Newton steps over free-running passes: the first 28 ns from the operating
       point, read after 16 ns, each later one 16 ns from the end state of the one before
   * - step run
     - the whole of ``qs_core`` (bias, ring bias line, detector, sampler, pump, filter, ring,
       buffer and the resynchronized divider), with the MASH 1-1 modulator in d_cosim driving k
     - ``count_errors`` and ``wrong_corrections`` over its first ten reference cycles,
       ``power_mw`` over the stepped part, and ``step_error_pct`` against the loop model over
       all 60 cycles

Both later runs hold the pump at that trim code. It is the loop model's small-signal code, not
the code that the logic's trim reaches from a cold start. The model bench prints both for each
of its cold starts; in the CI run of the revision that added the model they differ by up to
three codes at tt, four at ss and five at ff, because the trim holds the time to the first zero crossing after a step
rather than the bandwidth (doc/model.rst).

The settling run starts with the filter at the fitted lock voltage and the reference one
prescaler period ahead of the divider (333 ps at 6.0 GHz). The pump, bias and filter start from
an operating point of a copy of ``qs_core`` with the filter held at that voltage, and the
detector and sampler from the state that a reference edge followed by a divider edge leaves,
so vctrl moves by less than 0.01 uV when the pump is enabled at 1 ns. The run stops at 800 ns
and checks, inside ngspice, whether the mean phase error of the last 16 reference cycles agrees
with that of the 16 before within 1 ps. It goes on in steps of 100 ns until it does, and fails
after eight steps. ``phase_pp_ps`` and ``freq_error_ppm`` are then taken over the last 16
reference edges by index, the frequency error as the slope of a straight line through their
phase errors.

Cold start from the preset's mid-window voltage, with band search and trim, is the model's
job and is not run on transistors.

The step run must start in lock, or a frequency residual shows up as a ramp that the model
comparison reads as a wrong loop (a residual of 3e-4 moves the model's own undershoot by 15 to
100 %). The start search therefore runs the whole core with the pump disabled and moves the
filter's start voltage until the divider's mean period over two cycles is within 20 ppm of N
times the reference, in at most six passes. The first pass starts from the operating point
and runs 28 ns; its period is read from the divider cycles after 16 ns, because from the
operating point the ring runs slow while its off band groups' nodes settle through their
pull-ups (at ss -1150 ppm at 4 to 8 ns and within 41 ppm from 12 ns; design failure "Ring
drifts from its operating-point start at ss"). The fitted lock voltage alone was 1212 ppm off
at tt. Each later pass starts from the end state of the pass before (every node voltage at its
last time point, written as a binary rawfile and given as .ic), with the filter's three nodes
moved to the new start voltage, and runs 16 ns. Its first divider edge ends the cycle that the
restart cut through and is left out; the next cycle is 16 ring periods long, as after the
operating point, because the modulator's registers start at zero; the cycles after it hold N.
The second start takes the fitted ring gain; each later one a Newton step with the slope
between the first two passes, about 1 mV apart, because a pass's residual carries some 25 ppm
of period-to-period scatter, and a secant over the last two passes' few tens of uV followed
that scatter (loop bench at tt on e176e58, outside CI, schematic: +27, -26 and +2 ppm on
three passes within 22 uV).

The step run then starts from the same initial conditions as the pass that met the limit, so
up to the first reference edge it repeats that pass. It puts the first reference edge on the
first divider edge that the pass read (checked within 5 ps, after the reference driver's own
delay, which the bench measures), enables the pump 0.3 ns later (vctrl must not move by more
than 0.3 mV), and brings every later reference edge a prescaler period early, so the divider is
late by 333 ps from the second cycle on. It runs 60 reference cycles with the time step held to
50 points a ring cycle. In trials of a single pass at tt (schematic, outside the project) that limit
moves the ring's frequency: at 25 and 15 points a cycle the same pass read residuals of +1206
and +1304 ppm where 50 read +19 ppm, at the same CPU time, so the step is not coarsened; the
start search and the step run share it.

The band search and ring fit run beside the pump's sweeps and the detector's clearing run, and
the settling run beside the start search and the step run, each in its own folder.

For each of the first ten cycles the bench counts ring edges between divider edges (every
period must hold exactly N), and takes the net charge into the filter as the sum of C dV over
C1, C2 and C3 between reference edges. A cycle counts as a wrong correction when the phase
error does not move toward zero, or when its charge does not follow the pump current at that
code times the error within a factor of two, with the same sign. Before the step's first zero
crossing both must hold in a loop that corrects. A ring whose frequency falls as vctrl rises
fails the first rule although its pump charge is right (``tests/test_loopmeasure.py``). Power
is the mean of the main supply over the stepped part of the run. The reference drivers and the
modulator's output drivers sit on their own supplies, so the figure holds the analog blocks and
the buffer only.

The whole 60-cycle response is compared with the loop model (``model/agreement.py``). The model
is the edge-by-edge plant of doc/model.rst, built from figures that this bench measures itself:
its own ring fit, the pump's .dc currents at the code, the filter read from the netlist, and
the detector's reset pulse and the divider's latency read from the step run's own waveforms.
It starts from the run's own C1, C2 and C3 voltages at the first reference edge and from the
measured residual, and takes the same step. ``step_error_pct`` is the larger of the relative
errors of the first zero-crossing time and of the undershoot (the largest excursion past zero
after that crossing, as a share of the step), both against the model. A response with no zero
crossing has neither, so the bench then prints ``step_error_pct not measured`` with the reason
and both responses, and leaves out the ``step_error_pct`` line: sign-off fails
model_agreement on the missing line while the run's other rows still stand. This is what the
ss run does on this revision (design failure "Ring drifts from its operating-point start at
ss", pending list).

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
- At ff the stacked bias core has operating points that plain Newton, gmin stepping and source
  stepping miss. Every deck therefore carries a 10 Gohm shunt on every node, a gmin of 1e-13
  and more iterations, with a pseudo-transient operating point as the last resort, and the
  ring sweeps fall back to the vco bench's single-point runs.
- The step run costs about 2400 CPU-s a corner, the largest share of CI's CPU.
