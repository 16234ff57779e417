Design review findings
======================

The plan was reviewed before design by reviewers who saw only the requirements and the plan.
Each finding below came with a failing case, and the plan was changed before any circuit was
drawn. The last column names the test or run that now covers the finding, or says which part
will carry it when that part is built. A later review of the plan added Q1 and Q2.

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
     - Not built yet: the loop model, with a unit test on a second-order loop of damping 0.707
       whose -3 dB point (2.06 wn) and crossover (1.55 wn) differ. The filter values are in
       qs_filter.
   * - R2
     - At ss both R and C move +20%, so time constants move 1.44x while trim only restores
       gain. The first filter kept 47 to 52 deg, below the 50 deg limit.
     - serious
     - Filter re-spaced (zero near fc/7, pole near 7 fc, third pole near 18 fc), 61 to 67 deg
       after trim over the passives' spread.
     - Not built yet: model sweep of every band and ratio at ss and ff with the trim code moved
       by one, and a unit test of the margin against an analytic third-order loop.
   * - R3
     - The first band table reached only 4.05 GHz at ff and 7.02 GHz at ss, and its binary
       bank overlapped by 9.8%.
     - serious
     - Bands planned from the corners: floor 3.8 GHz or less at ff, ceiling 7.35 GHz or more
       at ss, 25% least overlap, bank weights from the measured spread.
     - vco bench at tt, ss and ff (band_floor, band_ceiling, band_overlap, and each band's ends).
       The crossings and the mismatch seeds on the end bands are not built yet.
   * - R4
     - Trimming at the ratio nearest the band centre gave hops of 600 to 900 MHz that slipped
       cycles, and band search repeated forever.
     - serious
     - Trim at the integer ratio nearest the target (a hop of 250 MHz at most). Lock is judged
       only once the modulator is in.
     - Not built yet: model cold start from 4.5 to 7.0 GHz in 50 MHz steps at each corner, and
       the logic bench case at 5.6 GHz.
   * - R5
     - A 7.0 GHz target could trim at k = 7, whose lengthening probe needs k = 8, and a wrapped
       k = 0 steps the phase the wrong way.
     - serious
     - Trim at the target's own ratio, k_trim at most 6.
     - divider bench runs a 6, 7, 6 sequence at 8.0 GHz. The logic bench case is not built yet.
   * - R6
     - A sampler in synthesised logic sees ref and div tens of ps apart, which trimmed the
       bandwidth to 2.4 MHz or ended in cal_error. A settled loop never toggles a sampler, so a
       toggle-based lock never passed.
     - serious
     - qs_sampler, a transistor flop on the detector's own nets. Each trim measurement averages
       a lengthening and a shortening probe, and lock is judged by counts.
     - qs_sampler is in the transistor loop. The pump bench (``make pump``, outside sign-off)
       prints its offset from the pump's zero-charge point: -5.3 ps at tt, -9.0 ps at ss and
       -1.1 ps at ff. The spur bench that prints it at every corner and mismatch seed is not
       built yet.
   * - R7
     - Counts over 64 cycles resolve 1.56%, so a railed loop 1.25% off never locked and never
       raised cal_error, and a 0.5% shortfall was declared locked.
     - serious
     - Running count difference from the loop's closing, lock after 256 cycles within one count,
       loss of lock at two, a retry and then cal_error.
     - Not built yet: logic bench cases with the band floor 0.5% and 1.25% above a 4.0 GHz
       target, and a 1% slowdown after lock.
   * - R8
     - Probes 80 cycles apart let one step's tail move the next crossing by 5% of bandwidth.
     - serious
     - Probes 150 cycles apart, four probes in all.
     - Not built yet: model cold start printing the bandwidth error after each measurement.
   * - R9
     - In lock the ref and div edges coincide, so a ref-wide request could change zero, one or
       two divide cycles.
     - serious
     - Toggle synchroniser into the divider domain, one changed cycle per request, the target
       count from the model running the RTL's sequence.
     - Not built yet: logic bench assertion of exactly one changed cycle per request.
   * - R10
     - A control device driven straight from vctrl put each band's mid-window frequency only
       1.09 to 1.22x above its floor, and the gain moved 0.4 to 2.1x across the window.
     - serious
     - Linearized control path. Each band's mid-window frequency within 5% of the geometric
       mean of its ends.
     - vco bench prints each band's shape and its gain at three points across the window.
   * - R11
     - Ten transistor cycles end before the first zero crossing, so a largest-gap comparison
       passed a model whose crossover was 30% off.
     - serious
     - A 60-cycle transistor run after a one-prescaler-period step, compared on the first
       zero-crossing time and the undershoot.
     - The loop bench's transistor run is started in lock with that step. The comparison with
       the model and its unit tests (twice the loop gain, a swapped sign) are not built yet.
   * - R12
     - A weak preset left vctrl about 11% low at the first count and flipped the first band
       decision.
     - moderate
     - Preset of 200 ohm or less on the C1 node, and a first wait of 48 cycles.
     - The preset switch in qs_pump reaches the C1 node through the filter's c1 port. The model
       and logic bench cold starts are not built yet.
   * - R13
     - The timing of k from the logic to the divider's strobe was checked nowhere.
     - moderate
     - The flow times k against the divider clock, and the divider bench drives k at the
       logic's earliest and latest output times.
     - divider bench (modulator sequence with k at the earliest and latest times). The flow's
       slack rows are not built yet.
   * - R14
     - The divider clock runs near 560 MHz during band search at ff, and counts reach 146.
     - minor
     - Divider clock constrained at 1.25 ns, counters of 8 bits or more.
     - Not built yet: the flow's slack rows.
   * - R15
     - Band search visits up to about 9 GHz at ff, beyond the 8.0 GHz divider bench.
     - minor
     - Binary search from the middle code, and the divider bench finds its highest working
       input.
     - divider bench prints max_input_ghz at every corner. The band-search side is not built
       yet.
   * - R16
     - The first filter's figures and the quantization and filter noise budgets were restated
       wrongly. No row failed.
     - minor
     - Budgets restated (3.2 ps integer, 6 ps fractional).
     - Not built yet: unit test of the jitter budget against a white quantization input of
       known integral.
   * - R17
     - A full transistor settling run would take about 47 minutes a corner.
     - moderate
     - The loop bench splits into a settling run on a fitted behavioural ring and divider and a
       transistor run started in lock.
     - The loop bench runs split, and its CPU time a corner is recorded in the README.
   * - Q1
     - A band chosen at start-up may not hold the target after temperature or supply move
       across their range, because the ring drifts at a fixed code and the chosen band can sit
       a few percent from its edge.
     - serious
     - Bands spaced so that every target keeps a margin to the ends of the band that band
       search keeps for it, larger than the ring's drift at a fixed code.
     - vco bench prints hold_margin_pct at every corner (the least distance, over 4.0 to
       7.0 GHz, from a target to the ends of its nearest-mid band), and its drift run
       (``python3 benches/vco.py drift``) gives the drift at a fixed code over -40 to 125 C and
       0.665 to 0.735 V. The model case that calibrates at one end and moves to the other is
       not built yet.
   * - Q2
     - Trim starts before C1 has settled, so at ss and 7.0 GHz a residual phase error of some
       90 ps adds to the first probe and gives no crossing or a late one.
     - serious
     - Settle before trim until the remaining phase error is under about 5 ps, and run cold
       start at ss and 7.0 GHz.
     - Not built yet: the sequencer and the model's cold start.
