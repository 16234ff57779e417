# quollsynth

quollsynth is a fractional-N frequency synthesizer IP that clocks a system on chip at 4.0 to
7.0 GHz from a 250 MHz reference. It is built on the ASAP7 FinFET models at 0.7 V and is a
pre-layout design. A three-stage current-starved ring with a 3-bit capacitor band bank is
steered by a charge pump and a third-order passive filter. The feedback path is the
resynchronized multimodulus divider of Chen and Wu ("A 2-V, 1.8-GHz BJT Phase-Locked Loop",
Section IV): a TSPC divide-by-two prescaler, three divide-by-2/3 cells whose word is loaded only
at the end of each divide cycle, and a flop clocked by the prescaler that retimes the output, so
the output edge does not move with the divide word. A second-order MASH 1-1 modulator clocked by
the divider output moves the word for fractional ratios.

```
                 up,dn           icp            vctrl            osc
 ref ──> [ qs_pfd ] ──> [ qs_pump ] ──> [ qs_filter ] ──> [ qs_vco ] ──┬──> [ qs_buffer ] ──> clk_out (20 fF)
   │         ^            ^ trim t0..t4                     ^ b0..b2    │
   │         │ div        │ preset, en                      │           v
   │    [ qs_resync ] <── [ qs_div23 x3 ] <── [ qs_prescaler ÷2 ] <─────┘
   │         │ (clocked by the prescaler)    ^ k0..k2, loaded at the end of each divide cycle
   └──> [ qs_sampler ] ── early ──> [ qs_logic ] ──> band, trim, en, preset, k
        [ qs_bias: beta multiplier ] ──> pump; [ qs_ringbias: filtered copy ] ──> oscillator
```

The divide ratio is N = 16 + 2k for k = 0 to 7. Integer mode uses k = 0 to 6 (4.0 to 7.0 GHz
in 500 MHz steps). In fractional mode the modulator adds -1 to +2 to an integer part of 1 to 5.

The start-up logic (`qs_logic`, SystemVerilog, doc/logic.rst) picks the band by counting the
divider against the reference (aiming half way between the target and the integer ratio at
which it trims, so that the band holds both), closes the loop, trims the pump current in closed loop for
4.2 MHz of bandwidth from the loop's own response to one-cycle phase steps, switches the
modulator in and watches lock. The edge-by-edge loop model (doc/model.rst) takes its figures
from transistor runs of the blocks at each corner and runs with that RTL in Icarus.

## Set-up and use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the modulator for ngspice and runs the loop bench at the typical corner, 6.0 GHz integer (`make loop CORNER=ss RATIO=24` for another corner or ratio) |
| `make check` | installs, builds everything from source, runs the unit tests and then `signoff run signoff/quollsynth.toml` whole (this is what `.ci/run` calls) |

`make model FREQ=5.3e9` runs one fractional cold start of the logic around the loop model at tt,
from the committed block figures of tt (tests/cases/plant_tt.json), and prints band, trim code,
bandwidth, margin and lock time.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45,
Icarus Verilog, Verilator and the ASAP7 kit under `$PDK_ROOT`. The last line of `signoff run`
gives its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of unmet rows and unbuilt parts, which CI
prints.

Other targets:

| target | what it does |
|---|---|
| `make tables` | gm/ID and delay tables at each corner, into build/tables/ |
| `make vco`, `make divider`, `make pump`, `make spur` | one block bench at `CORNER` |
| `make divider-highest` | the divider's highest working input at `CORNER` (not in sign-off) |
| `make crossings` | each block's shortest bench at the four crossings of the corners, two at a time, into doc/crossings.rst (`python3 benches/crossings.py --workers 4` runs four at a time: about an hour of wall time on this 8-core machine, run of 5103efa) |
| `make model-bench` | the model bench at `CORNER`, block runs included |
| `make logic` | the logic bench: reset test and the cases around the model's plant at tt |
| `make plant` | block figures at tt, ss and ff into tests/cases (about 4 minutes of CPU a corner) |
| `make calibrate` | the logic's trim target and settling wait from cold starts at every corner |
| `make coldstart` | cold starts from 4.5 to 7.0 GHz in 50 MHz steps at every corner, into doc/coldstart.rst |
| `make sampler` | the sampler's switch point going up and down against the pump's zero-charge point, eight seeds at tt, ss, ff and ff 125 C 0.665 V, into doc/sampler.rst (design review R6; about 40 CPU-minutes, not in sign-off) |
| `make budget` | the jitter estimate by source at tt, ss and ff from the committed plant files, into doc/budget.rst and doc/phase_noise_tt.png (about 8 CPU-minutes a corner, not in sign-off; the model bench prints the same rows at its own trimmed points) |
| `make wireload` | the wire-load study: the vco, divider, spur, model and loop benches at every corner with cwire at 0.15 and 0.30 fF, the ring's layout tolerance and the coupling cases, into doc/wireload.rst (about 6 CPU-hours, not in sign-off) |
| `make test` | unit tests only |

`make datasheet` is not built yet and stops with an error.

## Results

Every figure below is from a schematic-level ngspice run on the ASAP7 models, at the corner
named (tt 0.70 V 25 C, ss 0.665 V 125 C with passives +20%, ff 0.735 V -40 C with passives
-20%). Nothing is extracted, because no analog layout is drawn on ASAP7. None of it is signed
off: `signoff run` ends in SIGNOFF OPEN on this revision, because the jitter and flow rows are
not built yet; `signoff/pending` lists these and everything else still open.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| band_floor (GHz) | at most 4.0 | 2.3728 | 1.5223 | 3.8264 | vco bench, worst of nominal and eight seeds |
| band_ceiling (GHz) | at least 7.0 | 10.3787 | 7.3510 | 14.5755 | vco bench, worst of nominal and eight seeds |
| band_overlap (%) | at least 20 | 49.93 | 41.38 | 57.30 | vco bench |
| divide_ratio (wrong periods) | 0 | 0 | 0 | 0 | divider bench, 8.0 GHz input from a ring stage copy |
| divider_edge (ps p-p) | at most 2 | 0.074 | 0.122 | 0.050 | divider bench, modulator sequence |
| reference_spur (dBc) | at most -35 | -105.05 | -107.79 | -100.02 | spur bench, worst of eight seeds |
| lock phase (ps p-p, last 16 cycles) | at most 5 | 0.518 | 0.619 | 0.233 | loop bench, settling run |
| lock frequency (ppm) | at most 100 | 8.39 | 10.40 | 3.72 | loop bench, settling run |
| lock count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, step run |
| lock correction (wrong cycles) | 0 | 0 | 0 | 0 | loop bench, step run |
| power (mW) | at most 12 | 1.655 | 1.221 | 2.215 | loop bench, step run |
| model_agreement (%) | at most 20 | 12.37 | 16.05 | 6.97 | loop bench, step run against the model |
| bandwidth_low (MHz) | at least 3.0 | 4.228 | 3.896 | 3.738 | model bench |
| bandwidth_high (MHz) | at most 5.5 | 4.680 | 4.868 | 4.283 | model bench |
| phase_margin (deg) | at least 50 | 64.32 | 62.44 | 60.69 | model bench |
| cold_start (us) | at most 10 | 7.368 | 7.864 | 7.120 | model bench |
| logic_bench (failed cases) | 0 | 0 | | | logic bench, 20 cases |
| logic_reset (unknown bits) | 0 | 0 | | | logic bench, reset test |

The table comes from the CI run of `signoff run signoff/quollsynth.toml` (.ci/run on a clean
clone of 60a3eb2 with an empty HOME). The CI run of 0fcd9f5 (the same, on the commit that moved
the ring's band search into one helper, benches/ring.py, and the documents after 60a3eb2) gave
every one of the 52 figures to the last printed digit.

doc/rows_before_after.rst sets every row of that run beside the CI run of 7f80e25, before the
arrays of the bias core, ring bias, pump and control path were drawn as single instances with a
multiplier (doc/multiplier.rst). The figures that moved did so for two reasons. The logic's trim
target and settling wait were calibrated again on the new plant files (0x4042 and 675 cycles,
from 0x4143 and 800), which moved the model bench's lowest bandwidth at tt and ff, the margin at
ff and every cold start (by 0.5 us, the shorter wait). On the new circuits with the old values
the model bench gave the old rows (4.050 / 4.680 MHz, 64.31 deg, 7.864 us at tt and 3.650 /
4.283 MHz, 60.37 deg, 7.620 us at ff, model bench on 75dfa5b outside CI). The settling run's
frequency error moved by 0.62, -0.29 and 0.03 ppm (tt, ss, ff), 2.5 fs a cycle at most, which the
run's tolerances do not resolve; on the old circuits the present loop bench gave the old figures
to the last digit (loop bench on 0879daf and efcc2b5 outside CI). The seed rows (band_floor,
band_ceiling, reference_spur) draw new offsets, because an instance with m gets the offset of m
devices in parallel, and each is met.

The settling run holds the ring and divider as an XSPICE oscillator fitted to the transistor
ring at that corner, and the step run has the whole loop on transistors with the modulator in
d_cosim (doc/loop.rst); both hold the pump at the small-signal code for 4.2 MHz at 6.0 GHz
(14, 15 and 15 at tt, ss and ff). The step run is 56 reference cycles long; its undershoot
peaked at cycles 50, 50 and 49 (the model's at 49, 50 and 47), and the bench fails when either
peaks within three cycles of the window's end. Power is the mean of the main supply over the
stepped part of the step run, and only the typical corner is a row of the specification. The
model rows come from cold starts of the logic's RTL around the loop model, whose block figures
the model bench measures on transistors at that corner; they are schematic figures through the
model. The logic bench runs at tt only, around the committed tt block figures.

Other figures:

- The ring's gain near 6 GHz is 7.68 GHz/V from vctrl and 30.17 GHz/V from its own bias line at
  tt (6.61 and 22.11 at ss, 8.39 and 37.92 at ff; spur bench, CI). The line settles 110, 163 and
  70 ns after pd falls (vco bench, CI). The pump's window at code 16 is 0.168 to 0.523 V (tt),
  0.199 to 0.445 V (ss) and 0.138 to 0.598 V (ff), and every lock voltage from 4.0 to 7.0 GHz
  lies inside it (vco bench, CI).
- The ring drifts by -2.96 to +3.09 % at a fixed code over -40 to 125 C and 0.665 to 0.735 V
  (`make vco-drift` on 93e50a6, tt models, band 4 at 0.35 V, schematic; not run again on the
  arrays with m). Every target from 4.0 to 7.0 GHz sits at least 6.82 % (tt), 3.63 % (ss) and
  7.22 % (ff) inside the ends, within the pump's window, of the band that band search keeps for
  it (vco bench, CI; the band is the one whose frequency at the preset voltage is nearest half
  way between the target and its trim ratio, as band search chooses it). Logic bench case
  q1_drift moves the ring over that whole drift after lock at 4.0 and 7.0 GHz, and lock holds.
- Pump bench over eight seeds at code 16 (`make pump` at each corner on 57f9940, outside CI,
  schematic, buffered sampler and arrays with m): the core current moves -10.8 to +8.6 % (tt),
  -3.3 to +3.1 % (ss) and -15.6 to +12.6 % (ff); up and down differ by 10.4 % at most (tt),
  6.2 % (ss) and 14.8 % (ff); the preset switch leaks 2.3 nA into C1 at ss. The nominal sampler
  sits +2.20 ps (tt), -0.13 ps (ss) and +3.87 ps (ff) from the zero-charge point.
- Design review R6 (`make sampler` on c8eeea2, outside CI, schematic, doc/sampler.rst): over the
  spur bench's eight seeds the sampler's offset from the zero-charge point is at worst -7.87 ps
  (tt), -9.87 ps (ss), +8.47 ps (ff) and -9.85 ps at ff transistors with 125 C and 0.665 V,
  inside R6's 10 ps but within 0.15 ps of it at ss and at that crossing. No seed showed
  hysteresis at the 1 ps step. The spur's spread over the eight seeds is 20.92 dB (tt),
  27.77 dB (ss) and 23.40 dB (ff) (spur bench, CI).
- Model bench (CI): the fastest band that band search visits is 8.32 GHz (tt), 6.66 GHz (ss)
  and 8.66 GHz (ff), against the divider's highest working input of at least 12.0 GHz at every
  corner (`make divider-highest`, before the arrays with m). The worst-offset target is 5.24 GHz
  at tt and ss (band 3, code 16, 4.23 MHz; band 5, code 16, 3.90 MHz) and 6.66 GHz at ff
  (band 3, code 14, 3.80 MHz).
- Crossings (`python3 benches/crossings.py --workers 4` on 5103efa, before the arrays with m,
  outside CI, schematic; doc/crossings.rst): every block's shortest bench ran at all four
  crossings, none failed and every row was met. ss -40 C / ff 125 C 0.665 V / ff with passives
  +20 % / ss with passives -20 %: vco floor 1.68 / 3.44 / 2.17 / 2.46 GHz, ceiling 8.00 / 13.53 /
  9.44 / 10.18 GHz, overlap 40.8 / 49.6 / 51.1 / 45.9 %, hold margin 2.87 / 3.02 / 7.14 / 2.67 %,
  no lock voltage outside the pump's window; divider 0 wrong periods, edge 0.066 / 0.083 / 0.048
  / 0.121 ps; bias start-up 116 / 40 / 67 / 45 ns against the 200 ns wait; settling run 0.732 /
  0.267 / 0.808 / 0.152 ps and 11.98 / 4.31 / 13.67 / 2.59 ppm. The crossings were not run
  again on the arrays with m.
- `make calibrate` on the plant files of ccc4582 (model, from schematic block figures) gives
  the trim targets 0x42 (k_trim 1 to 6) and 0x40 (k_trim 0) and a wait of 675 cycles (1.25 times
  526, ss at 5.0 GHz integer), now the logic's reset values. It first stopped twice, on a fit
  and on a settling criterion judged from zero phase error (design failure note "Settling wait
  judged from zero phase error").
- `make coldstart` (the plant files of ccc4582 and those reset values; RTL around the model):
  153 cold starts from 4.5 to 7.0 GHz, none missed; the longest lock was 7.95 us, and the
  trimmed bandwidth ran from 3.71 to 5.00 MHz (doc/coldstart.rst).

## CI time

CPU seconds a corner, from the CI run of 0fcd9f5 with one ngspice thread a run. Sign-off runs
several benches at once (eight runs at one time in the run of 60a3eb2), and the loop bench runs up to three processes
of its own, so the machine is loaded above its 8 cores for the first ten minutes (a load average
near 14 in the run of 60a3eb2) and the figures include waiting. The run of 60a3eb2, on the same
circuits and benches, took less CPU in most benches; its figure is in brackets where the two
differ by more than 10 %.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (nominal sweep, window, preset, bias line, eight seeds on the end bands) | 193 (159) | 182 (163) | 169 (153) |
| divider (two runs in parallel) | 236 | 224 | 228 |
| spur (ring fit and gains, bracketed pump sweep, eight seeds two at a time, 22-cycle sweep and dwell) | 435 (355) | 427 (355) | 617 (509) |
| loop: band search and fit, beside the pump sweeps and the detector's clearing run | 87 (79) | 81 (72) | 114 (102) |
| loop: start search (first two passes side by side, 28 ns, then 16 ns from the nearest end state) | 436 (361), 3 passes | 655 (541), 3 | 505 (409), 3 |
| loop: settling run | 401 (336) | 406 (343) | 399 (343) |
| loop: 56-cycle step run | 864 | 769 | 1004 |
| loop: whole bench | 1797 (1619) | 1920 (1716) | 2030 |
| model: block runs and 13 cold starts | 274 | 278 | 358 (280) |
| logic (no corners: 20 cases and the reset test) | 64 | | |

The CI run of 0fcd9f5 (`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME,
nothing else of this project running, this 8-core machine) took 31.0 minutes of wall time
(1862 s) and 160 CPU-minutes (9512 s user, 65 s system), with 811 unit tests and the sign-off
above; it ended SIGNOFF OPEN with 22 of 27 rows met and the five others (jitter and flow rows,
not built) in the pending list. The CI run of 60a3eb2 took 29.0 minutes and 142 CPU-minutes,
and the CI run of 7f80e25 95 minutes and 461 CPU-minutes. The loop bench at ff is still the long
pole: sign-off starts it first and it ran 1775 s of the sign-off's 1775 s (fit 85 s, start
search 620 s, step run 1070 s of wall time, the settling run's 795 s beside the two). Its start
search took more wall time (620 s) than CPU (505 s) although its first two passes run side by
side, most likely because the other benches load the machine above its cores while it runs.

Each bench's time-out is about twice its longest corner's wall time in that run: loop 60
minutes (ff 1776 s), spur 25 (ff 802 s), model 15 (ff 375 s), vco 13 (tt 383 s), divider 10
(tt 209 s) and logic 5 (32 s). The run of 60a3eb2 set the loop's at 50 and the vco's at 10;
the run of 0fcd9f5 took up 59 and 64 % of them.

The cuts: the locked rows are listed longest bench first, so the loop runs start at once; the
arrays of identical devices are single instances with m (628 device instances in the whole
core, from 872; the pump's .dc sweep takes a third to two thirds of its CPU before and a ring
band deck at tt and ss about half, doc/multiplier.rst); the step run is 56 cycles, not 60; the
start search runs its first two passes side by side; band search and the fit run their ring
sweeps in parallel, and those sweeps hold the bias lines through their operating point, so none
falls back to point-by-point runs at ff; the model bench's detector run takes the loop bench's
tolerances and a 1.75 ps step limit (5 ps moved the reset pulse by 0.2 ps at ff); the spur
bench sweeps upward only, and the sampler's up-and-down sweep is `make sampler`. Three cuts were
tried and left out. KLU moved a divider edge of a four-cycle step run by 0.03 ps and the phase
errors of the 56-cycle step run by up to 0.3 ps on the arrays with m at ff, for 11 and 5 % less
CPU, so the whole core's decks keep the default solver. A bracketed pump
sweep in the loop bench would have waited for the fit and saved 3 s a sweep, because each
code's operating point, not the grid, takes the time; the spur bench brackets its trim sweep,
because there it lies on the chain anyway (doc/loop.rst). A coarse 4 ps sweep in the spur bench
moved single seeds' spurs by up to 9.9 dB and stopped one seed at ss (design failure note "Spur
bench's coarse sweep moves the dwell").

Projection for the parts still to come, from the figures above: the jitter budget in the model
bench (one impulse-sensitivity transient of the ring and a few .noise runs a corner) about 5
CPU-minutes a corner beside the loop bench; the OpenROAD flow on the logic at two corners
about 5 minutes of wall time and 10 CPU-minutes; the four faults, which sign-off reruns at every
corner after the rest, about 35 CPU-minutes (model bench 13, vco bench 8, logic bench 2, flow 10)
and, run side by side, about 10 minutes of wall time for the model bench with the budget. The
sum, an estimate on the run of 0fcd9f5 (160 CPU-minutes, 31 minutes), is about 220 CPU-minutes
(160 + 15 + 10 + 35) and 42 minutes of wall time on this 8-core machine. A 2-core machine would
need at least 110 minutes for that CPU, under the hard limit of 120 with little room.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| rtl/ | SystemVerilog of the logic |
| benches/ | command benches, their measurement code, the closed loop of the logic and the model, and the behavioural blocks of the settling run |
| model/ | the edge-by-edge loop model, its small-signal figures and lock criteria, and the modulator's reference |
| tables/ | the gm/ID and delay table generator |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | pytest and cocotb tests; tests/cases holds the block figures of each corner (made by `make plant`) |
| doc/ | design review table, design failure notes, the loop, logic and model, tables |
