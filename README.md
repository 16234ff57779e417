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
| `make plant` | block figures at tt, ss and ff into tests/cases (about 10 minutes of CPU a corner) |
| `make calibrate` | the logic's trim target and settling wait from cold starts at every corner |
| `make coldstart` | cold starts from 4.5 to 7.0 GHz in 50 MHz steps at every corner, into doc/coldstart.rst |
| `make test` | unit tests only |

`make budget`, `make wireload` and `make datasheet` are not built yet and stop with an error.

## Results

Every figure below is from a schematic-level ngspice run on the ASAP7 models, at the corner
named (tt 0.70 V 25 C, ss 0.665 V 125 C with passives +20%, ff 0.735 V -40 C with passives
-20%). Nothing is extracted, because no analog layout is drawn on ASAP7. None of it is signed
off: `signoff run` ends in SIGNOFF OPEN on this revision, because the jitter and flow rows are
not built yet; `signoff/pending` lists these
and everything else still open.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| band_floor (GHz) | at most 4.0 | 2.3558 | 1.5361 | 3.7822 | vco bench, worst of nominal and eight seeds |
| band_ceiling (GHz) | at least 7.0 | 10.5737 | 7.4751 | 14.5887 | vco bench, worst of nominal and eight seeds |
| band_overlap (%) | at least 20 | 49.93 | 41.38 | 57.29 | vco bench |
| divide_ratio (wrong periods) | 0 | 0 | 0 | 0 | divider bench, 8.0 GHz input from a ring stage copy |
| divider_edge (ps p-p) | at most 2 | 0.074 | 0.122 | 0.050 | divider bench, modulator sequence |
| reference_spur (dBc) | at most -35 | -107.42 | -109.20 | -100.84 | spur bench, worst of eight seeds |
| lock phase (ps p-p, last 16 cycles) | at most 5 | 0.531 | 0.624 | 0.242 | loop bench, settling run |
| lock frequency (ppm) | at most 100 | 7.77 | 10.69 | 3.69 | loop bench, settling run |
| lock count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, step run |
| lock correction (wrong cycles) | 0 | 0 | 0 | 0 | loop bench, step run |
| power (mW) | at most 12 | 1.655 | 1.221 | 2.215 | loop bench, step run |
| model_agreement (%) | at most 20 | 12.56 | 16.04 | 6.64 | loop bench, step run against the model |
| bandwidth_low (MHz) | at least 3.0 | 4.050 | 3.897 | 3.650 | model bench |
| bandwidth_high (MHz) | at most 5.5 | 4.681 | 4.868 | 4.283 | model bench |
| phase_margin (deg) | at least 50 | 64.31 | 62.44 | 60.37 | model bench |
| cold_start (us) | at most 10 | 7.864 | 8.364 | 7.620 | model bench |
| logic_bench (failed cases) | 0 | 0 | | | logic bench, 20 cases |
| logic_reset (unknown bits) | 0 | 0 | | | logic bench, reset test |

The table comes from the CI run of `signoff run signoff/quollsynth.toml` (.ci/run on a clean
clone of 7f80e25 with an empty HOME). The commits after it change the README, the pending list
and generated documents only (doc/coldstart.rst and doc/crossings.rst, each naming its run).

The settling run holds the ring and divider as an XSPICE oscillator fitted to the transistor
ring at that corner, and the step run has the whole loop on transistors with the modulator in
d_cosim (doc/loop.rst); both hold the pump at the small-signal code for 4.2 MHz at 6.0 GHz.
Power is the mean of the main supply over the stepped part of the step run, and only the
typical corner is a row of the specification. The model rows come from cold starts of the
logic's RTL around the loop model, whose block figures the model bench measures on transistors
at that corner; they are schematic figures through the model. The logic bench runs at tt only,
around the committed tt block figures.

Other figures:

- The ring's gain near 6 GHz is 7.62 GHz/V from vctrl and 30.1 GHz/V from its own bias line at
  tt (6.32 and 22.1 at ss, 8.40 and 37.8 at ff); the line settles 110, 163 and 70 ns after pd
  falls (vco bench, CI). The pump's window at code 16 is 0.168 to 0.523 V (tt), 0.199 to
  0.445 V (ss) and 0.138 to 0.598 V (ff), and every lock voltage from 4.0 to 7.0 GHz lies
  inside it.
- The ring drifts by -2.96 to +3.09 % at a fixed code over -40 to 125 C and 0.665 to 0.735 V
  (`make vco-drift` on 93e50a6, tt models, band 4 at 0.35 V, schematic). Every target from 4.0
  to 7.0 GHz sits at least 6.82 % (tt), 3.63 % (ss) and 7.22 % (ff) inside the ends,
  within the pump's window, of the band that band search keeps for it (vco bench, CI; the band
  is the one whose frequency at the preset voltage is nearest half way between the target and
  its trim ratio, as band search chooses it). Logic bench case q1_drift moves the ring over
  that whole drift after lock at 4.0 and 7.0 GHz, and lock holds.
- Pump bench over eight seeds at code 16 (`make pump` at each corner outside CI, schematic, on
  the circuits before the sampler's load): the core current moves -11.7 to +14.6 % (tt), up and
  down differ by 10.5 % at most (tt), 9.5 % (ss) and 12.2 % (ff, five seeds); the preset
  switch leaks 2.0 nA into C1 at ss (was 72 nA).
- The spur bench's sampler offset from the zero-charge point over eight seeds, swept up and
  then down 1 ps apart near the switch, lies within -6.76 to +7.68 ps (tt), -8.53 to +6.39 ps
  (ss) and -5.66 to +8.90 ps (ff), inside the 10 ps of design review R6, and no seed shows
  hysteresis at the 1 ps step (spur bench, CI). Two faults were mended on the way (design
  failure notes "Spur bench read the sampler's decisions a cycle late", which put every earlier
  R6 figure 2 ps late, and "Sampler keeps its last decision", a 6 to 7 ps hysteresis at ss that
  a buffer between the read flop's master and slave removed). The spur's spread over the seeds
  is 17.95 dB (tt), 17.32 dB (ss) and 24.70 dB (ff).
- Model bench: the fastest band that band search visits is 8.32 GHz (tt), 6.66 GHz (ss) and
  8.67 GHz (ff), against the divider's highest working input of at least 12.0 GHz at every
  corner (`make divider-highest`). The worst-offset target is 5.24 GHz at tt and ss (band 3,
  code 15, 4.05 MHz; band 5, code 16, 3.90 MHz) and 6.66 GHz at ff (band 3, code 13,
  3.65 MHz).
- Crossings (`python3 benches/crossings.py --workers 4` on 5103efa, with the buffered sampler,
  outside CI, schematic; doc/crossings.rst): every block's shortest bench ran at all four
  crossings, none failed and every row was met.
  ss -40 C / ff 125 C 0.665 V / ff with passives +20 % / ss with passives -20 %: vco floor 1.68
  / 3.44 / 2.17 / 2.46 GHz, ceiling 8.00 / 13.53 / 9.44 / 10.18 GHz, overlap 40.8 / 49.6 /
  51.1 / 45.9 %, hold margin 2.87 / 3.02 / 7.14 / 2.67 %, no lock voltage outside the pump's
  window; divider 0 wrong periods, edge 0.066 / 0.083 / 0.048 / 0.121 ps; bias start-up 116 /
  40 / 67 / 45 ns against the 200 ns wait; settling run 0.732 / 0.267 / 0.808 / 0.152 ps and
  11.98 / 4.31 / 13.67 / 2.59 ppm. The pump bench's nominal sampler offset from the zero-charge
  point is +1.12 / +6.98 / +0.87 / +2.61 ps (its sweep reads the switch to 2 ps); at ff 125 C
  0.665 V it is 4 ps later than before the sampler's repair, and with the spread of the spur
  bench's seeds (about 15 ps) it could pass R6's 10 ps there. The crossings run no seeds, and
  no row judges R6 (pending row review_r6_crossings).
- `make coldstart` (the plant files of 7f80e25, with the buffered sampler; RTL around the
  model): 153 cold starts from 4.5 to 7.0 GHz, none missed; the longest lock was 8.45 us, and
  the trimmed bandwidth ran from 3.64 to 4.94 MHz (doc/coldstart.rst). The logic's trim target
  and settling wait come from `make calibrate` on the plant files before the sampler's repair,
  which moved the plant's sampler offset from -1.0 / -3.5 / +0.4 ps to +1.04 / +0.47 / +2.36 ps
  (tt / ss / ff); `make calibrate` was not run again.

CPU time a corner, from the same CI run with one ngspice thread a run (sign-off runs every
bench and corner side by side on a loaded machine, so these include waiting):

| bench | tt | ss | ff |
|---|---|---|---|
| vco (nominal sweep, window, preset, bias line, eight seeds on the end bands) | 545 s | 600 s | 945 s |
| divider (two runs in parallel) | 416 s | 382 s | 431 s |
| spur (ring fit and gains, pump sweep, eight seeds two at a time, 44-cycle sweep up and down) | 1836 s | 1809 s | 2372 s |
| loop: band search and fit, beside the pump sweeps and the detector's clearing run | 394 s | 320 s | 684 s |
| loop: settling run | 1046 s | 1055 s | 970 s |
| loop: start search (first pass 28 ns, later ones 16 ns from the last end state) | 589 s (2 passes) | 855 s (2) | 841 s (3) |
| loop: 60-cycle step run | 2403 s | 2177 s | 2830 s |
| loop: whole bench | 4431 s | 4407 s | 5325 s |
| model: block runs and 13 cold starts | 998 s | 1004 s | 1848 s |
| logic (no corners: 20 cases and the reset test) | 108 s | | |

The CI run of 7f80e25 (.ci/run on a clean clone with an empty HOME, this machine, 8 cores)
took 95 minutes of wall time (5686 s) and 461 CPU-minutes, with 688 unit tests and the
sign-off above; it ended SIGNOFF OPEN with 22 of 27 rows met and the five others (jitter and
flow rows, not built) in the pending list. Two other jobs of this project ran beside it for
part of the time (`make coldstart`, two workers, niced, for its first 35 minutes, and the
crossings, four workers, from its 53rd to its 88th minute), so it ran on a machine more loaded
than CI's. The loop bench at ff is the long pole: sign-off starts it 14 minutes into CI, after the
divider, vco and spur benches, and it ran 80 of its 90 minutes (fit 11 minutes, of which the
point-by-point fallback of a ring sweep whose operating point failed took 4, start search 20
minutes, step run 48 minutes). The CI run of the revision before, 70494d1, took 101 minutes and
458 CPU-minutes with the loop bench at ff at 89 minutes, and the project's CI run of b39678a
failed in the spec check after 6128 s; the part of its output on record does not name the row,
and a time-out of that bench is the likely cause. CI is above its aim of 60 minutes and 200
CPU-minutes (pending row ci_budget).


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
