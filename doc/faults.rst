Planted faults
==============

Each fault below is a slip that a designer could make in a circuit, the RTL or the flow, kept
as a patch in tests/faults/ for ``patch -p1``. Sign-off applies it to a copy of the project and
runs the row named in its ``[[fault]]`` entry again at tt, ss and ff. The fault is caught when
that row misses its limit at one corner or more with the bench running to its end. A bench that
crashes or prints no figure does not catch anything, so every patch leaves the benches able to
run.

.. list-table::
   :header-rows: 1
   :widths: 20 30 12 18 20

   * - patch
     - slip
     - row
     - where it misses
     - run
   * - ``filter_c1_half.patch``
     - C1 of qs_filter at 120p where 240p belongs
     - phase_margin
     - ff, 43.39 deg against at least 50 (model, schematic block figures)
     - ``signoff sim signoff/quollsynth.toml model --corner ff`` on a patched copy of 6fd1ea6
   * - ``divider_word_reversed.patch``
     - k0 and k2 swapped between the first and the last 2/3 cell of qs_divider
     - divide_ratio
     - tt, 23 wrong periods against 0 (schematic)
     - ``signoff sim signoff/quollsynth.toml divider --corner tt`` on a patched copy of 627a0c6
   * - ``lockdet_wide.patch``
     - qs_lockdet also accepts a drift of two counts, so loss of lock needs three
     - logic_bench
     - 1 failed case (``r7_two_slips``) against 0 (RTL around the model; the row has no corners)
     - ``signoff sim signoff/quollsynth.toml logic`` on a patched copy of 31dac96
   * - ``flow_no_hold_repair.patch``
     - the flow's timing repair after the clock tree and after global routing switched off in
       flow/config.mk, so no hold buffer goes in
     - flow_hold
     - -0.0993 ns at the slow corner and -0.0286 ns at the fast one against at least 0
       (extracted logic layout)
     - ``python3 flow/flow.py`` on a patched copy of 37a84e4 (doc/flow.rst)

Filter capacitor at half
------------------------

Halving C1 moves the filter zero from 660 kHz up to 1.3 MHz. The pump trim measures the loop's
own bandwidth, so it brings the bandwidth back near 4.2 MHz and the fault shows up as lost
phase margin, not as a bandwidth or lock time miss.

The row was chosen from the model before any transistor run. The model bench's 13 cold starts
were run on 6fd1ea6, outside sign-off, on the committed block figures of each corner
(tests/cases/plant_tt.json and the ss and ff files, from ``make plant`` on 4eabe5e) with
``filter.c1_f`` halved, using the jobs and report of benches/model_bench.py. Without the change the same runs give the margins of the CI
run of 6156616 exactly (64.34, 62.06 and 60.86 deg).

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth (MHz)
     - phase margin (deg)
     - cold start (us)
     - CPU (s)
   * - tt
     - 3.777 to 4.391
     - 50.79
     - 7.272
     - 72
   * - ss
     - 3.813 to 4.621
     - 54.26
     - 7.156
     - 73
   * - ff
     - 3.881 to 4.208
     - 43.39
     - 7.368
     - 65

Only phase_margin misses, at ff, by 6.6 deg. Note that tt holds by only 0.8 deg, so the row is
caught at ff alone. The bandwidth rows stay within 3.0 to 5.5 MHz and the cold start within
10 us at every corner.

The model bench on the patched circuit at ff gave the same figures (pm_min_deg 43.39,
bw_min_mhz 3.881, bw_max_mhz 4.208, lock_time_us 7.368). The model reads the filter from the
netlist, and the one block run that holds the filter (detector, sampler and pump at code 16)
moved the sampler offset by 0.01 % and the reset pulse by less. The jitter estimates of that
run were 3.348 ps (integer, 3.040 in the CI run of 6156616) and 4.509 ps (fractional), both
still met. The bench took 893 CPU-seconds (317 for the block runs, 52 for the cold starts, 525
for the jitter budget) and 7.6 minutes of wall time.

Divide word in reversed order
-----------------------------

With k0 on the last 2/3 cell and k2 on the first, the words 0, 2, 5 and 7 still divide right
and every other word divides by the ratio of its mirror image (k = 1 gives 24, not 18). The
divider bench applies every word, so the early and late sequences both show wrong periods.
The bench ran to its end at tt and printed ``errors = 23``, while the edge row stayed met
(0.065 ps). It took 252 CPU-seconds and 2.3 minutes of wall time.

Lock detector one count wide
----------------------------

None of the 20 earlier cases catches this slip. ``r7_slowdown`` holds the ring slow until lock
is lost, so a wider detector only reports the loss later (496 cycles after the slowdown instead
of 297), well inside its 2000-cycle limit. ``q1_drift`` checks that lock holds, which a wider
detector does too.

We added ``r7_two_slips``. It starts like ``r7_slowdown`` (7.0 GHz, the top band ending 0.5 %
above the target) but gives the ring its speed back as soon as the divider has slipped two
cycles against the reference. The loop then locks again, and only a detector that declares loss
at two counts sees it. The case fails if lock is still held 2000 cycles after the slowdown, or
if the divider slipped more than two cycles.

.. list-table::
   :header-rows: 1

   * - RTL
     - cycles to two slips
     - cycles to loss
     - net slips
     - case
   * - as designed
     - 293
     - 297
     - -2
     - passed
   * - with the patch
     - 293
     - none
     - -1
     - failed

With the patch the loop relocked one cycle back, so the count ended one from its value at lock.
Both runs took 118 CPU-seconds and 44 s of wall time for the whole bench (21 cases and the reset
test), from ``signoff sim signoff/quollsynth.toml logic`` on 31dac96 with and without the patch.

Faults of the unit tests
------------------------

``mash_dither_zero.patch`` is not a sign-off fault and has no ``[[fault]]`` entry. It ties the
modulator's dither bit to zero, so mode 2 runs the plain sequence after its clear while the LFSR
still steps. The unit tests apply it to a copy of the RTL and expect two things to fail: the
mean test of the modulator's cocotb bench, and the logic bench's cases ``dithered_5g3`` and
``mode_switches``, whose k leaves the reference's dithered sequence.

``mash_model_dither_zero.patch`` does the same to a copy of the Python reference
(model/mash.py), and ``tests/test_mash.py`` expects the exact mean identity to fail on it: with
the dither at zero, the end states account for none of the dither bits that the documented LFSR
gives.
