Ring sizing for the layout reserve
=================================

The ring's fixed capacitor Cfix was to become the room its layout will take. Nothing analog is
drawn on ASAP7, and an extracted ring runs at 0.45 to 0.8 of its schematic, so the band plan
must still meet band_ceiling at ss when layout adds a good share of each node's capacitance. We
measure that share with the devices' own capacitance included (the models hold about a third
of each node), and layout adds the same farads on every band.

Three band plans were tried for the reserve (candidates ``a``, ``a2`` and ``c`` below). The
last, ``c``, held every band row at ss to +33.6 % and kept the ring's own noise within 2.0 ps,
but it broke fractional_spur at ss in the model bench: its wider band steps moved the 5.0 GHz
lock of a dithered word to 0.24 V, where the pump's up and down currents differ by 11 % (design
failure "Layout reserve moves fractional locks to the pump's mismatched end"). The ring that is
kept is the band plan from before at 10/3 of its sizes (Cfix 100 fF, the bank 130, 110, 93.3,
79, 67, 56.7 and 48 fF, the tails, inverters and control path at 10/3, the pull-ups at 15
kohm), which gives the same bands and lock voltages with less noise and leaves the reserve
open (signoff/pending, layout_tolerance). The sections below record the three attempts as
they were run, candidate ``c`` included.

The ring kept
-------------

``signoff sim signoff/quollsynth.toml vco --corner <corner>`` on the circuits of 7314327
(schematic, worst of nominal and eight seeds where the row says so):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band_floor, worst seed (GHz, at most 4.0)
     - 2.3104
     - 1.5007
     - 3.6525
   * - band_ceiling, worst seed (GHz, at least 7.0)
     - 10.7823
     - 7.2711
     - 15.2971
   * - band_overlap (%, at least 20)
     - 49.72
     - 30.53
     - 56.95
   * - hold margin (%)
     - 6.86
     - 3.62
     - 7.51
   * - lock voltages from 4.0 to 7.0 GHz (V)
     - 0.256 to 0.429
     - 0.236 to 0.400
     - 0.289 to 0.435
   * - 6.0 GHz lock point (band, vctrl)
     - 4, 0.3779 V
     - 6, 0.3545 V
     - 2, 0.3632 V
   * - gain at 6.0 GHz (GHz/V, from vctrl and from rbias)
     - 7.662, 30.22
     - 6.395, 22.41
     - 8.416, 37.82
   * - ring and buffer power at 6.0 GHz (mW)
     - 6.75
     - 4.78
     - 9.26
   * - fastest band met by band search, at the supply (GHz)
     - 10.86, band 6
     - 8.31, band 7
     - 11.86, band 4
   * - fastest band visited, at the preset (GHz)
     - 8.37, band 6
     - 6.71, band 7
     - 8.68, band 4
   * - bench CPU (s)
     - 307
     - 277
     - 334

The bands are those of the ring before within 1.5 % (the plant files of 7314327 against
those of e2e6601), and the seeds' spread is smaller with the larger devices. Of the 6.75 mW at
tt, the control path's two pmos diodes carry 3.18 mW and the stages and buffer 3.57 mW (the
same deck with the diodes on their own supply, ``QS_CORNER=tt python3 benches/ring_power.py 4
0.3779``; 0.96 and 1.13 mW on the ring before).

Sizes of candidate ``c``
------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Why
   * - Nctrl, Nbias, Npsum, Npcopy, Nnsum (m)
     - 12, 27, 42, 42, 36
     - 40, 90, 140, 140, 120
     - 10/3 with the tails, so the copy ratio and the fixed share's part stay as they were
   * - Rdeg
     - 633 ohm
     - 190 ohm
     - 633 ohm over 10/3
   * - Nptail, Nntail (fins)
     - 336, 216
     - 1120, 720
     - the ring's own noise at ss
   * - Npinv, Nninv (fins)
     - 128
     - 427
     - the tail, not the switch, sets the current
   * - Cfix
     - 30 fF
     - 60 fF
     - the layout reserve, 18 fF for each 5/3 of the ring
   * - bank groups 1 to 7
     - 39, 33, 28, 23.7, 20.1, 17, 14.4 fF
     - 142.8, 116.6, 94.6, 77.8, 65.6, 57.2, 56.8 fF
     - equal steps of about 1.26x at ss, one switch fin a fF

Sizing sweep
------------

``make ring-sizing`` (``python3 benches/ring_sizing.py``) builds a copy of qs_vco for each
candidate in its table and runs every band at the bottom of the band window, the preset, half
way between the preset and the top of the window, the top and the supply, at each corner
given. The window and preset are taken from the vco bench of the CI run of 50c3cc7, because
the ring does not load the pump. ``--noise BAND:VCTRL`` runs ``ring_noise.ring_noise`` on each
candidate instead. The runs below used the candidates' values from a file before the table
was committed with them, on e2e6601 with the sweep script of 3c97e4b (``a2``, ``l30``,
``l45``) and before it (``today``, ``a``, ``b``). Figures are nominal, without seeds.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Scale
     - Top band at ss, top of window (GHz)
     - Least overlap at ss (%)
     - Band 0 at ff, 0.20 V (GHz)
     - Outcome
   * - ``today``
     - 1
     - 7.536
     - 30.6
     - 3.306
     - the ring before
   * - ``a``
     - 5/3
     - 9.809
     - 16.5
     - 3.447
     - failed, bands 6 and 7 at ss (design failure "Top bands of the reserve ring overlap too
       little at ss")
   * - ``b``
     - 1
     - 9.782
     - 14.0
     - 3.443
     - ``a`` unscaled, same frequencies within 0.3 %
   * - ``a2``
     - 5/3
     - 9.777
     - 24.2
     - 3.378
     - met the band rows; the ring's noise did not fall (design failure "Ring noise at ss did
       not fall with 5/3 of the current")
   * - ``l30``
     - 5/3
     - 8.953
     - not run to the end
     - 3.361
     - failed, current limit (below)
   * - ``c``
     - 10/3
     - 9.755
     - 23.39
     - 3.377
     - attempt 3 (vco bench figures below), not kept

The ring's own noise at the 6.0 GHz point at ss (``--noise``, same runs as the design failure
note, estimate):

.. list-table::
   :header-rows: 1

   * - Candidate
     - Band, vctrl
     - White density (rad^2/s^2/Hz)
     - ISF rms
   * - ``today``
     - 6, 0.3559 V
     - 4.75e5
     - 1.79
   * - ``today_53`` (``today`` at 5/3)
     - 6, 0.3559 V
     - 2.77e5
     - 1.75
   * - ``a2``
     - 5, 0.3664 V
     - 4.78e5
     - 2.28
   * - ``c``
     - 5, 0.3664 V
     - 2.36e5
     - 2.26

At the new design point itself, ``QS_CORNER=ss python3 benches/ring_noise.py`` on 1a3f354 gave
band 5 at 0.3677 V, 6.0063 GHz, a white density of 2.3612e5 rad^2/s^2/Hz, an ISF rms of 2.265
and kicks linear within 1.57 % (estimate).

The budget's "ring devices (impulse sensitivity)" line goes as the square root of the white
density at the same frequency and loop bandwidth, so candidate ``c`` should give about 2.60 ps x
sqrt(2.36 / 4.75) = 1.83 ps at ss, against 2.60 ps before. This is a scaled estimate, not a
budget run: ``benches/budget.py corner`` takes its band and vctrl from
tests/cases/plant_ss.json, which still holds the ring before (band 6 at 0.356 V, about 7.5 GHz
on candidate ``c``), and the plant files were regenerated afterwards.

With the plant files regenerated on this ring (``make plant`` and ``make budget`` on e1a79ed,
estimate), the line gives 1.22 / 1.82 / 0.84 ps at tt / ss / ff, within 2.0 ps. The
oscillator's whole share is 2.20 / 2.61 / 1.67 ps, because the control mirrors still give
1.76 / 1.80 / 1.37 ps (doc/control_path.rst).

Vco bench on candidate ``c``
----------------------------

``QS_CORNER=<corner> python3 benches/vco.py`` on the circuits of 6323699 (schematic, worst of
nominal and eight seeds where the row says so). The fastest bands were printed as failures
then, which the bench no longer does; the figures are the same:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band_floor, worst seed (GHz, at most 4.0)
     - 2.3616
     - 1.5352
     - 3.7300
   * - band_ceiling, worst seed (GHz, at least 7.0)
     - 13.4775
     - 9.3412
     - 18.4716
   * - band_overlap (%, at least 20)
     - 39.54
     - 23.39
     - 46.62
   * - hold margin (%)
     - 6.76
     - 2.36
     - 5.49
   * - 6.0 GHz lock point (band, vctrl)
     - 4, 0.2899 V
     - 5, 0.3677 V
     - 2, 0.3149 V
   * - gain at 6.0 GHz (GHz/V, from vctrl and from rbias)
     - 9.023, 39.20
     - 7.543, 25.60
     - 8.816, 42.71
   * - ring and buffer power at 6.0 GHz (mW)
     - 6.10
     - 4.98
     - 8.72
   * - fastest band met by band search, at the supply (GHz)
     - 13.20, band 6
     - 9.12, band 6
     - 13.40, band 4
   * - fastest band visited, at the preset (GHz)
     - 10.03, band 6
     - 7.02, band 6
     - 9.65, band 4
   * - bench CPU (s)
     - 351
     - 304
     - 361

band_ceiling at ss is 1.334 times 7.0 GHz, so layout may add about 33 % of each node's
capacitance before it fails there. The layout tolerance of the wire-load study measures this
directly (``python3 benches/wireload.py tolerance --corners ss,ff --workers 2`` on 1a3f354,
schematic, section "Layout tolerance of the ring" of the wire-load study). Each node measures
158.0 fF at ss and 141.8 fF at ff on the top band at the top of the band window, devices
included. At ss every band row holds with +30 % (47.4 fF on every node and band:
band_ceiling 7.1823 GHz, overlap 27.59 %), and band_ceiling fails at +33.6 %, a ring at 0.75
of its schematic speed. The +50 % aimed for is not reached (6.2263 GHz). At ff every row holds
to +50 %, and the bare floor is 3.7300 GHz. The sweep took 54.8 CPU-minutes on two
processes.

Fastest band against the divider
--------------------------------

A ring faster than the divider drops edges, the detector then sees a slow divider and drives
vctrl up, and the loop runs away. The vco bench therefore runs every band that band search can
keep for a target from 4.0 to 7.0 GHz, and every band its binary search visits from band 4 at
the preset, once more with vctrl at the supply. It prints ``fastest_select_ghz`` with its band
and corner, ``search_preset_max_ghz``, and each one's margin to the limit: 10 % under the
divider's highest working input at that corner (18.0 GHz at tt, at least 13.0 GHz at ss and
24.5 GHz at ff, doc/divider.rst), under 14.5 GHz (the flow's 1.1 ns on the divider clock, which
is the ring over 16) and under 16 GHz (the 8-bit edge count over 64 reference cycles). That
makes 14.5, 11.7 and 14.5 GHz at tt, ss and ff. No row judges them, so a miss would fail
nothing and belong in the pending list.

The runs above were judged against 10.8 GHz, from the top of the divider's sweep and a
1.25 ns divider clock at the time, and the bare ring missed that at tt and ff, as the ring
before the reserve did. At tt a target
above band 4 sends the search up to band 6, which reaches 13.20 GHz at 0.70 V. At ff the
search starts on band 4, which reaches 13.40 GHz at 0.735 V. Every visited band stays under
10.8 GHz at the preset, and at ss every band reached stays under it at the supply.

A limit on the control current must be nearly the same current at every corner to meet this:
band 7 must still reach 9.75 GHz at ss at the top of the window, while band 6 at tt must stay
under 10.8 GHz, which it passes at 0.39 V. We tried m units of the fixed share's device on
rbias under Rdeg (``l30``, ``l45``). With 30 units the knee was far too soft. The device sits in
its linear region across the window and degenerates the control device, which took band 7 at
ss at the top of the window from 9.78 to 8.95 GHz, while band 6 at tt still rose to 11.47 GHz
at the supply and band 4 at ff to 11.30 GHz. The divider's sweep was then extended and the
divider clock's constraint moved to 1.1 ns, which the ring meets as it is (design failure
"Bands met by band search run past the divider at the supply").
