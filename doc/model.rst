Loop model
==========

The loop model (model/) steps the synthesizer from edge to edge. It takes every figure from
transistor runs of the blocks at one corner, so a corner is a file of block figures, and it runs
with the logic's own RTL in Icarus around it. It gives the bandwidth, margin and cold-start rows,
which nothing else can: a cold start takes about 8 us, far beyond a transistor run.

Block figures
-------------

``benches/blocks.py`` measures, at the corner it runs at, through the sign-off header and
netlist when sign-off runs it:

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - R1, C1, C2, R3, C3
     - read from ``qs_filter`` in the netlist, with the corner's rscale, cscale and wire load
   * - ring frequency of every band
     - bias, ring, buffer (20 fF) and prescaler with its next stage, 6 points from 0.10 to
       0.60 V, plus the ends of the pump window where it reaches past them (ff)
   * - pump up and down current at every code
     - .dc of the output from 0.05 to 0.65 V, one run each way stepping t0 to t4
   * - reset pulse, zero-charge phase, sampler switch point
     - one transient of detector, sampler, pump and filter at code 16 and 0.35 V, the divider
       edge swept from -16 to +16 ps in 2 ps steps
   * - divider latency
     - ``qs_divider`` at 6.0 GHz, k = 4
   * - preset voltage and resistance
     - .dc of the C1 node with the preset closed

The band sweeps hold the bias lines (nbias, pbias, rbias and the ring bias's diode) at the
values of the vco bench's start-up transient at the same corner while ngspice finds the
operating point, and free them from the first time step on. Before the bias arrays were drawn
with a multiplier, the stacked bias core at ff and -40 C had no operating point that Newton,
gmin or source stepping found at some control voltages, with or without a .nodeset, and the
sweeps of bands 4, 6 and 7 ran point by point (model bench at ff on 706fadc). A sweep that
fails all the same falls back to the vco bench's point-by-point runs and prints so. The loop,
spur and divider benches sweep the ring the same way.

The detector run first raises both inputs together at 0.2 ns, which clears whatever state the
detector took in the operating point. It runs with the loop bench's tolerances (reltol 1e-4,
chgtol 1e-15) and a 1.75 ps step limit. In schematic detector runs on 706fadc (tt, ss and ff)
and 7cca71d (ff) this moved no figure by more than 0.07 ps against 1 ps steps at the default
tolerances, while a 2 ps limit moved the zero-charge point at ff on 706fadc by 0.11 ps.

The model bench writes them as JSON (the Blocks schema in model/blocks.py) and uses them at
once. ``make plant`` writes the same files for tt, ss and ff into tests/cases, where the logic
bench, ``make model``, ``make calibrate`` and ``make coldstart`` read them, because benches
share no results. The committed files come from the block runs of this revision.

The plant
---------

Between two edges the filter obeys C dv/dt = -G v + i, with the node voltages v = (v_in, v_c1,
v_out), C = diag(C2, C1, C3), the conductances of R1 and R3 (and of the preset when it is
closed) in G, and the pump current i into the ``in`` node held constant. The update over a time
t is exact: in the modes of C^-1 G each coordinate goes to exp(lambda t) z + phi(lambda t) w,
with phi(lambda t) = (exp(lambda t) - 1) / lambda, which is t for the zero rate of the open
filter. A pump pulse longer than 250 ps is split so the current follows v_in.

The ring's phase is the integral of f_band(v_out) times ``ring_scale``, where f_band is a
monotone cubic through the band's measured points, straight outside them. A divide cycle ends
when the phase has gained N cycles, and the divider edge comes the measured latency later. The
detector turns up on at the reference edge and down on at the divider edge, and clears both a
reset pulse after the later one. Up and down currents come from the tables at the trim code and
v_in; beyond the measured grid the source's current falls to zero at the supply and the sink's
at ground. The sampler reads early when the divider edge of the cycle came before the reference
edge plus its switch point, which is the plant's own zero-charge phase at the bench's code and
voltage plus the measured offset.

Small-signal figures
--------------------

At the operating point of a band, code and ratio N (the lock voltage where f_band = N fref),

    G(s) = Icp Kvco Z(s) / (N s),

with Icp the mean of up and down current there, Kvco the slope of f_band and Z(s) the filter's
transimpedance from pump current to vctrl. The bandwidth is the highest frequency where
``|G / (1 + G)|`` falls to 1/sqrt(2), and the margin is 180 deg plus the phase of G where ``|G|`` = 1.
No sampling delay is added. The pump delivers its charge as short pulses at each edge, and the
edge-by-edge plant follows the impulse-sampled loop, which this G(s) matches within 0.2 % on a
phase step; half a reference period of delay would read the margin 2 to 3 deg low.

Lock criteria
-------------

A cold start's lock time is the start of the earliest 16-cycle window after which every window
to the end of the run passes. In integer mode a window passes when the detector's phase error
moves 5 ps or less peak to peak and the mean divider period is within 100 ppm of the reference.
In fractional mode the detector sees the modulator's steps, so a window passes when the output
frequency over 64 cycles is within 100 ppm and the output's time error against an ideal clock
at the target stays within its steady-state band, the range over the last 2 us of the run
widened by half of it and 1 ps on each side (see the design failure "Fractional lock time that
followed the run's length").

Model bench
-----------

At its corner the bench measures the blocks and runs these cold starts of the RTL around the
plant:

- integer 4.0 to 7.0 GHz (k = 0 to 6) and fractional 4.5, 5.3 and 7.0 GHz, for the bandwidth
  and margin rows, each at the band and trim code that the logic reached;
- 4.0 GHz with the sampler's offset set to +10 ps and to -10 ps (S5);
- the corner's worst target, the fractional frequency from 4.5 to 7.0 GHz farthest in ratio from
  the frequency its band has at the preset voltage.

``lock_time_us`` is the longest of 4.0, 5.3 (fractional), 6.0 and 7.0 GHz, the worst target and
the two dithered runs.
A run that ends in cal_error or never locks leaves its rows without a figure, so they fail. Each
run's line also gives the small-signal code nearest 4.2 MHz beside the code the logic reached,
the bandwidth after each of the two measurements (R8), and the phase error just before the first
probe (Q2).

Then the bench takes the jitter rows at the band and trim code that the 6.0 GHz integer and the
5.3 GHz fractional cold starts ended with (benches/budget.py, doc/budget.rst). The ring's and
the loop's noise comes from .noise and charge-kick runs at the 6.0 GHz bias point, and each
source reaches the output through that loop's G(s). The fractional figure adds the modulator's
quantization noise from a time-domain run of the plant locked at the 5.3 GHz word, which carries
the folding by the pump's up and down mismatch. It is taken in both fractional modes, the plain
MASH 1-1 (mode 1) and the dithered modulator (mode 2), and ``jitter_fractional_ps`` is the worse
of the two. ``frac_spur_dbc`` is the largest line of the plant's output spectrum in mode 2, the
mode that a user sets, over a scan of words, and ``frac_spur_plain_dbc`` the same in mode 1.
Mode 1 repeats and is read over whole periods. Mode 2 does not, so it is read over 32768 cycles
with a line detector, and its figure is the larger of its largest line and its floor
(doc/budget.rst gives the words, the detector and a pre-scan that picks four of the words at
each corner). The bench also cold-starts the dithered mode at 5.3 GHz and at the pre-scan's
worst word, and those runs count in the bandwidth, margin and cold start rows. These figures
are estimates.

What the trim does over corners
-------------------------------

The trim holds the time to the first zero crossing after a phase step, not the bandwidth itself.
Over the passives' spread the zero moves against the crossover (R1 C1 is 1.44 times longer at ss
and 0.64 times at ff), which changes that time at a given bandwidth. With the target fitted at
all three corners the trimmed bandwidth is centred near 4.2 MHz at tt, reads about 10 % high at
ss and about 12 % low at ff: 3.59 to 4.98 MHz over the bandwidth runs of ``make calibrate`` on
the committed plant files, inside the 3.0 to 5.5 MHz of the rows.

Running it
----------

``make model FREQ=5.3e9`` runs one fractional cold start at tt from the committed plant file and
prints band, trim code, bandwidth, margin and lock time. ``make coldstart`` runs 4.5 to 7.0 GHz
in 50 MHz steps at each corner and writes doc/coldstart.rst. ``make calibrate`` fits the trim
target and sizes the settling wait.
