# quollsynth

quollsynth is a fractional-N frequency synthesizer IP that clocks a system on chip at 4.0 to
7.0 GHz from a 250 MHz reference. It is built on the ASAP7 FinFET models at 0.7 V and is a
pre-layout design. A three-stage current-starved ring with a 3-bit capacitor band bank is
steered by a charge pump and a third-order passive filter. The feedback path is the
resynchronized multimodulus divider of Chen and Wu ("A 2-V, 1.8-GHz BJT Phase-Locked Loop",
Section IV): a TSPC divide-by-two prescaler, three divide-by-2/3 cells whose word is loaded only
at the end of each divide cycle, and a flop clocked by the prescaler that retimes the output, so
the output edge does not move with the divide word. A second-order MASH 1-1 modulator clocked by
the divider output moves the word for fractional ratios, either plain (mode 1) or with a
pseudo-random dither in its first accumulator (mode 2, the fractional mode to use).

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
in 500 MHz steps). In the fractional modes the modulator adds -1 to +2 to an integer part of 1
to 5, in steps of 7.63 kHz. Mode 2 adds one LSB from a 23-stage LFSR to the first of two
accumulators that are two bits wider than the 16-bit word, which breaks up the repeating
patterns behind mode 1's fractional lines and raises the output by 954 Hz (doc/logic.rst).

The start-up logic (`qs_logic`, SystemVerilog, doc/logic.rst) picks the band by counting the
divider against the reference (aiming half way between the target and the integer ratio at
which it trims, so that the band holds both), closes the loop, trims the pump current in closed loop for
4.2 MHz of bandwidth from the loop's own response to one-cycle phase steps, switches the
modulator in and watches lock. The edge-by-edge loop model (doc/model.rst) takes its figures
from transistor runs of the blocks at each corner and runs with that RTL in Icarus.

The datasheet, doc/datasheet.rst (`make datasheet`), is where a user of the IP starts.

## Set-up and use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the modulator for ngspice and runs the loop bench at the typical corner, 6.0 GHz integer (`make loop CORNER=ss RATIO=24` for another corner or ratio); its transient runs print a progress line on stderr every 30 seconds |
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
| `make divider-highest` | the divider's highest working input at `CORNER`, bisected from 8.0 to 32.0 GHz within the stage copy's reach (doc/divider.rst; not in sign-off) |
| `make divider-counts` | every divide ratio from power-up at one input, `INPUT_GHZ`, at `CORNER`, for the ring's fastest selectable band (not in sign-off) |
| `make ring-sizing` | the ring sizing sweep: every band of each candidate band plan at the window's ends, the preset and the supply at each corner, or the ring's noise with `--noise` (doc/ring_sizing.rst; not in sign-off) |
| `make crossings` | each block's shortest bench at the four crossings of the corners, two at a time, into doc/crossings.rst (`python3 benches/crossings.py --workers 3` took 73 minutes beside the wire-load study on 4eabe5e, and three of its runs timed out under that load; `--crossing` and `--block` run a part again, `--out` writes it elsewhere) |
| `make model-bench` | the model bench at `CORNER`, block runs included |
| `make logic` | the logic bench: reset test and the cases around the model's plant at tt |
| `make plant` | block figures at tt, ss and ff into tests/cases (about 4 minutes of CPU a corner) |
| `make calibrate` | the logic's trim target and settling wait from cold starts at every corner |
| `make coldstart` | cold starts from 4.5 to 7.0 GHz in 50 MHz steps at every corner, into doc/coldstart.rst |
| `make sampler` | the sampler's switch point going up and down against the pump's zero-charge point, eight seeds at tt, ss, ff and ff 125 C 0.665 V, into doc/sampler.rst (design review R6; about 40 CPU-minutes, not in sign-off) |
| `make budget` | the jitter estimate by source at tt, ss and ff from the committed plant files, into doc/budget.rst and doc/phase_noise_tt.png (about 8 CPU-minutes a corner, not in sign-off; the model bench prints the same rows at its own trimmed points; `QS_CORNER=ss python3 benches/budget.py control` gives the ring's control path lines and its mirrors by device in a few CPU-seconds, doc/control_path.rst) |
| `make wireload` | the wire-load study: the vco, divider, spur, model and loop benches at every corner with cwire at 0.15 and 0.30 fF, the ring's layout tolerance and the coupling cases, into doc/wireload.rst (about 6 CPU-hours, not in sign-off) |
| `make spur-long` | the words whose mode-1 lines lie under 30 kHz (near an integer and near one half) in both modes, mode 2 over 2^20 cycles, at every corner on the committed plant files, into doc/runs/spur_long.json (about 22 CPU-minutes, not in sign-off; `make budget` puts them in doc/budget.rst) |
| `make moscap` | the gate leakage per fF of the kit's thin-oxide MOS capacitors at 0.35 V at every corner, into doc/runs/moscap.json (seconds, not in sign-off; the datasheet says why C1 and Cfilt must be metal capacitors) |
| `make datasheet` | doc/datasheet.rst from the committed files only (the sign-off figures of `DATASHEET_RUN`, a values.csv under doc/runs, and the generated pages), and its HTML in build/datasheet when docutils is importable |
| `make power` | each block's power at tt from 8 reference cycles of the loop bench's in-lock transistor run, into doc/runs/power_tt.json (after `make loop`; `LOOP_RUN` names that run) |
| `make datasheet-plots` | the datasheet's tuning curves and lock transient from the vco and loop benches' run folders at tt (after both; `VCO_RUN` and `LOOP_RUN` name the runs) |
| `make flow` | the stock OpenROAD flow on the logic with slow and fast corners and a 5 % derate, in build/flow, printing the flow rows (doc/flow.rst; about 8 minutes of wall time on 2 threads) |
| `make flow-image` | doc/logic_layout.png from the last flow run's GDS (needs `$PYTHON_EXE`, which has klayout's module) |
| `make test` | unit tests only |

## Results

Every figure below but the flow rows is from a schematic-level ngspice run on the ASAP7 models,
at the corner named (tt 0.70 V 25 C, ss 0.665 V 125 C with passives +20%, ff 0.735 V -40 C with passives
-20%). Nothing is extracted, because no analog layout is drawn on ASAP7. The jitter rows are
estimates. The CI run of 5d395a6 ended SIGNOFF PASS: every row below is met at every corner,
the stretch rows included, the flow rows are met on the routed logic, and each of the four
planted faults is caught. `signoff/pending` still lists the project's own open items (mode 1's
fractional lines, a near-integer line at ss, the ring's control mirrors, the ring's layout
reserve, the wire-load study's loop misses, the kit's KLayout DRC deck, CI's CPU budget and
others), none of which is a row that sign-off judges.

fractional_spur now judges mode 2, the dithered modulator, which the datasheet tells a user to
set, and jitter_fractional the worse of modes 1 and 2 (mode 1 at tt and ss, mode 2 at ff by
0.003 ps). The model bench also prints mode 1's worst line as frac_spur_plain_dbc, which misses
-35 dBc and stands in the pending list (frac_spur_plain):

| fractional mode (loop model on schematic block figures, CI run of 5d395a6) | tt | ss | ff |
|---|---|---|---|
| mode 2, worst over the scan (fractional_spur, dBc) | -42.11, floor, 1+1/8 at 7.088 MHz | -38.15, line, 2+1/256 at 0.984 MHz | -42.16, floor, 2+1/16 at 2.113 MHz |
| mode 1, worst over the scan (frac_spur_plain_dbc) | -19.24, 3+3/8 at 15.625 MHz | -20.56, 2+11/32 at 3.906 MHz | -17.73, 2+3/8 at 15.625 MHz |
| jitter at 5.3 GHz, mode 1 / mode 2 (ps rms, estimate) | 4.106 / 4.080 | 4.171 / 4.091 | 3.944 / 3.947 |

A word is k_int + a/b. "floor" means that the largest bin of mode 2's record is not a line (no
bin there stands 15 dB over its neighbours, and any line elsewhere is lower), and the figure is
that bin. The line at ss is the pump's folding of the 256-cycle pattern: that word locks at
0.366 V at ss, where the pump's up and down currents differ by about 2 %, and a band plan that
put it at 0.24 V (11 %) gave -22.2 dBc (design failure "Layout reserve moves fractional locks to
the pump's mismatched end").

| row | limit | tt | ss | ff | run |
| --- | --- | --- | --- | --- | --- |
| band_floor (GHz) | at most 4.0 | 2.3104 | 1.5007 | 3.6525 | vco bench, worst of nominal and eight seeds, within the pump's window |
| band_ceiling (GHz) | at least 7.0 | 10.7823 | 7.2711 | 15.2971 | vco bench, worst of nominal and eight seeds, within the pump's window |
| band_overlap (%) | at least 20 | 49.72 | 30.53 | 56.95 | vco bench, within the pump's window |
| divide_ratio (wrong periods) | 0 | 0 | 0 | 0 | divider bench, 8.0 GHz input from a ring stage copy |
| divider_edge (ps p-p) | at most 2 | 0.077 | 0.122 | 0.059 | divider bench, modulator sequence |
| reference_spur (dBc) | at most -35 | -105.14 | -108.14 | -100.02 | spur bench, worst of eight seeds |
| lock phase (ps p-p, last 16 cycles) | at most 5 | 0.515 | 0.619 | 0.218 | loop bench, settling run |
| lock frequency (ppm) | at most 100 | 8.37 | 10.17 | 2.90 | loop bench, settling run |
| lock count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, step run |
| lock correction (wrong cycles) | 0 | 0 | 0 | 0 | loop bench, step run |
| power (mW) | at most 12 | 7.080 | 5.062 | 9.628 | loop bench, step run |
| model_agreement (%) | at most 20 | 11.24 | 14.67 | 5.19 | loop bench, step run against the model |
| bandwidth_low (MHz) | at least 3.0 | 4.250 | 4.111 | 3.830 | model bench |
| bandwidth_high (MHz) | at most 5.5 | 4.812 | 5.121 | 4.310 | model bench |
| phase_margin (deg) | at least 50 | 64.28 | 62.01 | 60.99 | model bench |
| cold_start (us) | at most 10 | 7.272 | 7.752 | 7.092 | model bench, 15 cold starts (two in mode 2) |
| jitter_integer (ps rms, estimate) | at most 5 | 2.016 | 2.297 | 1.836 | model bench, budget at the trimmed 6.0 GHz loop |
| jitter_fractional (ps rms, estimate) | at most 30 (stretch 20) | 4.106 | 4.171 | 3.947 | model bench, budget and quantization at the trimmed 5.3 GHz loop, worse of modes 1 and 2 |
| fractional_spur (dBc, stretch) | at most -35 | -42.11 | -38.15 | -42.16 | model bench, mode 2, worst of eleven words a corner |
| logic_bench (failed cases) | 0 | 0 |  |  | logic bench, 23 cases |
| logic_reset (unknown bits) | 0 | 0 |  |  | logic bench, reset test |
| flow_setup (ns) | at least 0 | 0.0667 |  |  | flow bench, worst of the slow and fast corners, 5 % derate, extracted logic layout |
| flow_hold (ns) | at least 0 | 0.0209 |  |  | flow bench, as above (worst at the fast corner) |
| flow_route (markers) | 0 | 0 |  |  | flow bench, router DRC markers and antenna nets |

The table comes from the CI run of `signoff run signoff/quollsynth.toml` (.ci/run on a clean
clone of 5d395a6 with an empty HOME). Against the CI run of 50c3cc7 the rows moved with the
ring and its control path at 10/3 of their sizes on the same band plan, with the plant files
rebuilt on them (`make plant`), the logic's trim target and wait from `make calibrate` (0x3f41
and 650 cycles, from 0x4042 and 675) and the divider clock at 1.1 ns in the flow. Power at tt
rose from 2.400 to 7.080 mW, of which the control path takes 3.18 mW and the ring's stages and
buffer 3.57 mW (`QS_CORNER=tt python3 benches/ring_power.py 4 0.3779` on 7314327). jitter_integer
fell from 3.368 / 3.865 / 3.040 ps to 2.016 / 2.297 / 1.836 ps and jitter_fractional from
5.019 / 5.411 / 4.527 ps to 4.106 / 4.171 / 3.947 ps. The larger devices draw smaller offsets
in the seeds, so band_ceiling at ss rose from 7.1645 to 7.2711 GHz and band_floor at ff fell from
3.7446 to 3.6525 GHz. fractional_spur at ss moved from -36.72 dBc (3+1/32) to -38.15 dBc
(2+1/256). The flow rows are the layout's only extracted figures (OpenRCX on the routed logic),
and flow_setup fell from 0.2207 to 0.0667 ns with the divider clock at 1.1 ns instead of
1.25 ns (design review V4). doc/rows_before_after.rst sets the run of 60a3eb2 beside that of
7f80e25, before the arrays with m.

The settling run holds the ring and divider as an XSPICE oscillator fitted to the transistor
ring at that corner, and the step run has the whole loop on transistors with the modulator in
d_cosim (doc/loop.rst); both hold the pump at the small-signal code for 4.2 MHz at 6.0 GHz
(14, 15 and 15 at tt, ss and ff). The step run is 56 reference cycles long; its undershoot
peaked at cycles 50, 50 and 47 (the model's at 50, 51 and 47), and the bench fails when either
peaks within three cycles of the window's end, which the model at ss now misses by one cycle. Power is the mean of the main supply over the
stepped part of the step run, and only the typical corner is a row of the specification. The
model rows come from cold starts of the logic's RTL around the loop model, whose block figures
the model bench measures on transistors at that corner; they are schematic figures through the
model. The logic bench runs at tt only, around the committed tt block figures.

Other figures:

- The ring's gain near 6 GHz is 7.73 GHz/V from vctrl and 30.27 GHz/V from its own bias line at
  tt (6.69 and 22.40 at ss, 8.42 and 37.88 at ff; spur bench, CI). The line settles 86, 120 and
  55 ns after pd falls (vco bench, CI). The pump's window at code 16 is 0.168 to 0.523 V (tt),
  0.199 to 0.445 V (ss) and 0.138 to 0.598 V (ff), and every lock voltage from 4.0 to 7.0 GHz
  lies inside it (vco bench, CI).
- The ring drifts by -2.96 to +3.09 % at a fixed code over -40 to 125 C and 0.665 to 0.735 V
  (`make vco-drift` on 93e50a6, tt models, band 4 at 0.35 V, schematic; not run again on the
  arrays with m, on the control path of 4eabe5e or on the ring at 10/3). Every target from 4.0
  to 7.0 GHz sits at least 6.86 % (tt), 3.62 % (ss) and 7.51 % (ff) inside the ends, within the pump's window, of the band that band search keeps for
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
  hysteresis at the 1 ps step. The spur's spread over the eight seeds is 22.52 dB (tt),
  22.86 dB (ss) and 32.82 dB (ff) (spur bench, CI).
- Fastest band (design review R15 and V4; vco bench on the circuits of 7314327, schematic): the
  fastest band that band search can keep or visit, with vctrl at the supply, runs at
  10.86 GHz at tt (band 6), 8.31 GHz at ss (band 7) and 11.86 GHz at ff (band 4), against
  14.5, 11.7 and 14.5 GHz: 90 % of the divider's highest working input (18.0 GHz at tt, at
  least 13.0 GHz at ss where the stage copy reaches no higher, 24.5 GHz at ff; `make
  divider-highest` on 729fec0, doc/divider.rst), the flow's 1.1 ns divider clock at N = 16 and
  the 8-bit count's wrap at 16 GHz. At ff the divider counts every ratio right at 11.9 GHz
  (`QS_CORNER=ff python3 benches/divider.py counts 11.9` on 7314327, schematic, from a copy of
  the ring's own stage), and at 13.4 GHz from the stage of the reserve plan tried.
- Crossings (`python3 benches/crossings.py --workers 3` on the circuits of 4eabe5e, the ring at
  its first sizes, not run again on the ring at 10/3, outside CI,
  schematic; doc/crossings.rst): every block's shortest bench ran at all four crossings. Three
  runs timed out with the machine loaded near 15 (the vco bench at ss -40 C and at ff 125 C
  0.665 V, the divider bench at ss -40 C) and ran again on a quiet machine (doc/crossings_retry.rst),
  so every block has run at every crossing; none failed there and every row was met. ss -40 C /
  ff 125 C 0.665 V / ff with passives +20 % / ss with passives -20 %: vco floor 1.67 / 3.43 /
  2.18 / 2.40 GHz, ceiling 7.97 / 13.53 / 9.93 / 10.15 GHz, overlap 40.8 / 49.7 / 50.7 / 45.9 %,
  hold margin 3.25 / 3.52 / 6.27 / 2.63 %, rbias settled in 153 / 51 / 112 / 69 ns; divider 0
  wrong periods, edge 0.066 / 0.083 / 0.048 / 0.121 ps; bias start-up 116 / 40 / 67 / 45 ns
  against the 200 ns wait; settling run 0.588 / 0.212 / 0.578 / 0.213 ps and 10.75 / 3.69 /
  9.68 / 3.70 ppm.
- Jitter budget (`make budget` on the plant files of 7314327, an estimate from schematic .noise
  and charge kicks through the loop model; doc/budget.rst and doc/phase_noise_tt.png, whose
  runs read "e1a79ed with uncommitted changes": those changes are the circuits and plant files
  committed as 7314327): 2.06 /
  2.41 / 1.80 ps rms integer at 6.0 GHz (tt / ss / ff), and at 5.3 GHz 4.00 / 3.91 / 4.18 ps in
  mode 1 and 3.97 / 3.84 / 4.19 ps in mode 2. The oscillator gives 1.82 / 2.15 / 1.59 ps,
  within its 2.5 ps share: its own devices through the impulse sensitivity 1.06 / 1.41 /
  0.79 ps (within the 2.0 ps of design review V5), its control mirrors 1.43 / 1.57 / 1.31 ps
  (above the 1.0 ps that V5 gives them; pending, control_mirrors), its tails 0.31 / 0.38 /
  0.27 ps and its bias line 0.24 / 0.20 / 0.32 ps. The filter resistors give 0.92 / 1.05 /
  0.81 ps, pump and detector 0.22 / 0.27 / 0.19 ps and divider and resync 0.08 / 0.11 /
  0.06 ps, each within its share. Quantization adds 3.32 / 2.78 / 3.82 ps at 5.3 GHz in mode 1
  and 3.29 / 2.67 / 3.83 ps in mode 2, of which the pump's folding (mode 1) is 0.36 / 1.01 /
  0.00 ps. The oscillator's share came down from 3.31 / 3.92 / 2.85 ps with the ring and its
  control path at 10/3 of their sizes (design review U5 and V5); the control path's other
  attempts are in doc/control_path.rst.
- Fractional spurs (same runs, loop model, doc/budget.rst; design review U3): a linear pre-scan
  of 2439 words (a/b with b up to 40, k_int 1 to 5, about 8 CPU-seconds a corner) picks the four
  worst fractions at each corner, and the model takes them with 1/2, 1/8, 3/8, 1/16, 1/32, 1/256
  and the 5.3 GHz word. Mode 1's worst line is -19.28 dBc (3+3/8, 15.625 MHz, tt), -20.55 dBc
  (4+11/32, 3.906 MHz, ss) and -17.79 dBc (2+3/8, 15.625 MHz, ff), far above -35 dBc, where the
  old five-word set had found -22.3 dBc. In mode 2 the worst is -42.14 dBc at tt and -42.16 dBc
  at ff, each the floor of a 32768-cycle record with no line over -59 dBc, and -36.72 dBc at ss,
  a line at 7.8125 MHz for 3+1/32. The dither removes the modulator's own lines, and the line at
  ss most likely comes from the pump's up and down mismatch mixing the first accumulator's
  short pattern back in: the folding is 1.01 ps at ss against 0.36 and 0.00 ps at tt and ff,
  and no run here has separated the two. The words whose lines lie under 30 kHz (`make spur-long` on 98e500a,
  2^20 cycles in mode 2) meet -35 dBc in mode 2 except one LSB under an integer at ss
  (2+65535/65536, -26.94 dBc at 3.3 kHz, in both modes; pending, frac_spur_near_integer).
- Metal capacitors (design review U4; `make moscap` on 98e500a, doc/runs/moscap.json,
  schematic): a thin-oxide MOS capacitor at 0.35 V leaks 0.34 to 1.24 pA/fF at tt, 1.05 to
  3.32 pA/fF at ss 125 C and 0.13 to 0.51 pA/fF at ff over the kit's nmos rvt, lvt, slvt and
  pmos rvt devices. Drawn that way in slvt, Cfilt (12 pF) would drop 149 mV (tt) and 398 mV
  (ss) across Rfilt, and C1 (240 pF) would draw 0.30 uA (tt) and 0.80 uA (ss) from the loop, so
  both cells and the datasheet ask for MOM or MIM capacitors.
- Wire-load study (`make wireload` on 4eabe5e, the ring at its first sizes, schematic with
  estimated wire loads, outside CI, not run again on the ring at 10/3;
  doc/wireload.rst): with cwire doubled to 0.30 fF every row that gave a figure stays met. The
  largest moves: band_ceiling -0.13 GHz at ss (29 % of its margin), bandwidth_high at ss from
  5.093 to 5.495 MHz (99 % of its margin), divider_edge +0.10 ps at ss, the reference spur
  1.2 to 2.8 dB up. The loop bench at ff stopped in its start search and at ss the model
  undershoot peaked within the step window's guard, so those cells have no figure (pending,
  wireload_loop; design failure "Ring bias line pulled low by the solver's shunt").
- Layout tolerance of the ring (`python3 benches/wireload.py tolerance --corners ss,ff` on
  7314327, schematic, doc/wireload.rst): the same capacitance is added on every ring node in
  every band, in percent of the node's capacitance on the top band at the top of the band window
  with its devices (206.0 fF at ss, 173.9 fF at ff). band_ceiling fails at ss at +4.5 %, while
  band_floor and band_overlap hold to +50 % and ff holds every band row to +50 %. Three band
  plans with a reserve were tried (doc/ring_sizing.rst); the best held every band row at ss to
  +33.6 % but moved a dithered word's lock at ss to where the pump's up and down currents differ
  by 11 %, and fractional_spur at ss went to -22.2 dBc (design failure "Layout reserve moves
  fractional locks to the pump's mismatched end"; pending, layout_tolerance). The wire-load
  study's vco runs above still read the ends at 0.50 V on the ring before (pending,
  wireload_band_window).
- Coupling and supply (design review T3, same study, estimate): 1 fF from the reference onto the
  ring's bias line gives -48.7 dBc at worst, onto vctrl -48.8 dBc, from the divider output onto
  the bias line -57.0 dBc, and 1 mV of 250 MHz ripple on the ring's supply -45.2 dBc; the
  reference spur row leaves all of these out.
- `make calibrate` on the plant files of 7314327 (model, from schematic block figures) stopped
  at its first pass's fit from its default start (0x44), because the three k_trim 0 runs gave
  sums that did not fall with bandwidth; from the last values (`python3 benches/calibrate.py
  --pair 66 --zero 64`) it gives the trim targets 0x41 (k_trim 1 to 6) and 0x3f (k_trim 0) and
  a wait of 650 cycles (1.25 times 518, ss at 5.0 GHz integer), now the logic's reset values
  (0x4042 and 675 before). On candidate c of the reserve it gave 0x3f41 and 850.
- `make coldstart` (the plant files of 7314327 and those reset values; RTL around the model):
  153 cold starts from 4.5 to 7.0 GHz, none missed; the longest lock was 7.84 us, and the
  trimmed bandwidth ran from 3.70 to 5.21 MHz (doc/coldstart.rst).
- Power by block (`python3 benches/power.py` on 5d395a6, with documents uncommitted, at tt, 8 reference cycles of the
  in-lock transistor step run of the loop bench in the CI run of 5d395a6, with each block on its
  own supply branch, schematic; doc/runs/power_tt.json): 7.094 mW in all, of which the ring
  6.711 (its control path 3.18 and its stages 3.53, from `benches/ring_power.py` at the 6.0 GHz
  point), the pump 0.134, the ring's bias line 0.117, the buffer 0.080, the bias core 0.029 and
  the divider 0.018 (the current that charges the prescaler's input is booked to the ring,
  which drives it). The ring and its control path at 10/3 of their first sizes take 4.69 mW
  more than the 2.022 mW of before; the power row leaves 4.9 mW of its 12 mW.
- `make loop` at tt on 6fd1ea6 (the README's main job, outside CI) gave the CI figures again
  (0.505 ps, 7.73 ppm, 0 wrong periods and cycles, 2.400 mW, 11.87 %) in 21 minutes of wall time
  and 30 CPU-minutes.
- Flow (the flow bench in the CI run of 5d395a6, doc/flow.rst): the logic is 4691 cells on
  562 um². With the divider clock at 1.1 ns (1.25 ns before design review V4), the worst setup
  path is still the modulator's, from the LFSR's top stage to k on clk_div at the slow corner,
  with 67 ps to spare (221 ps at 1.25 ns). k must arrive inside the 30 to 950 ps window
  after the div edge in which the divider bench divides right (design review R13), which the
  output delays of the flow's constraints hold. The kit's KLayout DRC deck is not counted in
  flow_route, because it flags the kit's own cells as installed (179 markers, 27 of them on routing), and LVS is not run
  because the flow's `make lvs` fails as installed (pending, flow_klayout_drc).
- Planted faults (doc/faults.rst): C1 of the filter at half its value, the divide word's bits in
  reversed order, a lock detector one count wider and the flow without its hold repair. The CI
  run of 50c3cc7 caught each at its row (figures in the CI time section). Two more patches plant
  a dither held at zero in the modulator's RTL and in its Python reference; the unit tests apply
  them to copies and need the exact mean check and the logic bench's dithered cases to fail. The lock detector's
  slip passed the 20 cases of the logic bench before, so the bench gained the case
  `r7_two_slips`, which needs loss of lock once the divider has slipped two cycles.

## CI time

CPU seconds a corner, from the CI run of 5d395a6 with one ngspice thread a run. Sign-off runs
several benches at once, and the loop bench runs up to three processes of its own, so the machine
is loaded above its 8 cores for the first ten minutes and the figures include waiting. The CI run
of 50c3cc7 (the ring at its first sizes) is in brackets where the two differ by more than 10 %.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (nominal sweep, window, preset, bias line, eight seeds on the end bands, the fastest bands at the supply) | 358 (283) | 309 (269) | 381 (317) |
| divider (two runs in parallel) | 244 | 242 | 272 |
| spur (ring fit and gains, bracketed pump sweep, eight seeds two at a time, 22-cycle sweep and dwell) | 606 (462) | 544 (394) | 751 (569) |
| loop: band search and fit, beside the pump sweeps and the detector's clearing run | 139 (94) | 127 (91) | 185 (121) |
| loop: start search (first two passes side by side, 28 ns, then 16 ns from the nearest end state, ring edges written) | 665 (472) | 815 (628) | 702 (445) |
| loop: settling run | 488 (370) | 495 (365) | 488 (363) |
| loop: 56-cycle step run | 1155 (960) | 960 (909) | 1525 (1152) |
| loop: whole bench | 2462 (1907) | 2413 (2003) | 2915 (2091) |
| model: block runs | 346 (245) | 373 (260) | 346 (317) |
| model: pre-scan and 15 cold starts | 64 (81) | 61 (83) | 52 (83) |
| model: jitter budget (ring noise, loop noise, quantization and spurs of both modes) | 658 (501) | 521 (434) | 550 (583) |
| model: of which quantization and spurs (25 model records, both modes) | 112 (87) | 99 (83) | 93 (95) |
| model: whole bench | 1067 (827) | 956 (777) | 949 (983) |
| logic (no corners: 23 cases and the reset test) | 83 (125) | | |
| flow (no corners: synthesis, place and route on 2 threads, timing at both corners) | 976 | | |

The faults run after the rest, each at every corner that its row has:

| fault | row | CPU seconds | caught by |
|---|---|---|---|
| filter_c1_half | phase_margin | 853 / 755 / 893 (tt / ss / ff) | 44.19 deg at ff (51.43 tt, 54.08 ss) |
| flow_no_hold_repair | flow_hold | 887 | -0.0931 ns |
| divider_word_reversed | divide_ratio | 278 / 255 / 289 | 23 wrong periods at every corner |
| lockdet_wide | logic_bench | 95 | 1 failed case (r7_two_slips) |

The CI run of 5d395a6 (`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME,
nothing else of this project running, this 8-core machine) took 63.7 minutes of wall time
(3822 s) and 337 CPU-minutes (19954 s user, 276 s system), with 1180 unit tests; the spec check
took 2663 s and the faults 875 s after it. It ended SIGNOFF PASS, but it is 3.7 minutes over
the 60 minutes that CI may take on this machine. Against the run of 50c3cc7 (52.4 minutes, 286
CPU-minutes) every simulating bench took 15 to 40 % more CPU, the loop bench at ff most (2915
CPU-seconds from 2091, its step run 1525 from 1152), and the loop bench at ff is still the long
pole of the spec check. The ring and its control path are 10/3 of their sizes, but with the same
device count, and the start search now writes the ring's own node as well; which of these, or
the machine's load, costs the time was not measured.

This is above CI's budgets of 60 minutes and 200 CPU-minutes. A 2-core machine would need at
least 169 minutes for 337 CPU-minutes, past CI's hard limit of 120, so the next revision must
cut about 140 CPU-minutes before CI runs on a smaller machine (pending, ci_budget). The model
rows can't move to a cheaper bench, because the locked rows name the model bench's figures, and
a fault on a model row reruns the whole bench, jitter budget included, at three corners. The
places to cut are the ring's kicked transients of the budget (419 to 543 CPU-seconds a corner,
run twice with the fault), the loop bench's start search (665 to 815 a corner) and the step run
(960 to 1525).

Each bench's time-out is about twice its longest corner's wall time: loop 60 minutes (ff, about
2050 s), model 25 (about 780 s at tt), spur 25 (about 830 s at ff), flow 20 (563 s under
`signoff sim`), vco 13 (about 420 s at ff), divider 10 (about 190 s) and logic 5 (about 72 s).

The cuts made so far: the locked rows are listed longest bench first, so the loop runs start at
once; the faults are listed longest first; the arrays of identical devices are single instances
with m (628 device instances in the whole core, from 872; doc/multiplier.rst); the step run is
56 cycles, not 60; the start search runs its first two passes side by side; band search and the
fit run their ring sweeps in parallel, and those sweeps hold the bias lines through their
operating point; the model bench's detector run takes the loop bench's tolerances and a 1.75 ps
step limit; the spur bench sweeps upward only, and the sampler's up-and-down sweep is `make
sampler`; the flow runs on 2 threads and leaves out the kit's KLayout DRC deck (about 20 minutes
of wall time, doc/flow.rst). Three cuts were tried and left out. KLU moved a divider edge of a
four-cycle step run by 0.03 ps and the phase errors of the 56-cycle step run by up to 0.3 ps on
the arrays with m at ff, for 11 and 5 % less CPU, so the whole core's decks keep the default
solver. A bracketed pump sweep in the loop bench would have waited for the fit and saved 3 s a
sweep (doc/loop.rst). A coarse 4 ps sweep in the spur bench moved single seeds' spurs by up to
9.9 dB and stopped one seed at ss (design failure note "Spur bench's coarse sweep moves the
dwell").

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| rtl/ | SystemVerilog of the logic |
| benches/ | command benches, their measurement code, the closed loop of the logic and the model, and the behavioural blocks of the settling run |
| model/ | the edge-by-edge loop model, its small-signal figures and lock criteria, and the modulator's reference |
| tables/ | the gm/ID and delay table generator |
| signoff/ | configuration, the copied limits and the pending list |
| flow/ | the logic's flow configuration, constraints and script |
| tests/ | pytest and cocotb tests; tests/cases holds the block figures of each corner (made by `make plant`), tests/faults the planted faults |
| doc/ | datasheet, design review table, design failure notes, the flow, faults, loop, logic and model, tables |
