Loop bench
==========

The whole transistor loop has 628 device instances with its parallel arrays drawn as one
instance with m ("Parallel arrays drawn with a multiplier"), and one time point of the step
run costs about 13 ms of CPU at ff, so a settling run from preset on transistors would take
hours a corner. The loop bench therefore runs in the split form. Each figure it prints names
its run.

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
       frequency) and the tuning curve of that band at six points from 0.10 to 0.60 V, each
       point its own sweep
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
       reference, by Newton steps over free-running passes: the first two side by side, 28 ns
       each from its own operating point, read after 16 ns, each later one 16 ns from the end
       state of the pass whose start lies nearest
   * - step run
     - the whole of ``qs_core`` (bias, ring bias line, detector, sampler, pump, filter, ring,
       buffer and the resynchronized divider), with the MASH 1-1 modulator in d_cosim driving k
     - ``count_errors`` and ``wrong_corrections`` over its first ten reference cycles,
       ``power_mw`` over the stepped part, and ``step_error_pct`` against the loop model over
       all 56 cycles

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
filter's start voltage until the ring's mean period over two divider cycles is within 20 ppm
of the reference period divided by N, in at most six passes.

The first two passes run side by side, each from its own operating point, one at the fitted
lock voltage and one 1 mV above it. Each runs 28 ns, and its period is read from the divider
cycles after 16 ns, because from the operating point the ring runs slow while its off band
groups' nodes settle through their pull-ups (at ss -1150 ppm at 4 to 8 ns and within 41 ppm
from 12 ns; design failure "Ring drifts from its operating-point start at ss"). The fitted
lock voltage alone is about 1200 ppm off at tt, and 1 mV moves the ring by about 1260 ppm, so
the two passes give the slope of the residual against the start voltage with the scatter of a
single pass's residual (some 25 ppm period to period) well below it. The third start is the
root of the straight line through those two passes, and each later one a Newton step from the
pass before with the same slope. A secant over the last two passes, whose starts lie a few
tens of uV apart, followed the scatter instead (loop bench at tt on e176e58, outside CI,
schematic: +27, -26 and +2 ppm on three passes within 22 uV).

Each later pass starts from the end state of the pass whose start lies nearest its own (every
node voltage at its last time point, written as a binary rawfile and given as .ic), with the
filter's three nodes moved to the new start voltage, and runs 16 ns. Its first divider edge
ends the cycle that the restart cut through and is left out. The next cycle is 16 ring periods
long, as after the operating point, because the modulator's registers start at zero, and the
cycles after it hold N. On 0879daf at tt (``signoff sim ... loop --corner tt``, outside CI,
schematic) the passes read +1193.5 ppm at 0.375826 V, -70.9 ppm at 0.376826 V and, from the
end of the second, -9.5 ppm at 0.376770 V.

Those passes read the divider's own edges. Every pass now reads its residual from the ring's
edges instead. The ring's edges inside each of the two divider periods are averaged, and the
residual comes from the spacing of the two means. The divider's latency wanders by about
0.2 ps p-p from edge to edge, which moved a reading from the divider's edges by up to 30 ppm
(design failure "Start search reads its residual from the divider's edges").

The step run then starts from the same initial conditions as the pass that met the limit, so
up to the first reference edge it repeats that pass. It puts the first reference edge on the
first divider edge that the pass read (checked within 5 ps, after the reference driver's own
delay, which the bench measures), enables the pump 0.3 ns later (vctrl must not move by more
than 0.3 mV), and brings every later reference edge a prescaler period early, so the divider is
late by 333 ps from the second cycle on. It runs 56 reference cycles with the time step held to
50 points a ring cycle. In trials of a single pass at tt (schematic, outside the project) that limit
moves the ring's frequency: at 25 and 15 points a cycle the same pass read residuals of +1206
and +1304 ppm where 50 read +19 ppm, at the same CPU time, so the step is not coarsened; the
start search and the step run share it.

The window of 56 cycles (0 to 55) is set by the undershoot. The first zero crossing comes at
cycles 24 to 28, and the undershoot at the cycles below (loop bench outside CI, schematic):

.. list-table::
   :header-rows: 1

   * - run
     - undershoot cycle, step run
     - undershoot cycle, model
     - ``step_error_pct``
   * - tt, 0879daf (circuits of 706fadc)
     - 49
     - 49
     - 12.30 %
   * - ss, efcc2b5 (circuits of 706fadc)
     - 50
     - 50
     - 16.01 %
   * - ff, 03d7582 (circuits of 706fadc)
     - 48
     - 47
     - 6.48 %
   * - tt, 71b3bc4 (arrays drawn with m)
     - 50
     - 49
     - 12.37 %
   * - ff, 71b3bc4 (arrays drawn with m)
     - 49
     - 47
     - 6.97 %

Over 60 cycles the CI run of 7f80e25 gave 12.56, 16.04 and 6.64 % at tt, ss and ff, from other
start voltages. The minimum is flat (at ss the run's errors at cycles 49 to 51 agree within
0.1 ps, and so do the model's), so its cycle can move by a cycle or two between runs. The bench
refuses a response whose undershoot, in the run or in the model, lies within three cycles of
the window's last cycle, because a window that ends while the error still falls reads a
smaller undershoot. With 56 cycles that leaves room for the undershoot up to cycle 51. A
refused response gets ``step_error_pct not measured`` with the cycle and the window, as a
response without a crossing does below.

Every deck keeps ngspice's default sparse solver. KLU (``.options klu``) was tried on the
whole core's decks, each time against the default solver from the same start (the bench's own
decks, outside CI, schematic). On the circuits of 706fadc at tt a four-cycle step run put
every reference and divider edge within 0.006 ps for 14 % less CPU. With the arrays drawn
with m (9ed0462) at ff the same run moved one divider edge after the step by 0.032 ps for
11 % less CPU, and the whole 56-cycle step run moved the phase errors by up to 0.3 ps and the
first zero crossing from 97.94 to 98.06 ns for 5 % less, with the undershoot (0.1926) and
power (2.215 mW) unchanged. For the whole core's operating point at tt KLU took 28 s against
5 s and converged 13 uV away on the bias nodes, which moved the next free pass's ring by
29 ppm, more than the in-lock limit. Over the settling run's first 100 ns it took 12 % more
CPU and moved the reference edges by up to 0.11 ps.

The bench runs its jobs on three workers, each run in its own folder. The band search starts
with the middle band and both bands it may visit next at once, and each point of the fit is a
sweep of its own, beside the pump's sweeps, the detector's clearing run and the modulator's
build. The band and fit sweeps hold the bias lines of one start-up run (``ring.bias_point``)
through their operating points, as ``ring.choose_band`` does. A point whose sweep finds no
operating point falls back to the vco bench's single-point run, and every other point of the
fit then runs that way too, as in one sweep of all six, because the two decks differ by up to
4e-4 at ff and a curve that mixes them has a kink. At ff on 706fadc two points fall back (none
with the arrays drawn with m), and the fit gives the same curve as the six-point sweep in 101 s
of wall time instead of 219 s. The settling run then runs beside the start search and the step
run. The bench prints the CPU and wall time of each part (``cpu_fit_trim_s``, ``cpu_start_s``,
``cpu_settle_s``, ``cpu_step_s`` and ``cpu_loop_s``, and the same with ``wall_``).

While the free passes, the settling run and the step run go on, the bench writes a progress
line on stderr every 30 s of wall time, read from ngspice's own progress reports, for example
``loop progress ff step: 123.4 of 228.0 ns simulated (54 %)``. Nothing on stdout moves, so
the figures that sign-off reads are the same, and under signoff the lines go to the bench's
log. A report that cannot be read is written out as it stands.

The pump is swept at every code over the whole grid, because the CPU of a sweep goes to each
code's operating point rather than to its points. Two grid points took 56 s at tt and 92 s at
ff against 60 s and 107 s for all 61 (one direction, on 706fadc), and 15 s against 18 s at ff
with the arrays drawn with m, so a sweep of only the two points around the lock voltage would
save little and would have to wait for the fit.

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

The whole response is compared with the loop model (``model/agreement.py``). The model
is the edge-by-edge plant of doc/model.rst, built from figures that this bench measures itself:
its own ring fit, the pump's .dc currents at the code, the filter read from the netlist, and
the detector's reset pulse and the divider's latency read from the step run's own waveforms.
It starts from the run's own C1, C2 and C3 voltages at the first reference edge and from the
measured residual, and takes the same step. ``step_error_pct`` is the larger of the relative
errors of the first zero-crossing time and of the undershoot (the largest excursion past zero
after that crossing, as a share of the step), both against the model. A response with no zero
crossing has neither, so the bench then prints ``step_error_pct not measured`` with the reason
and both responses, and leaves out the ``step_error_pct`` line: sign-off fails
model_agreement on the missing line while the run's other rows still stand.

The behavioural blocks live in ``benches/behavioural`` and are never part of a product
netlist. The loop was first closed on the behavioural detector and pump of ``pfd_pump.sp``
with the fitted ring, then with the transistor detector, sampler, pump, filter and bias, and
then on transistors alone. The design failures met on the way have their own notes among the
design failures ("Behavioural divider stalls the settling run" and "Settling run stops at a
detector edge").

Run time
--------

CPU and wall time of each part of the bench, in seconds, from ``signoff sim
signoff/quollsynth.toml loop`` at each corner (outside CI, schematic, on a machine shared with
other jobs). The first three columns ran on the circuits of 706fadc with KLU in the whole
core's transients, the last two with the arrays drawn with m and the default solver. The
parts run side by side, so the wall time of the whole bench is that of the fit, the start
search and the step run.

.. list-table::
   :header-rows: 1

   * - part (CPU / wall)
     - tt, 0879daf
     - ss, efcc2b5
     - ff, 03d7582
     - tt, 71b3bc4
     - ff, 71b3bc4
   * - band search, fit, trim
     - 269 / 99
     - 233 / 82
     - 450 / 170
     - 75 / 29
     - 97 / 36
   * - start search (passes)
     - 743 / 443 (3)
     - 544 / 320 (3)
     - 619 / 368 (3)
     - 338 / 199 (3)
     - 378 / 228 (3)
   * - settling run
     - 889 / 902
     - 620 / 620
     - 590 / 590
     - 318 / 318
     - 333 / 333
   * - step run, 56 cycles
     - 1879 / 1882
     - 1160 / 1160
     - 1504 / 1503
     - 893 / 893
     - 1083 / 1082
   * - whole bench
     - 3791 / 2424
     - 2566 / 1561
     - 3173 / 2041
     - 1632 / 1120
     - 1899 / 1347

In the CI run of 7f80e25, where the band search, the fit and the free passes ran one after
another and the step run took 60 cycles, the bench took 4431, 4407 and 5325 CPU-s at tt, ss
and ff, and 80 minutes of wall time at ff.

Known limits
------------

- Both runs set ngspice's ``chgtol`` to 1e-15 C. At the default the step control misses the
  detector's edges and the run stops (note "Settling run stops at a detector edge").
- At ff the stacked bias core has operating points that plain Newton, gmin stepping and source
  stepping miss. Every deck therefore carries a 10 Gohm shunt on every node, a gmin of 1e-13
  and more iterations, with a pseudo-transient operating point as the last resort, and the
  ring sweeps fall back to the vco bench's single-point runs. On the circuits of 706fadc the
  whole core's operating point at ff and 0.3593 V (band 2, code 15) ended in that last resort
  with the ring 2.3 % slow, and its free pass failed on a divider period of 24.56 ring cycles.
  A free pass that fails stops the bench.
- The step run is the largest share of the bench's CPU (table above).
