Design review findings
======================

The plan was reviewed before design by reviewers who saw only the requirements and the plan.
Each finding below came with a failing case, and the plan was changed before any circuit was
drawn. The last column names the test or run that now covers the finding, or says which part
will carry it when that part is built. A later review of the plan added Q1 and Q2, and a review
of the remaining plan after the first loop added S1 to S5, and a review of the corners landing
added T1 to T5. L1 is the repair of the loop gain that the measured ring needed. A review of
the wire-load and jitter landing added U1 to U5, and a review of the order in which they are
built added V1 to V6.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The crossover was set to 4.0 MHz, but the rows judge the closed-loop -3 dB point, which
       came out at 6.1 to 7.1 MHz with the peaking, above the 5.5 MHz limit.
     - serious
     - Bandwidth is the closed-loop -3 dB point of reference phase to output phase. Target
       4.2 MHz (crossover near 2.7 MHz), filter R1 = R3 = 2.4 kohm, C1 = 180 pF, C2 = 3.7 pF,
       C3 = 1.4 pF.
     - ``tests/test_model_smallsignal.py`` checks the bandwidth (2.06 wn) and the crossover
       (1.55 wn) of a second-order loop of damping 0.707 through the same functions, and that
       they differ. The model bench gives bandwidth_low and bandwidth_high at every corner. The
       filter was rescaled since (L1).
   * - R2
     - At ss both R and C move +20%, so time constants move 1.44x while trim only restores
       gain. The first filter kept 47 to 52 deg, below the 50 deg limit.
     - serious
     - Filter re-spaced (zero near fc/7, pole near 7 fc, third pole near 18 fc), 61 to 67 deg
       after trim over the passives' spread.
     - ``tests/test_model_smallsignal.py`` checks the margin against an analytic third-order
       loop (atan(b) - atan(1/b)) within 0.2 deg. The model bench gives phase_margin at every
       corner over every band search result and ratio, and prints ``pm_min_code_step_deg``, the
       least margin with each final code moved by one.
   * - R3
     - The first band table reached only 4.05 GHz at ff and 7.02 GHz at ss, and its binary
       bank overlapped by 9.8%.
     - serious
     - Bands planned from the corners: floor 3.8 GHz or less at ff, ceiling 7.35 GHz or more
       at ss, 25% least overlap, bank weights from the measured spread.
     - vco bench at tt, ss and ff (band_floor, band_ceiling, band_overlap, and each band's ends).
       The floor and ceiling rows take the worst of the nominal run and eight fixed mismatch
       seeds (band 0 at the bottom of the window, band 7 at the top); the bench also fails when
       a band is not faster than the one below or a lock voltage falls outside the pump's window
       at that corner. The crossings are in ``make crossings``; its full run is still open.
   * - R4
     - Trimming at the ratio nearest the band centre gave hops of 600 to 900 MHz that slipped
       cycles, and band search repeated forever.
     - serious
     - Trim at the integer ratio nearest the target (a hop of 250 MHz at most). Lock is judged
       only once the modulator is in.
     - ``make coldstart`` (doc/coldstart.rst): every 50 MHz from 4.5 to 7.0 GHz at tt, ss and ff,
       checking the hop, slips after the switch and lock within 10 us. Logic bench case
       ``r4_hop`` (5.6 GHz trims at k_trim 3, a 100 MHz hop, no slip).
   * - R5
     - A 7.0 GHz target could trim at k = 7, whose lengthening probe needs k = 8, and a wrapped
       k = 0 steps the phase the wrong way.
     - serious
     - Trim at the target's own ratio, k_trim at most 6.
     - divider bench runs a 6, 7, 6 sequence at 8.0 GHz. Logic bench case ``r5_top`` (band
       centred at 7.45 GHz, 7.0 GHz target, trims at k_trim 6).
   * - R6
     - A sampler in synthesised logic sees ref and div tens of ps apart, which trimmed the
       bandwidth to 2.4 MHz or ended in cal_error. A settled loop never toggles a sampler, so a
       toggle-based lock never passed.
     - serious
     - qs_sampler, a transistor flop on the detector's own nets. Each trim measurement averages
       a lengthening and a shortening probe, and lock is judged by counts.
     - qs_sampler is in the transistor loop, and the model bench measures its offset from the
       pump's zero-charge point at every corner and uses it in the plant. Logic bench case
       ``r6_offset`` (+10 and -10 ps leave the trimmed bandwidth within 5 %). ``make sampler``
       (outside CI, doc/sampler.rst) gives the offset from the zero-charge point at tt, ss, ff
       and ff at 125 C and 0.665 V for the spur bench's eight seeds, sweeping the phase up and
       then down 1 ps apart near the switch, and its worst over both directions. Two
       faults found on the way, each with a design failure note: the spur bench read every
       decision a cycle late, 2 ps late near the switch, so all its earlier R6 figures were late
       ("Spur bench read the sampler's decisions a cycle late"); and the read flop's slave
       kicked the half-resolved master back to its last decision, a hysteresis of 6 to 7 ps at
       ss ("Sampler keeps its last decision"). The slave now samples a buffer of the master,
       and the read clock's gate load is 15 fins (fanout +7.5), chosen by spur bench runs
       outside CI with the buffered slave: with 13 fins seed 1 at ss sat at -10.4 ps, with 17
       fins the seeds lay within -6.07 to +8.80 ps (tt), -7.65 to +7.52 ps (ss) and up to
       +9.7 ps (ff, seed 5), and with 15 fins within -8.53 to +6.39 ps at ss, with no
       hysteresis on any seed at ss (schematic). These figures were drawn before the arrays of
       the bias and pump became instances with a multiplier; doc/sampler.rst has the seeds'
       figures on the present circuits.
   * - R7
     - Counts over 64 cycles resolve 1.56%, so a railed loop 1.25% off never locked and never
       raised cal_error, and a 0.5% shortfall was declared locked.
     - serious
     - Running count difference from the loop's closing, lock after 256 cycles within one count,
       loss of lock at two, a retry and then cal_error.
     - Logic bench cases ``r7_floor_0p5`` and ``r7_floor_1p25`` (cal_error, lock never
       asserted), ``r7_slowdown`` (loss of lock within 2000 cycles) and ``r7_two_slips`` (the
       ring recovers its speed once the divider has slipped two cycles, and lock must still
       drop, which the planted fault ``lockdet_wide.patch`` misses); cocotb unit cases for
       0.5 %, 1.25 % and 0.1 %. R7's "cal_error within 10 us" is superseded by S3: with the
       time-out counted from the switch and one retry, a loop that fails at lock reaches
       cal_error after two attempts, at 17.6 us in ``r7_floor_0p5``.
   * - R8
     - Probes 80 cycles apart let one step's tail move the next crossing by 5% of bandwidth.
     - serious
     - Probes 150 cycles apart, four probes in all.
     - The model bench prints the bandwidth after each of the two measurements of every cold
       start; logic bench case ``r8_measurements``.
   * - R9
     - In lock the ref and div edges coincide, so a ref-wide request could change zero, one or
       two divide cycles.
     - serious
     - Toggle synchroniser into the divider domain, one changed cycle per request, the target
       count from the model running the RTL's sequence.
     - Logic bench case ``r9_one_cycle`` (from the plant's divide ratios) and the cocotb unit
       case ``probe_changes_one_divide_cycle`` with clk_div aligned to clk_ref, 1 ps off and
       one step short of a period. The target count is fitted on the RTL's own sequence
       (``make calibrate``).
   * - R10
     - A control device driven straight from vctrl put each band's mid-window frequency only
       1.09 to 1.22x above its floor, and the gain moved 0.4 to 2.1x across the window.
     - serious
     - Linearized control path. Each band's mid-window frequency within 5% of the geometric
       mean of its ends.
     - vco bench prints each band's shape and its gain at three points across the window, and
       its gain from the ring's own bias line beside its gain from vctrl.
   * - R11
     - Ten transistor cycles end before the first zero crossing, so a largest-gap comparison
       passed a model whose crossover was 30% off.
     - serious
     - A 60-cycle transistor run after a one-prescaler-period step, compared on the first
       zero-crossing time and the undershoot.
     - The loop bench's step run (60 cycles, started within 20 ppm) against the loop model's
       response to the same step gives model_agreement at every corner. ``tests/test_agreement.py``
       fails twice and half the loop gain, a swapped sign, a missing zero crossing and a cycle
       slip.
   * - R12
     - A weak preset left vctrl about 11% low at the first count and flipped the first band
       decision.
     - moderate
     - Preset of 200 ohm or less on the C1 node, and a first wait of 48 cycles.
     - The preset switch in qs_pump reaches the C1 node through the filter's c1 port; the model
       bench measures its Thevenin source (124 ohm at tt, 163 ohm at ss). Logic bench case
       ``r12_preset`` (preset closed until the loop closes, first count 49 cycles after the
       bias wait, vctrl at the preset voltage then).
   * - R13
     - The timing of k from the logic to the divider's strobe was checked nowhere.
     - moderate
     - The flow times k against the divider clock, and the divider bench drives k at the
       logic's earliest and latest output times.
     - divider bench (modulator sequence with k at the earliest and latest times, 30 ps after
       a div edge and 300 ps before the next). The flow holds k to that window with output
       delays against clk_div, and its rows flow_setup and flow_hold time it at the slow and
       fast corners (doc/flow.rst).
   * - R14
     - The divider clock runs near 560 MHz during band search at ff, and counts reach 146.
     - minor
     - Divider clock constrained at 1.25 ns, counters of 8 bits or more.
     - The logic's counters are 8 bits. The flow constrains clk_div at 1.1 ns (1.25 ns
       before V4), and flow_setup holds it at the slow corner with the 5 % derate
       (doc/flow.rst).
   * - R15
     - Band search visits up to about 9 GHz at ff, beyond the 8.0 GHz divider bench.
     - minor
     - Binary search from the middle code, and the divider bench finds its highest working
       input.
     - ``make divider-highest`` gives the divider's highest working input at a corner: 18.0 GHz
       at tt, at least 13.0 GHz at ss (the stage copy reaches no higher) and 24.5 GHz at ff
       (doc/divider.rst, schematic). The vco bench prints the fastest band that band search
       can keep or visit with vctrl at the supply beside its limit (V4).
   * - R16
     - The first filter's figures and the quantization and filter noise budgets were restated
       wrongly. No row failed.
     - minor
     - Budgets restated (3.2 ps integer, 6 ps fractional).
     - ``tests/test_noise_budget.py``: a white quantization input of known integral through a
       first-order loop, the integration limits and the factor between single-sideband phase
       noise and rms jitter (a factor of two or swapped limits fail), and the transfer of each
       source checked against the loop equations. ``tests/test_quantization.py``: a single
       tone of known level for the spur figure.
   * - R17
     - A full transistor settling run would take about 47 minutes a corner.
     - moderate
     - The loop bench splits into a settling run on a fitted behavioural ring and divider and a
       transistor run started in lock.
     - The loop bench runs split, its settling run and step run side by side, and its CPU time
       a corner is recorded in the README.
   * - Q1
     - A band chosen at start-up may not hold the target after temperature or supply move
       across their range, because the ring drifts at a fixed code and the chosen band can sit
       a few percent from its edge.
     - serious
     - Bands spaced so that every target keeps a margin to the ends of the band that band
       search keeps for it, larger than the ring's drift at a fixed code.
     - vco bench prints hold_margin_pct at every corner (the least distance, over 4.0 to
       7.0 GHz, from a target to the ends inside the pump's window of the band that band search
       keeps for it, chosen by the band's frequency at the preset voltage), and its drift run
       (``python3 benches/vco.py drift``) gives the drift at a fixed code over -40 to 125 C and
       0.665 to 0.735 V. Logic bench case ``q1_drift`` calibrates with the ring at one end of
       that drift, moves it to the other after lock at 4.0 and 7.0 GHz, and lock holds. With the
       resized bias core and the band bank's pull-ups the drift is -2.96 to +3.09 % (``make
       vco-drift``, tt models, schematic), and the case now uses those ends (it used -1.3 and
       +2.5 % before); it passes (``make logic``, RTL around the loop model). The hold margin
       in the vco bench is 6.82, 3.63 and 7.22 % at tt, ss and ff (schematic, CI run of
       70494d1), above the drift at every corner.
   * - Q2
     - Trim starts before C1 has settled, so at ss and 7.0 GHz a residual phase error of some
       90 ps adds to the first probe and gives no crossing or a late one.
     - serious
     - Settle before trim until the remaining phase error is under about 5 ps, and run cold
       start at ss and 7.0 GHz.
     - The settling wait is 650 cycles: 1.25 times the longest settling to within 5 ps of the
       settled phase error over cold starts at tt, ss and ff (518 cycles, ss integer 5.0 GHz,
       ``make calibrate`` on the plant files of 7314327; design failure "Settling wait judged
       from zero phase error"). The model bench
       prints the phase error before the first probe of every cold start; logic bench case
       ``q2_settle`` at 7.0 GHz at tt and ss.

   * - S1
     - A transistor run accepted as in lock on a loose check carries a frequency residual, and at
       3e-4 a perfect model misses the undershoot by 37 %.
     - serious
     - The start voltage is found on the transistor loop by short free-running passes until the
       divider is within 20 ppm.
     - The loop bench's start search and its check of the residual, the first reference edge
       (within 5 ps) and vctrl at the enable. ``tests/test_agreement.py`` rejects a residual of
       3e-4 measured from synthetic free-running edges and passes 1.5e-5. In the model a 3e-4
       residual moved the undershoot by 15 to 100 %, not the 37 % of the review, which the 20 ppm
       limit still covers. At ss the residual of the free passes held only for their first
       cycles, because the ring drifted from its operating-point start while the off band
       groups' switch nodes floated, and the step response decayed to an offset without crossing
       zero. With a pull-up on each of those nodes the ring settles within 41 ppm 12 ns after
       its operating point, and the first pass reads its residual after 16 ns (design failure
       "Ring drifts from its operating-point start at ss"); later passes and the step run start
       from the end state of the pass before ("Loop bench", Runs). The loop bench at ss on that revision
       (``signoff sim ... loop --corner ss``, schematic, outside CI) found the start in two
       passes (+3.85 ppm), and step_error_pct is 16.33 (zero crossing 110.9 ns against the
       model's 105.7 ns, undershoot 0.120 against 0.144).
   * - S2
     - At ss a target 9 % from its band's middle needed 4.2 us to settle to 5 ps before trim,
       and the sampler gives only a sign.
     - serious
     - A counted settling wait from the model's worst corner and offset, and a faster tail.
     - The zero moved to fc/4 (L1). The wait comes from ``make calibrate`` (Q2). The model bench
       runs each corner's worst-offset target among its cold starts; ``make coldstart``.
   * - S3
     - A time-out from the loop's closing made every cold start time out, and counting slips
       from closing read the first acquisition's slips as loss of lock.
     - serious
     - The count difference starts at zero and the time-out starts when the modulator is
       switched in.
     - Logic bench case ``s3_slips`` (at least four slips in the first acquisition, then lock)
       and the cocotb unit case ``lock_after_slips``. The ring is made slow where the loop
       closes, by the first of 0.90 to 0.80 of the target (steps of 0.02) that slips four cycles
       or more: on the plant files of the revision with the band bank's pull-ups, 0.90 slipped
       three and the case failed; 0.88 slips five (net -3) and locks at 7.86 us (``make logic``
       on that revision: the logic's RTL around the loop model with the tt plant file).
   * - S4
     - The planned CI benches summed to about 285 CPU-minutes.
     - serious
     - A CPU table a bench, pump currents by .dc, sweeps that no row needs as make targets,
       faults aimed at short benches.
     - README's CPU table a bench and corner, and CI's wall and CPU time. The model bench takes
       pump currents from .dc sweeps and runs its detector transient in 1.2 ns cycles. The loop
       bench runs its settling and step runs side by side. The divider's highest-input sweep is a
       make target. CI is still above its CPU aim (pending list).
   * - S5
     - At k_trim 0 both probes lengthen, so offsets add, and one target count trimmed 4.0 GHz
       to 3.05 to 3.25 MHz at ff with a 10 ps offset.
     - moderate
     - A target count of its own for k_trim 0.
     - TRIM_TARGET[15:8] is fitted on the k_trim 0 runs alone (``make calibrate``). The model
       bench's bandwidth rows include 4.0 GHz with the sampler +10 and -10 ps off at every
       corner.
   * - L1
     - With the measured ring gain the first filter gave about 6.5 MHz at trim code 6, and 4.2
       MHz needed code 0.3 to 3.7 of 0 to 31.
     - serious
     - Filter scaled down in impedance, zero raised to fc/4 and pole moved out: R1 = R3 = 1.0
       kohm, C1 = 240 pF, C2 = 8 pF, C3 = 2.4 pF; the pump keeps 8 fixed units (design failure
       "Loop gain of the first filter with the measured ring").
     - The model bench prints the small-signal code for 4.2 MHz of every cold start (10 to 21
       over the corners), and its bandwidth, margin and cold-start rows. The loop bench settles
       at the small-signal code for 6.0 GHz from its own ring fit and pump sweep.

Review of the first loop
------------------------

The first transistor loop was reviewed once it had landed, with its own runs. These findings
changed circuits and benches.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The ring's fixed current was copied from the shared, unfiltered nbias line, which the
       pump's mirrors and trim switches also load. The ring moved 34.7 GHz/V from nbias against
       7.4 GHz/V from vctrl, and the noise of nbias alone would have given about 18 ps rms.
     - serious
     - qs_ringbias: pbias units copied into the ring's own diode, a filter (500 kohm and 2 pF
       at first, 10 Mohm and 12 pF behind 64 units since T1), and a switch that bypasses the
       resistor while preset is high.
     - vco bench: rbias settled 110, 163 and 70 ns after pd falls (tt, ss, ff; 86, 120 and
       55 ns since T1), the ring's gain
       from rbias is 30.9, 23.3 and 38.4 GHz/V beside 7.79, 7.01 and 8.51 GHz/V from vctrl,
       and opening the bypass moves the ring by 0.22 MHz at most. The spur bench takes the
       ripple on rbias with its own gain (design failure "Ring bias shared with the pump").
   * - F2
     - The beta multiplier dropped 36 to 62 mV across its resistor and the mirrors sat near
       24/V of gm/ID, so 15 mV offsets moved the reference and pump currents by tens of percent
       (up to 165 % between up and down at ff).
     - serious
     - Bias core, pump units and the ring's control copy sized from the tables at 12/V or less
       at tt, as x3 stacks. Each array of identical stacks is one instance with a multiplier m,
       and the mismatch decks give it the offset of m devices in parallel (15 mV over the
       square root of m).
     - pump bench (`make pump` on 57f9940, outside CI, schematic) over eight seeds: core current
       -10.8 to +8.6 % (tt), -3.3 to +3.1 % (ss) and -15.6 to +12.6 % (ff), up and down within
       10.4 % (tt), 6.2 % (ss) and 14.8 % (ff). vco bench: band floor and ceiling from eight
       seeds at every corner.
   * - F3
     - The correction row judged only the pump's charge, so a ring whose frequency falls as
       vctrl rises passed.
     - serious
     - The phase error must move toward zero in every judged cycle, and each cycle's charge must
       follow the pump current times the error within a factor of two.
     - ``tests/test_loopmeasure.py``: a wrong-sense ring on synthetic edges gives ten wrong
       cycles, the right one none.
   * - F4
     - The settling run ended while the phase error still ramped, and took its window from
       paired edges.
     - moderate
     - Start from an operating point, judge the last 16 reference edges by index, run until two
       16-cycle windows agree within 1 ps.
     - loop bench (settle_length_ns, settle_shift_ps) and ``tests/test_loop_bench.py``. The dip
       at the enable came from the behavioural divider, not the pump (design failure "Settling
       run pulls the wrong way at its start").
   * - F5
     - The transistor run was never shown to start in lock, and at ss it did not.
     - serious
     - Start search on the transistor loop itself (S1).
     - See S1.
   * - F6
     - The vco bench's control window was a fixed 0.20 to 0.50 V, and nothing checked that
       frequency rises with band code.
     - moderate
     - Window from the pump's .dc at code 16 at that corner, lock voltages checked inside it,
       band order checked.
     - vco bench exits non-zero on either, ``tests/test_vco.py``.
   * - F7
     - The dump buffer's 10 uA tails could not carry the worst seed's mismatch, and the preset
       switch leaked about 71 nA into C1 at ss.
     - moderate
     - Tails of 80 uA, preset devices stacked with their middle node held at the dump voltage.
     - pump bench (`make pump` on 57f9940): leakage 2.3 nA at ss, preset 159 ohm. The dump node
       still sits up to 145 mV from the output with one side held on (pending list).
   * - F8
     - The divider bench drove its input with edges two to four times faster than the ring's.
     - moderate
     - A copy of ring stage 1 at its band load drives the prescaler.
     - divider bench prints the copy's slew beside the ring's (within 10 %).
   * - F9
     - The peak-to-peak and ppm tests used monotonic ramps, and the cycle slicing was untested.
     - moderate
     - Sequences with their extremes mid-window, slicing with a missing divider edge.
     - ``tests/test_loopmeasure.py``.
   * - F10
     - Band search aimed at the target alone, so a target just above the boundary between two
       bands kept the upper band while trim ran up to 5 % lower, at the integer ratio nearest
       the target. At ss, with the resized pump's window starting at 0.199 V, 5.22 GHz kept
       band 6 and trimmed at 5.0 GHz below that band's window: code 22, 6.20 MHz
       (bandwidth_high failed in CI).
     - serious
     - Band search aims half way between the target and the trim ratio, so the kept band holds
       both (qs_bandsearch).
     - cocotb band search case where the target alone is nearer the other band; the model
       bench's worst target follows the rule; ``make coldstart``: 153 runs, 0 missed,
       3.63 to 5.05 MHz on this revision's plant files (design failure "Trim lands high at ss after the pump was resized").
   * - T1
     - The ring's fixed share comes through a 500 kohm, 2 pF filter with its corner near
       160 kHz, and the ring is about 30 GHz/V sensitive to that line, four times its vctrl
       gain. The resistor's 91 nV/rtHz reaches the ring where the loop suppresses ring noise
       least, and two estimates made outside the project put it at 5.5 to 5.9 ps rms at tt,
       above the whole 5 ps integer row.
     - serious
     - A ring bias filter with ten times less noise density from 0.1 to 5 MHz (more
       capacitance, or less resistance and more capacitance), a precharge that keeps the bias
       line inside its 200 ns budget, and less of the ring's current taken from this line.
       Built as 10 Mohm and 12 pF (corner near 1.3 kHz) behind one copy and diode pair of 64
       units, which alone charges the line through the bypass, so the same pair sets the level
       during and after preset (design failure "Ring bias precharge too weak for the larger
       filter" has the two attempts before it). The ring still takes its fixed share from this
       line (its gain there is about four times its vctrl gain).
     - ``make budget`` and the model bench give the ring bias line as a source of its own:
       0.24 / 0.20 / 0.32 ps rms at tt / ss / ff (estimate, make budget on 4eabe5e), against
       2.27 / 1.47 / 3.39 ps in a closed-form check on the 500 kohm, 2 pF line. The line's
       density is 10 to 18 times lower at 100 kHz and 26 to 27 times lower at 1 and 5 MHz
       (``benches/bias_noise.py``), and the vco bench's rbias settles in 86 / 120 / 55 ns
       (153 ns at ss and -40 C) of the 200 ns bias wait.
   * - T2
     - The ring's control mirrors run at 9 to 11 /V of gm/ID and each tail copies them six
       times. Their thermal noise alone is worth about 23 nV/rtHz on vctrl, 3.8 to 4.4 ps rms at
       tt by two estimates, and 7.2 to 7.4 ps with T1.
     - serious
     - Less noise per unit of current in the control path (lower gm/ID, a smaller copy ratio
       with more reference current, or degeneration) and a bias-line gain below about twice the
       vctrl gain. The oscillator's share of the budget holds the bias line and the mirrors.
     - ``make budget`` gives the control mirrors as a source of their own: 4.53 ps rms at tt
       with a copy ratio of six (first budget run), 2.60 / 2.84 / 2.38 ps at tt / ss / ff with
       the whole control path at three times its current and a copy ratio of two (make budget
       on 4eabe5e, estimate). jitter_integer is met (3.44 / 4.06 / 2.97 ps against 5), but the
       oscillator as a whole stays above its 2.5 ps share (3.31 / 3.92 / 2.85 ps), so it stays
       in the pending list. Nbias, the fixed share device, gives about 60 % of the mirrors'
       noise.
   * - T3
     - The spur row's margin holds only for ideal supplies and no coupling. At 30 GHz/V on a
       2 pF line, 0.1 fF from a rail-to-rail 250 MHz net onto the ring's bias line gives about
       -57 dBc and 1.3 fF reaches -35 dBc. On vctrl 0.1 fF gives about -71 dBc, and 1 mV of
       250 MHz ripple on the ring's supply about -52 dBc.
     - moderate
     - The T1 capacitor (12 against 2 pF) lowers the bias line's coupling by about 16 dB. The
       datasheet says that the spur row leaves out supply ripple and coupling.
     - ``make wireload`` runs the coupling cases (0.1 and 1 fF from ref and from div onto the
       ring's bias line and onto vctrl) and a 1 mV supply ripple case at tt, ss and ff, in
       doc/wireload.rst. The datasheet's section on what the figures exclude gives those
       cases beside the reference spur row.
   * - T4
     - CI took 95 minutes and 447 CPU-minutes on 8 cores, because the loop bench at ff is a
       serial chain of 71 CPU-minutes that sign-off started 15 minutes in, and the budget, the
       flow and four faults were still to come.
     - serious
     - Locked rows listed longest bench first, identical parallel devices drawn as one instance
       with a multiplier, the spur bench's sampler sweep moved to ``make sampler``, ring
       sweeps that hold their bias lines through the operating point, the spur bench's trim
       sweep bracketed, a 56-cycle step run window and the first two passes of the start
       search side by side.
     - README's CPU table: each bench's CPU a corner, CI's wall and CPU time from one run, and
       the projection for the budget, flow and faults. The CI runs of 60a3eb2 and 0fcd9f5
       took 29.0 and 31.0 minutes and 142 and 160 CPU-minutes, with the same figures; the
       pending row ci_budget stays while CI is above its 30-minute aim.
   * - T5
     - model_agreement compares the transistor run with the model fed from the loop bench's
       own ring fit and pump sweep, at one band and code. It checks the model's equations,
       not the band curves that give the bandwidth, margin and cold start rows.
     - minor
     - Both benches take the pump and filter from the same measurement functions. The ring's
       band curve is the remaining difference, and no row judges it.
     - None. Recorded here.
   * - U1
     - The vco bench read the band ends at 0.20 and 0.50 V, but the pump holds vctrl only
       within 0.199 to 0.445 V at ss. Band 7's worst seed gives 7.449 GHz at 0.50 V and
       7.167 GHz at 0.445 V, so band_ceiling's margin at ss was 2.4 %, not 6.4 %, and the
       layout tolerance was read at the same point.
     - serious
     - Every band end is read within both the plan's window and the pump's own window at that
       corner (the band window), including the seeds' single points, the band order and the
       lock voltages (design failure "Band ends read where the pump cannot hold vctrl").
     - vco bench at tt, ss and ff prints ``band_window_low_v`` and ``band_window_high_v`` and
       reads band_floor, band_ceiling and band_overlap there (at ss 7.1645 GHz and 30.21 %,
       signoff sim vco on 77720d5). ``tests/test_vco.py`` checks the windows' overlap in both
       orders and the ends read from a known curve. The wire-load study's tolerance reads the
       same window (band_ceiling at ss fails at +2.5 % of each node's capacitance).
   * - U2
     - At the pump's window, +2.5 % of each ring node's capacitance breaks band_ceiling at ss,
       while an extracted ring runs at 0.45 to 0.8 of its schematic speed. Cfix is 58 % of
       each node.
     - serious
     - Cfix becomes the layout reserve, with every band row held bare and with at least +30 %
       of each node's capacitance at ss.
     - Three band plans were tried (doc/ring_sizing.rst, ``make ring-sizing``). The third,
       at 10/3 of the first current with Cfix 60 fF and steps of about 1.26x, held every band
       row at ss to +33.6 % of each node's measured capacitance (158.0 fF) and met band_floor
       at ff bare (``python3 benches/wireload.py tolerance --corners ss,ff`` on 1a3f354,
       schematic), but moved a dithered word's lock at ss to 0.24 V, where the pump's
       mismatch broke fractional_spur (design failure "Layout reserve moves fractional locks
       to the pump's mismatched end"). The ring kept is the band plan before at 10/3 of its
       sizes, and the reserve stays open. signoff/pending: layout_tolerance.
   * - U3
     - The fractional spur set missed the worst words: 3/8 gives -19.3 / -21.7 / -17.8 dBc at
       tt / ss / ff in the project's own model, against the printed worst of -22.1 dBc. The
       lines are linear, so only the modulator can remove them.
     - serious
     - Mode 2 of FREQ, a dithered MASH 1-1: a 23-stage LFSR adds one LSB to the first
       accumulator, both accumulators two bits wider with the word shifted up (design failure
       "Dithered modulator with four extra bits leaves a wandering skirt"). The spur is taken
       over a scan of words (six fractions, the 5.3 GHz word and four words of a linear
       pre-scan at each corner) with a line detector for the dithered records.
     - Model bench at every corner: frac_spur_dbc on mode 2, frac_spur_plain_dbc on mode 1, each
       word printed in both modes (-42.14 / -36.72 / -42.16 dBc in mode 2 and -19.28 / -20.55 /
       -17.79 dBc in mode 1 at tt / ss / ff, CI run of 50c3cc7; mode 1 stays pending as
       frac_spur_plain). cocotb ``qs_mash`` against ``model/mash.py`` bit for bit in
       both modes. ``tests/test_quantization.py``: the pre-scan's linear line of 3/8 against
       the model's within 0.5 dB.
   * - U4
     - The capacitors are ideal in the specification, but a thin-oxide MOS capacitor leaks.
       Cfilt (12 pF) drawn that way would drop about 110 mV across Rfilt (10 Mohm), and C1
       (240 pF) would draw about 0.22 uA from the loop.
     - moderate
     - Cfilt and C1 are metal capacitors (MOM or MIM), said beside each device and in the
       datasheet with the leakage that a MOS capacitor would bring.
     - ``make moscap`` measures the gate leakage per fF of the kit's thin-oxide flavours at
       0.35 V at every corner (doc/runs/moscap.json, 0.34 to 1.24 pA/fF at tt and 1.05 to
       3.32 pA/fF at ss, schematic); the datasheet's section on what the figures exclude
       gives what the leakiest would do to Cfilt and C1. Comments beside C1 of qs_filter and
       Cfilt of qs_ringbias.
   * - U5
     - The ring's control path draws 0.91 mW at tt, as much as the ring core, and the
       oscillator's share of the integer jitter is 3.31 / 3.92 / 2.85 ps against 2.5 ps.
       Nbias, undegenerated, gives about 60 % of the mirrors' noise.
     - moderate
     - Degenerate Nbias or filter its share, then move the copy ratio back towards six.
     - Three attempts: the copy ratio from 6 to 2, a degenerated fixed share
       (doc/control_path.rst; ``benches/budget.py control`` splits the mirrors by device in a
       few CPU-seconds), and the ring with its control path at 10/3 of their first sizes
       (V5). The mirrors' noise is white near the loop bandwidth, so a ratio back towards six
       makes it worse (4.92 ps at ss at six on the ring before). make budget on the plant
       files of 7314327 (estimate): oscillator 1.82 / 2.15 / 1.59 ps at tt / ss / ff, within
       2.5 ps; mirrors 1.43 / 1.57 / 1.31 ps, above their 1.0 ps; ring bias line 0.24 / 0.20
       / 0.32 ps. The control path draws 10/3 of its current (power in the README).
       signoff/pending: control_mirrors.
   * - V1
     - A dead dither passes every gate: an LFSR cleared with the accumulators or seeded at zero
       sticks at zero and mode 2 becomes mode 1 shifted up; FREQ kept only bit 3 of the mode,
       so a mode-2 write would run integer mode; a mean test within the stated offset passes
       with no dither; a switch from 2 to 1 with frac_en held leaves dither residue.
     - serious
     - The LFSR loads its nonzero seed at reset and at every clear; FREQ stores and reads
       back both mode bits; any change of mode clears the accumulators; the mean is checked
       exactly from the end states; a dithered record of 3/8 and 1/16 must show no line above
       -50 dBc.
     - cocotb ``qs_mash``: RTL against the reference over integer, 2, 1, 2 and the exact mean
       identity, which fails on the planted copy ``tests/faults/mash_dither_zero.patch``
       (``tests/test_mash.py`` does the same on the reference with
       ``tests/faults/mash_model_dither_zero.patch``). Logic bench cases ``dithered_5g3`` and
       ``mode_switches``. ``tests/test_quantization.py``: no line above -50 dBc in 32768-cycle
       dithered records of 3/8 and 1/16 at tt.
   * - V2
     - Judging jitter_fractional on mode 2 only leaves the specification's modulator unjudged,
       and "met or in pending" would let a met binding row go pending.
     - serious
     - jitter_fractional and its stretch row judge the worse of the two modes; fractional_spur
       judges the product's mode (mode 2), and mode 1's worst line stands under its own key in
       signoff/pending while it misses -35 dBc.
     - Model bench at every corner: ``jitter_fractional_plain_ps``,
       ``jitter_fractional_dithered_ps`` and ``jitter_fractional_ps`` (the worse);
       ``frac_spur_plain_dbc``. signoff/pending: frac_spur_plain.
   * - V3
     - A fixed record cannot see low-offset lines (1/65536's line at 3.8 kHz falls in the DC
       bin of 16384 cycles), and records long enough for them break the model bench's time.
     - serious
     - Mode 1 keeps whole-period records; mode 2 takes 32768 cycles judged from 30 kHz to one
       bin below fref/2; at most four pre-scan words a corner; the words with lines under
       30 kHz run in ``make spur-long`` with 2^20 cycles, recorded in doc/budget.rst, misses
       too.
     - ``tests/test_quantization.py``: the detector reads a tone within 0.5 dB at the lowest
       judged offset and one bin below fref/2, finds none in the floor alone, calls no line
       3 dB under its margin, and its scale moves 6 dB for a factor of two. The model bench
       prints ``cpu_prescan_s`` and ``cpu_quantization_s``; ``make spur-long`` in doc/budget.rst.
   * - V4
     - A reserve of +50 % makes the bare bands at ff 1.3 to 1.5 times faster; above 12.8 GHz
       the flow's divider clock no longer times the real clock, above 16 GHz the edge count
       wraps, and a divider past its top input drops edges, so the loop runs away.
     - serious
     - The fastest band that band search can select, with vctrl at the supply, stays 10 %
       under the divider's highest input, the flow's clock and the count's wrap at every
       corner.
     - The vco bench runs every band that band search can keep for 4.0 to 7.0 GHz or visit
       from band 4 at the preset once more with vctrl at the supply, and prints
       ``fastest_select_ghz`` against the least of 90 % of the divider's highest input at that
       corner, the divider clock's constraint and the count's wrap. The flow's clk_div moved
       from 1.25 to 1.1 ns (14.5 GHz of ring), where setup holds with 69 ps (flow bench on
       4b859e1). On the ring kept (vco bench on the circuits of 7314327, schematic, nominal)
       the fastest is 10.86 GHz at tt (band 6), 8.31 GHz at ss (band 7) and 11.86 GHz at ff
       (band 4), against 14.5, 11.7 and 14.5 GHz; the reserve plan tried reached 13.40 GHz at
       ff. ``python3 benches/divider.py counts 13.4`` at ff counts every ratio right
       (doc/divider.rst).
   * - V5
     - The oscillator's share cannot come within 2.5 ps by the control path alone: the ring's
       own devices give 2.60 ps at ss.
     - serious
     - The ring's sizing holds its own devices within 2.0 ps at ss, and the mirrors and bias
       line within 1.0 ps each.
     - The ring's stages, bank, Cfix and control path at 10/3 of their first sizes on the
       band plan before (doc/ring_sizing.rst): the ring's own devices give 1.06 / 1.41 /
       0.79 ps (make budget on the plant files of 7314327, estimate), within 2.0 ps. The
       mirrors stay at 1.43 / 1.57 / 1.31 ps against 1.0 ps (U5).
   * - V6
     - About 27 fF of each ring node at ss is device capacitance in the models, not in the
       deck, so a reserve taken as a fraction of the deck's capacitors is a few fF.
     - serious
     - The reserve is a fraction of each node's measured capacitance, device capacitance
       included; a base without it fails a unit test.
     - The tolerance study measures each node at band 7 at the top of the band window from
       the frequency shift of 5 fF on every node, devices included, and adds the same farads
       on every band. ``tests/test_wireload.py`` checks the added capacitance against the
       stated share of the measured node, and fails on the planted copy
       ``tests/faults/tolerance_deck_base.patch``, whose base is the deck's capacitors alone.
