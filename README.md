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
   └──> [ qs_sampler ] ── early          [ qs_mash ] (RTL, clocked by div)
        [ qs_bias: beta multiplier ] ──> pump, oscillator
```

The divide ratio is N = 16 + 2k for k = 0 to 7. Integer mode uses k = 0 to 6 (4.0 to 7.0 GHz
in 500 MHz steps). In fractional mode the modulator adds -1 to +2 to an integer part of 1 to 5.

## Set-up and use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the modulator for ngspice and runs the loop bench at the typical corner, 6.0 GHz integer (`make loop CORNER=ss RATIO=24` for another corner or ratio) |
| `make check` | installs, builds everything from source, runs the unit tests and then `signoff run signoff/quollsynth.toml` whole (this is what `.ci/run` calls) |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45,
Icarus Verilog, Verilator and the ASAP7 kit under `$PDK_ROOT`. The last line of `signoff run`
gives its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of unmet rows and unbuilt parts, which CI
prints.

Other targets: `make tables` (gm/ID and delay tables at each corner, into build/tables/),
`make vco`, `make divider`, `make pump` (one block bench at `CORNER`), `make test` (unit tests
only). `make model`, `make budget`, `make wireload` and `make datasheet` are not built yet and
stop with an error.

## Results

Every figure below is from a schematic-level ngspice run of this revision on the ASAP7
models, at the corner named (tt 0.70 V 25 C, ss 0.665 V 125 C with passives +20%, ff 0.735 V
-40 C with passives -20%). Nothing is extracted, because no analog layout is drawn on ASAP7.
None of it is signed off: `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists what
is still open. The loop model, jitter, spur and logic rows are not built yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| band_floor (GHz) | at most 4.0 | 2.29 | 1.63 | 3.54 | vco bench |
| band_ceiling (GHz) | at least 7.0 | 10.83 | 7.72 | 15.51 | vco bench |
| band_overlap (%) | at least 20 | 51.5 | 39.6 | 56.8 | vco bench |
| divide_ratio (wrong periods) | 0 | 0 | 0 | 0 | divider bench, 8.0 GHz input |
| divider_edge (ps p-p) | at most 2 | 0.065 | 0.126 | 0.049 | divider bench, modulator sequence |
| lock phase (ps p-p, last 16 cycles) | at most 5 | 1.39 | 2.02 | 0.25 | loop bench, settling run |
| lock frequency (ppm) | at most 100 | 21.7 | 32.0 | 3.9 | loop bench, settling run |
| lock count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, transistor run |
| lock correction (wrong cycles) | 0 | 0 | 0 | 0 | loop bench, transistor run |
| power (mW) | at most 12 | 1.53 | 1.15 | 2.02 | loop bench, transistor run |

The vco and divider figures come from the CI run of `signoff run signoff/quollsynth.toml` on
this revision's circuits. The loop figures come from `make loop CORNER=X` on this revision
(the CI run before it had the settling run's old solver options and stopped at ff). The
settling run holds the ring and divider as an XSPICE oscillator fitted to the transistor ring
at that corner, and the transistor run has the whole loop on transistors with the modulator in
d_cosim (doc/loop.rst). Power is taken at the operating point of each corner, and only the
typical one is a row of the specification.

Other block figures at tt: the ring and buffer draw 1.41 mW near 6 GHz (vco bench), the whole
divider 0.017 mW at 6 GHz (divider bench), and the bias, detector, sampler and pump 0.058 mW
(pump bench). Kvco near 6 GHz is 7.3 GHz/V at tt, 5.9 at ss and 7.9 at ff, above the plan's
5 GHz/V. The ring drifts by -1.3 to +2.5% at a fixed code over -40 to 125 C and 0.665 to
0.735 V (`make vco-drift`, tt models, band 4 at 0.35 V). Every target from 4.0 to 7.0 GHz sits
at least 7.4% (tt), 4.3% (ss) and 9.2% (ff) inside the ends of the band that band search keeps
for it (`hold_margin_pct` of the vco bench).

CPU time a corner, measured on this machine with one ngspice thread a run:

| bench | tt | ss | ff |
|---|---|---|---|
| vco | 246 s | 238 s | 255 s |
| divider (two runs in parallel) | 528 s | 517 s | 532 s |
| pump (`make pump`, not in sign-off) | 663 s | 681 s | 541 s |
| loop: band search and fit | 55 s | 51 s | 51 s |
| loop: settling run (1.6 us) | 989 s | 944 s | 1086 s |
| loop: transistor run (12 cycles) | 453 s | 401 s | 514 s |

The whole of CI (`.ci/run` on a clean clone: install, tables, modulator build, unit tests and
`signoff run`) took 2180 s on this 8-core machine (SIGNOFF OPEN, 14 of 27 rows met).

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| rtl/ | SystemVerilog of the logic |
| benches/ | command benches, their measurement code and the behavioural blocks of the settling run |
| model/ | the modulator's reference (the loop model is not built yet) |
| tables/ | the gm/ID and delay table generator |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | pytest and cocotb tests |
| doc/ | design review table, design failure notes, tables |
