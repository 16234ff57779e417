Parallel arrays drawn with a multiplier
=======================================

The static current mirrors of the bias core, the ring bias line, the pump and the ring's
control path are arrays of equal devices in parallel. Each array is drawn as one instance, or
one x3 stack, with ``m`` set to the number of devices it stands for. ngspice evaluates every
instance at every time point whether it switches or not, and about half of the loop deck's
devices never switch, so one instance per array saves the work of the others. ``qs_core`` went
from 872 device instances to 628.

What was merged
---------------

===============  ===========================================  =====================
cell             array                                        drawn as
===============  ===========================================  =====================
``qs_bias``      each of the four legs (Nn1, Nn2, Np2, Np1),  one x3 stack, ``m=8``
                 eight x3 stacks
``qs_ringbias``  copy of eight pbias units, eight x3 stacks   one x3 stack, ``m=8``
``qs_ringbias``  diode, eight devices                         one device, ``m=8``
``qs_pump``      fixed sink and source, four x3 stacks each   one x3 stack, ``m=4``
``qs_pump``      trim group t2, two x3 stacks a side          one x3 stack, ``m=2``
``qs_pump``      trim group t3, four x3 stacks a side         one x3 stack, ``m=4``
``qs_pump``      trim group t4, eight x3 stacks a side        one x3 stack, ``m=8``
``qs_vco``       control device, four devices                 one device, ``m=4``
``qs_vco``       fixed share, nine devices                    one device, ``m=9``
``qs_vco``       sum and copy, fourteen devices each          one device, ``m=14``
``qs_vco``       nmos sum, twelve devices                     one device, ``m=12``
===============  ===========================================  =====================

A merged stack keeps one set of inner nodes. They were shared diffusion without wire load
before, and they still are. Each merged device keeps the junction geometry of a single device,
because ``m`` multiplies the whole instance, its junction capacitance included. The trim
groups t0 and t1, the dump buffer's tails, the band decoder, the bank switches, the pull-ups
and the ring stages were single instances already and are unchanged.

Mismatch
--------

The mismatch decks give every BSIM-CMG instance a ``delvtrand`` drawn with 15 mV sigma. An
instance with ``m=N`` gets sigma / sqrt(N), the offset of N devices in parallel, which to first
order is what N independent draws average to (Pelgrom). The draw is still fixed by the seed,
the subcircuit and the device name. The merged devices have new names, so a given seed now
draws other offsets than it did on 706fadc, and the worst seed of a mismatch bench can move.
``m`` must be a plain positive number on the instance line itself. Anything else (``m={n}``,
``m=0``, two values, an ``m`` on a continuation line) fails the deck.

Before and after
----------------

Every figure below is from schematic ngspice runs on the ASAP7 models, one thread each, before
the merge on 706fadc and after it on 7cca71d, at tt, ss and ff. Each cell reads before / after.
CPU is the run's own count of ngspice and Python time. The machine was shared with other jobs
(a load of 3 to 6 on 8 cores) while these ran, so the CPU figures carry some noise.

The operating point of ``qs_bias`` and ``qs_ringbias`` alone, preset high (``ring.bias_point``):

======  =================  =================  =================  ===================
corner  nbias (mV)         pbias (mV)         rbias (mV)         largest change (mV)
======  =================  =================  =================  ===================
tt      411.551 / 411.550  242.283 / 242.293  359.855 / 359.854  0.011
ss      421.392 / 421.395  209.553 / 209.564  346.702 / 346.702  0.011
ff      391.576 / 391.574  284.754 / 284.763  361.885 / 361.887  0.009
======  =================  =================  =================  ===================

pbias moves by about 10 uV at every corner. The solver's 10 Gohm shunt sits on every node,
and the merged stacks have fewer inner nodes to leak through.

The pump's DC currents come from one ``blocks.pump_sweep`` a direction, all 32 codes over the
0.05 to 0.65 V grid. The table gives the current at 0.35 V and the largest change over the
sweep of codes 0, 16 and 31, as a share of the code's current at 0.35 V. CPU is that of the
whole sweep.

======  =====  =============  =============  ===============  ==================  ===========
corner  sweep  code 0 (uA)    code 16 (uA)   code 31 (uA)     largest change (%)  CPU (s)
======  =====  =============  =============  ===============  ==================  ===========
tt      up     20.87 / 20.87  62.31 / 62.30  100.69 / 100.68  0.008               63.7 / 21.8
tt      dn     20.56 / 20.56  61.50 / 61.49  99.62 / 99.61    0.005               77.0 / 30.6
ss      up     18.92 / 18.92  55.54 / 55.54  87.65 / 87.65    0.007               52.9 / 25.1
ss      dn     18.19 / 18.19  54.17 / 54.17  87.39 / 87.39    0.002               70.5 / 27.0
ff      up     21.38 / 21.38  64.00 / 64.00  103.78 / 103.77  0.009               85.7 / 31.8
ff      dn     21.22 / 21.22  63.54 / 63.54  103.09 / 103.08  0.006               74.6 / 50.0
======  =====  =============  =============  ===============  ==================  ===========

Over all 32 codes the largest change is 0.08 % (ss, up, code 26 at 0.44 V), inside ngspice's
default relative tolerance of 0.1 %, which the sweep runs with. One point is the exception. In
the down sweep at ff, code 17's first point (0.65 V) on 7cca71d defeated Newton, gmin and
source stepping, and the pseudo-transient operating point that ngspice falls back to ended at
69.38 uA against 67.09 uA on 706fadc (3.4 %). The other 60 points of that code agree within 0.004 %, and the same deck swept upward
from 0.60 V converges at 0.65 V to 67.085 uA. The circuit is the same. The difference comes
from the sweep's fallback, which leaves slow nodes unsettled.

The ring runs with its buffer and prescaler at three control voltages, one
``ring.ring_frequencies`` deck a band. CPU is that of the whole deck, its bias operating point
included.

======  ====  =================  =================  =================  ====================  ============
corner  band  0.20 V (GHz)       0.35 V (GHz)       0.50 V (GHz)       largest change (ppm)  CPU (s)
======  ====  =================  =================  =================  ====================  ============
tt      0     2.1393 / 2.1393    2.5998 / 2.5998    3.0834 / 3.0834    11                    41.9 / 24.1
tt      4     4.7563 / 4.7563    5.8015 / 5.8014    6.9008 / 6.9007    11                    43.6 / 25.1
tt      7     8.3693 / 8.3692    9.8689 / 9.8689    11.3381 / 11.3381  8                     43.4 / 23.9
ss      0     1.4173 / 1.4173    1.7121 / 1.7121    1.9804 / 1.9804    1                     38.9 / 20.8
ss      4     3.2744 / 3.2744    3.9821 / 3.9821    4.6318 / 4.6318    1                     40.1 / 18.1
ss      7     5.9245 / 5.9245    6.9501 / 6.9501    7.8341 / 7.8341    1                     40.0 / 19.8
ff      0     3.3404 / 3.3406    4.0809 / 4.0814    4.9255 / 4.9265    201                   116.0 / 18.9
ff      4     7.0230 / 7.0229    8.5907 / 8.5906    10.3697 / 10.3697  11                    93.6 / 22.3
ff      7     11.7459 / 11.7458  13.9183 / 13.9182  16.2015 / 16.2015  8                     56.5 / 22.4
======  ====  =================  =================  =================  ====================  ============

At ff, band 0's sweep on 706fadc found no operating point and ran each point on its own
(``ring.points_one_by_one``), which accounts for its 116 s and for the 201 ppm. Point by point
on 7cca71d, band 0 gives 3.3403, 4.0809 and 4.9254 GHz, within 25 ppm of 706fadc, in 7.6 s.

The whole core's operating point as the loop bench's first free pass takes it
(``loop.operating_point``, band 4, code 16, filter held at 0.35 V, divider left out):

======  ===============  ==================================  ==========
corner  rbias (mV)       largest change at other nodes (mV)  CPU (s)
======  ===============  ==================================  ==========
tt      359.80 / 359.80  0.011                               3.3 / 2.1
ss      346.63 / 346.63  0.011                               3.7 / 1.5
ff      134.05 / 361.84  0.009                               68.0 / 1.9
======  ===============  ==================================  ==========

On 706fadc at ff, Newton, gmin and source stepping all failed for this operating point, and
the pseudo-transient fallback stopped after 300 ns with rbias at 134 mV. The ring bias filter
(500 kohm and 2 pF, 0.64 us at ff) had not settled by then. On 7cca71d gmin stepping converges,
and rbias sits at 361.84 mV, beside the 361.89 mV of the bias operating point above.

Together, the runs above took 1015 s of CPU on 706fadc and 387 s on 7cca71d.

Every row
---------

doc/rows_before_after.rst sets every row of the CI run of 60a3eb2 beside the CI run of 7f80e25,
as ``benches/compare_runs.py`` generates it. Between the two, the arrays became instances with
``m``, and also the logic's trim target and settling wait were calibrated again on the new
plant files (0x4042 and 675 cycles, from 0x4143 and 800). Every row is met in both runs.

The divider and vco rows, the lock phase, count, correction and power, and model_agreement
(within half a point) agree. The model bench's lowest bandwidth at tt and ff, its margin at ff
and its cold start times moved with the new trim target and wait, not with the arrays: on the
arrays with ``m`` and the old reset values, the model bench gave 4.050 and 4.680 MHz, 64.31 deg
and 7.864 us at tt, and 3.650 and 4.283 MHz, 60.37 deg and 7.620 us at ff, the figures of
7f80e25 (model bench on 75dfa5b, outside CI). The settling run's frequency error moved by
+0.62, -0.29 and +0.03 ppm at tt, ss and ff, at most 2.5 fs of phase a reference cycle, which
the run's tolerances do not resolve. The present loop bench on the old arrays gave 7.77, 10.69
and 3.69 ppm, the old figures (loop bench on 0879daf and efcc2b5, outside CI). band_floor,
band_ceiling and reference_spur are the worst of eight seeds, whose offsets were drawn again;
each moved by 2.2 % or less of its figure (2.4 dB for the spur) and is met.
