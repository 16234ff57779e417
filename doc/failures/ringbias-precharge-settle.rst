Ring bias line: a precharge too weak, then a step when it let go
================================================================

The ring's fixed share of current comes from ``rbias``, which ``qs_ringbias`` makes by copying
``pbias`` into an rvt diode and filtering the diode's level through ``Rfilt`` and ``Cfilt``. A
bypass pair shorts ``Rfilt`` while ``preset`` is high, so the line can settle within the 200 ns
bias wait. With 500 kohm and 2 pF the resistor's noise reached the ring up to the 160 kHz
corner, and the line had to get about ten times quieter from 0.1 to 5 MHz. Two attempts with a
precharge failed before the present cell, which has no precharge at all.

What was seen
-------------

Precharge too weak
~~~~~~~~~~~~~~~~~~

The first larger filter was 1 Mohm and 40 pF. Its precharge was a second copy of 40 ``pbias``
units into a matched diode, five times the main pair, joined to the diode node while ``preset``
is high.

In the first version the precharge copy was switched by a four-fin slvt nmos in its drain. With
``preset`` high ``rbias`` sat 19.5 mV low at tt (0.3404 against 0.3598 V) and 8.0 mV low at ff,
and it moved again when ``preset`` fell. With the copy switched at its gates instead the level
was right to 0.01 mV, but ``rbias`` took 269 ns to settle within 0.5 mV at tt, against the
200 ns bias wait. At ss transistors and -40 C it was still 3.5 mV short when ``preset`` fell,
380 ns after ``pd``.

Step when the precharge let go
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A precharge of 300 units settled the line in time (see the precharge table under Fix), but with
mismatch ``rbias`` stepped when ``preset`` fell. Over mismatch seeds 1 to 8 at tt the step was
-8.4 to +7.6 mV (6.1 mV rms, about 180 MHz on the ring at 30 GHz/V), and about 6 mV rms at ss
transistors and -40 C. It decayed with the filter's 40 us time constant. Band search counts
while ``preset`` is high, so the step landed on the loop after the band had been chosen. With
the 2 pF filter the same measure was under 0.1 mV for every seed.

The step was measured as the level from ``vco.bias_line()`` just before ``preset`` falls against
the operating point of the noise deck, where ``preset`` is low, both on the netlist from
``spice.mismatch``. The vco bench does not see it, because its ``preset_shift_mv`` runs without
mismatch and ends 0.8 us after ``preset`` falls.

These are schematic runs on 06ffcce with the candidate cell uncommitted, ``QS_CORNER=tt``, and
``QS_CORNER=ss QS_TEMP=-40`` for the crossing.

Cause
-----

The drain switch had only about 0.35 V of gate drive with its source near 0.36 V, too little
for four fins to pass the copy's 100 uA, so the copy left saturation and the precharge pair ran
below the main pair's current density.

The slow settling was charge. At ss the 40 pF line is 48 pF, and reaching 0.376 V takes 18 pC.
At ss transistors and -40 C the bias core itself needs about 130 ns after ``pd`` falls before
``pbias`` is within 0.5 mV, so the line has to follow the core closely rather than catch up
afterwards. Five times the main pair gave about 125 uA in all, and at tt the line rose at only
2.7 mV/ns.

The step came from having two pairs with independent offsets. The precharge pair, about 37 times
the main pair, set the level while ``preset`` was high, and the main pair set it alone afterwards.
Without mismatch the two levels agree, which is why no run of the nominal cell showed it.

Fix
---

One pair now sets the level both while ``preset`` is high and after it falls. Instead of adding
charge we cut the charge that the filter needs. Above its corner the filter's noise goes as
1/(C sqrt(R)), so ``Rfilt`` went up to 10 Mohm and ``Cfilt`` down to 12 pF (corner near 1.3 kHz),
which holds 4.3 pC at 0.36 V against 0.7 pC on the old line and 14 pC on the 40 pF one. The
main copy and diode went from 8 to 64 units at the same current density, so the level stays
where it was, and they alone charge ``Cfilt`` through a bypass of 64 pmos fins and 2 nmos fins.
The precharge pair and its switches are gone.

Our first choice of capacitor was 5 pF, which is ten times quieter than the old line above both
corners. It gave 15.9 against 67 nV/rtHz at 100 kHz at ff, only 4.2 times lower, because at ff
the old line's corner was 250 kHz and at 100 kHz its noise was still flat. 12 pF meets ten times
at 100 kHz at ff.

Settling at ss transistors and -40 C, with 10 Mohm and 12 pF, was swept with the pair and the
bypass:

.. list-table::
   :header-rows: 1

   * - pair units
     - bypass fins (nmos, pmos)
     - settle (ns)
     - shift when preset falls (mV)
   * - 24
     - 2, 32
     - 272
     - 0.017
   * - 32
     - 2, 64
     - 215
     - 0.043
   * - 48
     - 2, 64
     - 172
     - 0.041
   * - 48
     - 2, 128
     - 165
     - 0.097
   * - 64
     - 2, 32
     - 168
     - 0.015
   * - 64
     - 2, 64
     - 153
     - 0.040
   * - 64
     - 2, 128
     - 145
     - 0.095
   * - 96
     - 2, 128
     - 132
     - 0.091

The pmos bypass is limited by the charge it dumps on ``rbias`` when it turns off, which stays
there for the filter's 120 us time constant. A half-size pmos dummy on ``rbias`` cancelled that
charge, but it is on while ``preset`` is low and its gate leakage through 10 Mohm lowered
``rbias`` by 0.29 mV at tt and 0.51 mV at ss, so it was dropped. A wider nmos bypass also
cancels some of the charge (8 and 16 fins cut the shift at tt from 0.057 to 0.049 and 0.039 mV),
but its gate leakage when off lowers the level by more than that (0.027 and 0.054 mV at tt), so
it stays at 2 fins.

The precharge sizes that led to the step, with 1 Mohm and 40 pF, for reference:

.. list-table::
   :header-rows: 1

   * - precharge units
     - bypass fins (nmos, pmos)
     - settle at tt (ns)
     - settle at ss, -40 C (ns)
   * - 40
     - 16, 16
     - 269
     - not settled
   * - 120
     - 32, 32
     - 131
     - 233
   * - 200
     - 48, 48
     - 99
     - 177
   * - 300
     - 16, 256
     - 84
     - 144

Leakage through 10 Mohm
~~~~~~~~~~~~~~~~~~~~~~~

Once ``preset`` falls, every current into ``rbias`` shows up as a drop across ``Rfilt``. With
the solver's usual 10 Gohm shunt the drop is 1.08 mV at tt, 1.14 mV at ss and 0.87 mV at ff.
Almost all of it is the shunt itself, which sits on three nodes at the level of ``rbias``
(``rbias`` and one inside each bypass device), so it draws about 110 pA. With a 1 Tohm shunt
the drop is 0.020, -0.012 and 0.017 mV at tt, ss and ff and 0.028 mV at ss transistors and
-40 C. Of that, the gate leakage of the ring's fixed share devices is 0.009 mV at tt and
0.025 mV at ss, and the rest is the bypass. At 125 C the pmos bypass leaks ``rbias`` upwards,
which is why the drop is negative at ss.

This means that any bench which solves an operating point with ``preset`` low sees ``rbias``
about 1.1 mV low (about 30 MHz on the ring). A transient that starts with ``preset`` high does
not, because the shunt needs the filter's time constant to pull the line down.

Results
~~~~~~~

``vco.bias_line()`` before (500 kohm, 2 pF, 8 units) and after:

.. list-table::
   :header-rows: 1

   * - corner
     - rbias (V)
     - settle (ns)
     - kick (mV)
     - shift (mV)
     - recovery (ns)
   * - tt, before
     - 0.35985
     - 110
     - -0.007
     - -0.030
     - 0
   * - tt, after
     - 0.35985
     - 86
     - +0.066
     - +0.057
     - 0
   * - ss, before
     - 0.34670
     - 163
     - -0.005
     - -0.027
     - 0
   * - ss, after
     - 0.34670
     - 120
     - +0.052
     - +0.046
     - 0
   * - ff, before
     - 0.36188
     - 70
     - -0.010
     - -0.032
     - 0
   * - ff, after
     - 0.36188
     - 55
     - +0.086
     - +0.076
     - 0
   * - ss, -40 C, before
     - 0.37576
     - 197
     - -0.005
     - -0.028
     - 0
   * - ss, -40 C, after
     - 0.37576
     - 153
     - +0.047
     - +0.040
     - 0

The level with ``preset`` high moved by 0.002 mV or less at every corner.

Step of ``rbias`` when ``preset`` falls, over mismatch seeds 1 to 8, measured as above. With the
1 Tohm shunt it is the real step, and with the usual 10 Gohm shunt it includes the shunt's drop:

.. list-table::
   :header-rows: 1

   * - corner
     - before, 1 Tohm (mV)
     - after, 1 Tohm (mV)
     - before, 10 Gohm (mV)
     - after, 10 Gohm (mV)
   * - tt
     - -0.0009 to -0.0016
     - -0.010 to -0.022
     - -0.050 to -0.055
     - -1.04 to -1.09
   * - ss, -40 C
     - -0.0009 to -0.0018
     - -0.021 to -0.029
     - -0.065 to -0.069
     - -1.32 to -1.37

The spread over seeds is 0.012 mV at tt and 0.007 mV at ss and -40 C, so the offsets no longer
reach the step.

Noise on ``rbias`` from ``python3 benches/bias_noise.py`` (``QS_CORNER`` set to each corner),
before and after, in nV/rtHz:

.. list-table::
   :header-rows: 1

   * - corner
     - 100 kHz
     - 1 MHz
     - 5 MHz
     - lower at 100 kHz by
   * - tt
     - 77.7, 5.38
     - 14.3, 0.538
     - 2.89, 0.108
     - 14.4
   * - ss
     - 85.6, 4.85
     - 12.6, 0.485
     - 2.53, 0.097
     - 17.6
   * - ff
     - 67.5, 6.65
     - 17.4, 0.665
     - 3.58, 0.133
     - 10.1

At 1 and 5 MHz the noise is 26 to 27 times lower at every corner.

The cell draws 167 uA at tt against 21 uA before, about 0.10 mW more. The vco bench gives the
figures below, at tt and ss from ``signoff sim signoff/quollsynth.toml vco --corner tt`` (and
``ss``) and at ff from ``QS_CORNER=ff python3 benches/vco.py`` on the same cells:

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (GHz)
     - highest (GHz)
     - overlap (%)
     - rbias settle (ns)
     - hold margin (%)
   * - tt
     - 2.4353 (2.3728 before)
     - 10.4842 (10.3787 before)
     - 49.93 (49.93 before)
     - 86
     - 6.82
   * - ss
     - 1.5553 (1.5223 before)
     - 7.4014 (7.3510 before)
     - 41.38 (41.38 before)
     - 120.4
     - 3.63
   * - ff
     - 3.9419 (3.8264 before)
     - 14.7684 (14.5755 before)
     - 57.30 (57.30 before)
     - 55.4
     - 7.22

The lowest and highest figures are the worst over the bench's mismatch seeds. They moved
because the pair's offset is now that of 64 devices rather than 8, which changes each seed's
``rbias``. At ff the worst floor is now 58 MHz under the 4 GHz limit.

Every figure in this section is from schematic runs on 06ffcce with this cell and the noise
bench uncommitted.
