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
divider against the reference, closes the loop, trims the pump current in closed loop for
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
| `make crossings` | each block's shortest bench at the crossings of the corners, into doc/crossings.rst |
| `make model-bench` | the model bench at `CORNER`, block runs included |
| `make logic` | the logic bench: reset test and the cases around the model's plant at tt |
| `make plant` | block figures at tt, ss and ff into tests/cases (about 10 minutes of CPU a corner) |
| `make calibrate` | the logic's trim target and settling wait from cold starts at every corner |
| `make coldstart` | cold starts from 4.5 to 7.0 GHz in 50 MHz steps at every corner, into doc/coldstart.rst |
| `make test` | unit tests only |

`make budget`, `make wireload` and `make datasheet` are not built yet and stop with an error.

## Results

Every figure below is from a schematic-level ngspice run of this revision on the ASAP7
models, at the corner named (tt 0.70 V 25 C, ss 0.665 V 125 C with passives +20%, ff 0.735 V
-40 C with passives -20%). Nothing is extracted, because no analog layout is drawn on ASAP7.
None of it is signed off: `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists what
is still open. The jitter, spur, model agreement and flow rows are not built yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| band_floor (GHz) | at most 4.0 | 2.29 | 1.63 | 3.54 | vco bench |
| band_ceiling (GHz) | at least 7.0 | 10.83 | 7.72 | 15.51 | vco bench |
| band_overlap (%) | at least 20 | 51.5 | 39.6 | 56.8 | vco bench |
| divide_ratio (wrong periods) | 0 | 0 | 0 | 0 | divider bench, 8.0 GHz input |
| divider_edge (ps p-p) | at most 2 | 0.065 | 0.126 | 0.049 | divider bench, modulator sequence |
| lock phase (ps p-p, last 16 cycles) | at most 5 | 0.131 | 0.912 | 0.001 | loop bench, settling run |
| lock frequency (ppm) | at most 100 | 0.72 | 14.6 | 0.02 | loop bench, settling run |
| lock count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, transistor run |
| lock correction (wrong cycles) | 0 | 0 | 0 | 0 | loop bench, transistor run |
| power (mW) | at most 12 | 1.54 | 1.16 | 2.05 | loop bench, transistor run |
| bandwidth_low (MHz) | at least 3.0 | 4.11 | 4.45 | 3.59 | model bench |
| bandwidth_high (MHz) | at most 5.5 | 4.75 | 4.98 | 3.96 | model bench |
| phase_margin (deg) | at least 50 | 64.3 | 62.3 | 60.2 | model bench |
| cold_start (us) | at most 10 | 7.86 | 8.16 | 7.62 | model bench |
| logic_bench (failed cases) | 0 | 0 | | | logic bench, 20 cases |
| logic_reset (unknown bits) | 0 | 0 | | | logic bench, reset test |

Every figure in this table comes from the CI run of `signoff run signoff/quollsynth.toml`
(.ci/run on a clean clone) of the revision that added the logic and the model; the commits
after it changed documents only. The settling run holds the ring and divider as an
XSPICE oscillator fitted to the transistor ring at that corner, and the transistor run has the
whole loop on transistors with the modulator in d_cosim (doc/loop.rst); both hold the pump at
the small-signal code for 4.2 MHz at 6.0 GHz (15 at tt, 13 at ss, 19 at ff). Power is taken at
the operating point of each corner, and only the typical one is a row of the specification.
The model rows come from cold starts of the logic's RTL around the loop model, whose block
figures the model bench measures on transistors at that corner; they are schematic figures
through the model. The logic bench runs at tt only, around the committed tt block figures.

Other figures:

- The ring and buffer draw 1.41 mW near 6 GHz at tt (vco bench), the whole divider 0.017 mW at
  6 GHz (divider bench), and the bias, detector, sampler and pump 0.058 mW (pump bench).
- Kvco near 6 GHz is 7.3 GHz/V at tt, 5.9 at ss and 7.9 at ff. The ring drifts by -1.3 to
  +2.5 % at a fixed code over -40 to 125 C and 0.665 to 0.735 V (`make vco-drift`, tt models,
  band 4 at 0.35 V). Every target from 4.0 to 7.0 GHz sits at least 7.4 % (tt), 4.3 % (ss) and
  9.2 % (ff) inside the ends of the band that band search keeps for it (vco bench).
- Model bench, each corner: the margin with every final trim code moved by one stays at 64.2
  (tt), 61.9 (ss) and 59.6 deg (ff); the fastest band that band search visits is 8.08, 6.65
  and 8.65 GHz, against the divider's highest working input of 12.0 GHz at every corner
  (divider bench).
- `make coldstart` (committed plant files, RTL around the model): 153 cold starts from 4.5 to
  7.0 GHz, none missed; the longest lock was 8.45 us (ss, 4.75 GHz) and the trimmed bandwidth
  ran from 3.51 to 5.14 MHz (doc/coldstart.rst).
- The trim holds the time to the first zero crossing after a phase step, so over the passives'
  spread it settles about 10 % high in bandwidth at ss and 12 % low at ff (doc/model.rst).

CPU time a corner, measured in that CI run with one ngspice thread a run (sign-off runs the
benches and corners side by side, so these include some waiting on a loaded machine):

| bench | tt | ss | ff |
|---|---|---|---|
| vco | 197 s | 189 s | 212 s |
| divider (two runs in parallel) | 485 s | 446 s | 491 s |
| loop: band search and fit | 49 s | 47 s | 49 s |
| loop: pump sweep for the trim code | 19 s | 20 s | 35 s |
| loop: settling run (1.6 us) | 955 s | 927 s | 1004 s |
| loop: transistor run (12 cycles) | 410 s | 358 s | 460 s |
| model: block runs (two in parallel) | 669 s | 709 s | 751 s |
| model: 13 cold starts of the RTL around the model | 49 s | 45 s | 43 s |
| logic (no corners: 20 cases and the reset test) | 104 s | | |
| pump (`make pump`, not in sign-off) | 663 s | 681 s | 541 s |

The whole of CI (`.ci/run` on a clean clone: install, tables, modulator build, 441 unit tests
and `signoff run`) took 2081 s (35 minutes) of wall time and 149 minutes of CPU on this 8-core machine (SIGNOFF
OPEN, 20 of 27 rows met; the seven open rows are all in signoff/pending).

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
