#!/usr/bin/env python3
"""Jitter budget by source: device noise from .noise and the ring's impulse sensitivity, carried
to the output by the loop model's transfer functions. Every figure here is an estimate."""

from __future__ import annotations

import argparse
import datetime
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import compare_runs  # noqa: E402
import loop_noise  # noqa: E402
import ring_noise  # noqa: E402
import rst  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from model import noise, quantization, smallsignal  # noqa: E402
from model.blocks import BANDS, Blocks  # noqa: E402

F_REF = 250e6
INTEGER_HZ = 6.0e9
FRACTIONAL_HZ = 5.3e9
TARGET_BANDWIDTH = 4.2e6
FRACTION = 65536

# shares of the integer budget, ps rms
SHARES_PS = {
    "oscillator": 2.5,
    "pump and detector": 1.5,
    "filter": 1.2,
    "divider": 0.5,
    "reference": 0.1,
}
QUANTIZATION_SHARE = "quantization and folding"
CONTROL_LINES = {"bias_line": "ring bias line", "mirrors": "ring control mirrors",
                 "tails": "ring tails"}
LONG_RECORDS = ROOT / "doc" / "runs" / "spur_long.json"


def word(freq):
    """k_int and F of a fractional target, N = 16 + 2 (k_int + F / 65536)."""
    x = (freq / F_REF - 16) / 2
    k_int = math.floor(x)
    return k_int, round((x - k_int) * FRACTION)


def ring_sources(ring):
    f = ring["f_hz"]
    equivalent = ring["vctrl_equivalent_v2_hz"]
    sources = [
        noise.Source(CONTROL_LINES[group], "oscillator", noise.VCTRL, tuple(f),
                     tuple(equivalent[group])) for group in ring_noise.GROUPS
    ]
    white = float(ring["ring_white_rad2_s2_hz"])
    if not white >= 0:
        raise ValueError(f"ring white noise must not be negative, got {white}")
    f = np.asarray(f, dtype=float)
    sources.append(noise.Source("ring devices (impulse sensitivity)", "oscillator",
                                noise.OSCILLATOR, tuple(f), tuple(white / (2 * np.pi * f) ** 2)))
    return sources


def control_lines(gain, control, f_ref=F_REF):
    """Jitter in seconds of each control path group, under the budget's line names, and of
    each device of the mirrors group, from run_control's vctrl-referred densities."""
    f = tuple(ring_noise.F_GRID)

    def jitter(densities):
        sources = [noise.Source(name, "oscillator", noise.VCTRL, f, tuple(density))
                   for name, density in densities.items()]
        return noise.budget(gain, sources, f_ref).jitter_by_source_s

    groups = {CONTROL_LINES[group]: control["vctrl"][group] for group in ring_noise.GROUPS}
    mirrors = {device: density for device, density in control["devices"].items()
               if ring_noise.noise_group(device) == "mirrors"}
    if not mirrors:
        raise ValueError("no device of the control mirrors in the control run")
    return jitter(groups), jitter(mirrors)


def loop_sources(loop, f_ref=F_REF):
    f = tuple(loop["f_hz"])
    return [
        noise.Source("pump", "pump and detector", noise.CURRENT, f,
                     tuple(loop["pump_a2_hz_average"])),
        noise.edge_source("detector", "pump and detector", float(loop["detector_edge_s"]), f_ref),
        noise.Source("filter resistors", "filter", noise.VCTRL, f,
                     tuple(loop["filter_vctrl_v2_hz"])),
        noise.edge_source("divider and resync", "divider", float(loop["divider_edge_s"]), f_ref),
        noise.reference_source(),
    ]


def operating(plant, band, trim, ratio):
    gain = smallsignal.open_loop(plant, band, trim, ratio)
    point = smallsignal.operating_point(plant, band, trim, ratio)
    return gain, point


def device_noise(folder, plant, band, trim, ratio, workers=2):
    """The ring's and the loop's .noise and kick runs at the point's bias, side by side."""
    _, point = operating(plant, band, trim, ratio)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(ring_noise.ring_noise, folder / "ring", band, point.vlock_v,
                           workers=workers)
        loop = pool.submit(loop_noise.loop_noise, folder / "loop", trim, point.vlock_v,
                           workers=1)
        return ring.result(), loop.result()


def integer_budget(plant, band, trim, ratio, ring, loop):
    gain, _ = operating(plant, band, trim, ratio)
    return noise.budget(gain, ring_sources(ring) + loop_sources(loop, plant.fref_hz),
                        plant.fref_hz)


def fractional_budget(plant, band, trim, ratio, ring, loop, words, workers=2):
    """Device noise through the fractional loop, plus the modulator's quantization with the
    pump's folding from the time-domain model, in mode 1 and in the dithered mode, and the
    spurs of both modes over the words."""
    gain, _ = operating(plant, band, trim, ratio)
    model = quantization.budget(plant, band, trim, words=words, workers=workers)
    sources = ring_sources(ring) + loop_sources(loop, plant.fref_hz)
    results = {}
    for mode, key in (("plain", "jitter"), ("dithered", "jitter_dithered")):
        extra = {"modulator quantization and folding": (QUANTIZATION_SHARE, model[key].rms_s,
                                                        None, None)}
        results[mode] = noise.budget(gain, sources, plant.fref_hz, extra=extra)
    return results, model


def print_budget(label, result, shares=SHARES_PS):
    for name, value in result.jitter_by_source_s.items():
        key = name.replace(" ", "_").replace("(", "").replace(")", "")
        print(f"{label}_source_{key}_ps = {value * 1e12:.3f}")
    for share, value in result.jitter_by_share_s.items():
        key = share.replace(" ", "_")
        print(f"{label}_share_{key}_ps = {value * 1e12:.3f}")
        allowed = shares.get(share)
        if allowed is not None:
            verdict = "within" if value * 1e12 <= allowed else "above"
            print(f"{label} share {share}: {value * 1e12:.3f} ps, {verdict} its "
                  f"{allowed} ps")


def scan_words(plant):
    """The model's spur words at one corner: the fixed set and the worst of the linear
    pre-scan. Returns (words, the pre-scan's result)."""
    fixed = quantization.SCAN_WORDS
    found, chosen, scanned, cpu = quantization.prescan(
        plant, exclude=[(word.k_int, word.frac) for word in fixed])
    return tuple(fixed) + tuple(found), {"words": found, "levels": chosen, "scanned": scanned,
                                         "cpu_s": cpu}


def corner_budget(folder, plant, integer_point, fractional_point, workers=2, scan=None):
    """Both jitter figures and the fractional spurs of both modes at one corner.

    integer_point and fractional_point are the (band, trim) of the loop at 6.0 GHz and at
    5.3 GHz. The device noise is taken once, at the 6.0 GHz bias point, and goes through
    each loop's own transfer functions. scan is scan_words' result, taken here when None."""
    band, trim = integer_point
    ratio = round(INTEGER_HZ / plant.fref_hz)
    ring, loop = device_noise(folder, plant, band, trim, ratio, workers)
    integer = integer_budget(plant, band, trim, ratio, ring, loop)

    words, prescan = scan_words(plant) if scan is None else scan
    frac_band, frac_trim = fractional_point
    k_int, frac = word(FRACTIONAL_HZ)
    frac_ratio = 16 + 2 * (k_int + frac / FRACTION)
    fractional, model = fractional_budget(plant, frac_band, frac_trim, frac_ratio, ring, loop,
                                          words, workers)
    return {"integer": integer, "fractional": fractional["plain"],
            "fractional_dithered": fractional["dithered"], "model": model, "prescan": prescan,
            "ring": ring, "loop": loop,
            "points": {"integer": (band, trim, ratio),
                       "fractional": (frac_band, frac_trim, frac_ratio)}}


def worse_mode(figures):
    """The fractional mode of the larger jitter, as (name, Budget); mode 1 wins a tie."""
    plain, dithered = figures["fractional"], figures["fractional_dithered"]
    return ("dithered", dithered) if dithered.total_s > plain.total_s else ("plain", plain)


def report(figures):
    """Lines of the model bench: every source and share, then the rows."""
    band, trim, ratio = figures["points"]["integer"]
    print(f"budget integer at {INTEGER_HZ / 1e9:.1f} GHz: band {band}, trim {trim}, N {ratio}")
    print_budget("integer", figures["integer"])
    band, trim, ratio = figures["points"]["fractional"]
    print(f"budget fractional at {FRACTIONAL_HZ / 1e9:.1f} GHz: band {band}, trim {trim}, "
          f"N {ratio:.4f}; device noise from the 6.0 GHz bias point")
    print_budget("fractional", figures["fractional"], {})
    print_budget("fractional_dithered", figures["fractional_dithered"], {})
    model = figures["model"]
    print(f"fractional_folding_ps = {model['folding_s'] * 1e12:.3f}")

    prescan = figures["prescan"]
    print(f"pre-scan: linear loop, mode 1, {prescan['scanned']} words (a/b, b up to "
          f"{quantization.PRESCAN_DENOMINATOR}, k_int 1 to 5), cpu {prescan['cpu_s']:.1f} s")
    for found, (dbc, _, _, offset) in zip(prescan["words"], prescan["levels"]):
        print(f"pre-scan word {found.name}: k_int {found.k_int}, frac {found.frac}, "
              f"{dbc:.2f} dBc at {offset / 1e6:.4f} MHz")
    for spur in model["spurs_plain"] + model["spurs_dithered"]:
        print(quantization.spur_line(spur))

    plain, dithered = model["worst_plain"], model["worst_dithered"]
    mode, worse = worse_mode(figures)
    print("run of jitter_integer_ps, jitter_fractional_ps and frac_spur_dbc: estimate, "
          "schematic .noise and charge kicks at this corner through the loop model")
    print(f"jitter_integer_ps = {figures['integer'].total_s * 1e12:.3f}")
    print(f"jitter_fractional_plain_ps = {figures['fractional'].total_s * 1e12:.3f}")
    print(f"jitter_fractional_dithered_ps = "
          f"{figures['fractional_dithered'].total_s * 1e12:.3f}")
    print(f"jitter_fractional_ps = {worse.total_s * 1e12:.3f}")
    print(f"jitter_fractional is the {mode} mode's")
    print("frac_spur_dbc is the dithered mode's (the product's fractional mode): the larger "
          f"of its largest line ({quantization.DITHER_LINE_DB:g} dB over the median of "
          f"{2 * quantization.LINE_HALF_WIDTH + 1} bins) and the floor, from "
          f"{quantization.DITHER_LOW_HZ / 1e3:g} kHz to one bin below fref/2")
    print(f"frac_spur_dbc = {dithered.dbc:.2f}")
    print(f"frac_spur_offset_mhz = {dithered.offset_hz / 1e6:.4f}")
    print(f"frac_spur_lines = {sum(spur.lines for spur in model['spurs_dithered'])}")
    print(f"worst fractional spur, dithered mode: word {dithered.name}")
    print(f"frac_spur_plain_dbc = {plain.dbc:.2f}")
    print(f"frac_spur_plain_offset_mhz = {plain.offset_hz / 1e6:.4f}")
    print(f"worst fractional spur, mode 1: word {plain.name}")
    print(f"cpu_ring_noise_s = {figures['ring']['cpu_s']:.0f}")
    print(f"cpu_loop_noise_s = {figures['loop']['cpu_s']:.0f}")
    print(f"cpu_prescan_s = {prescan['cpu_s']:.0f}")
    print(f"cpu_quantization_s = {model['cpu_s']:.0f}")


def summary(figures, plant_name):
    """JSON-able figures of one corner for the page."""
    def share(result):
        return {"total_ps": result.total_s * 1e12,
                "by_source_ps": {k: v * 1e12 for k, v in result.jitter_by_source_s.items()},
                "by_share_ps": {k: v * 1e12 for k, v in result.jitter_by_share_s.items()}}
    model = figures["model"]
    ring, loop = figures["ring"], figures["loop"]
    return {
        "plant": plant_name,
        "points": figures["points"],
        "integer": share(figures["integer"]),
        "fractional": share(figures["fractional"]),
        "fractional_dithered": share(figures["fractional_dithered"]),
        "folding_ps": model["folding_s"] * 1e12,
        "spurs": [spur._asdict() for spur in model["spurs_plain"] + model["spurs_dithered"]],
        "prescan": {"scanned": figures["prescan"]["scanned"],
                    "cpu_s": figures["prescan"]["cpu_s"],
                    "words": [{"word": found.name, "k_int": found.k_int, "frac": found.frac,
                               "dbc": level[0], "offset_hz": level[3]}
                              for found, level in zip(figures["prescan"]["words"],
                                                      figures["prescan"]["levels"])]},
        "ring": {key: ring[key] for key in ("freq_hz", "kvco_hz_per_v", "kbias_hz_per_v",
                                            "gamma") if key in ring},
        "loop": {key: loop[key] for key in ("pump_duty", "detector_edge_s", "divider_edge_s")
                 if key in loop},
    }


# a point of the loop without the cold starts

def ideal_point(plant, freq):
    """Band that band search keeps and the small-signal trim code at the trim ratio."""
    preset = plant.preset.voltage_v
    centres = {band: plant.band_curve(band).at(preset) for band in range(BANDS)}
    band = vco.kept_band(centres, freq)
    ratio = round(vco.trim_point(freq) / plant.fref_hz)
    code, _ = smallsignal.trim_for_bandwidth(plant, band, ratio, TARGET_BANDWIDTH)
    return band, code


# plot and page

def plot(result, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = np.zeros_like(result.f_hz)
    for name, s in sorted(result.by_source.items(), key=lambda item: -np.max(item[1])):
        total = total + s
        axes.semilogx(result.f_hz, noise.ssb_dbc_hz(s), linewidth=1.0,
                      label=f"{name} ({result.jitter_by_source_s[name] * 1e12:.2f} ps)")
    axes.semilogx(result.f_hz, noise.ssb_dbc_hz(total), color="black", linewidth=1.6,
                  label=f"total ({result.total_s * 1e12:.2f} ps)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def commit():
    try:
        text = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--",
                                "circuits", "benches", "model"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"no commit to name: {error}") from error
    return text + (" with uncommitted changes" if dirty else "")


def long_record_rows(records):
    """Rows of the long-record words: word, corner, mode 1 and mode 2 levels, and the
    fractional_spur row's verdict on mode 2."""
    row = next(row for row in compare_runs.read_limits() if row["name"] == "fractional_spur")
    rows = []
    for corner in records["corners"]:
        spurs = corner["spurs"]
        for plain, dithered in zip(spurs[0::2], spurs[1::2]):
            if plain["name"] != dithered["name"] or plain["dither"] or not dithered["dither"]:
                raise ValueError("long-record figures are not in mode 1, mode 2 pairs")
            kind = "line" if dithered["lines"] and dithered["dbc"] == dithered["line_dbc"] \
                else "floor"
            verdict = "met" if compare_runs.meets(row, dithered["dbc"]) else "missed"
            rows.append([plain["name"], corner["corner"],
                         f"{plain['dbc']:.1f} at {plain['offset_hz'] / 1e3:.2f} kHz",
                         f"{dithered['dbc']:.1f} ({kind}) at "
                         f"{dithered['offset_hz'] / 1e3:.2f} kHz", verdict])
    return rows


def page(corners, long_records):
    """doc/budget.rst from the summaries of each corner and the long-record words."""
    names = list(corners)
    sources = list(corners[names[0]]["integer"]["by_source_ps"])
    shares = list(corners[names[0]]["integer"]["by_share_ps"])

    def table(rows, header):
        return "\n".join(rst.list_table(header, rows)[:-1])

    def ps(value):
        return f"{value:.2f}"

    integer_rows = [[name] + [ps(corners[c]["integer"]["by_source_ps"][name]) for c in names]
                    for name in sources]
    integer_rows.append(["total (jitter_integer, at most 5 ps)"]
                        + [ps(corners[c]["integer"]["total_ps"]) for c in names])
    def verdict(share):
        allowed = SHARES_PS[share]
        above = [c for c in names if corners[c]["integer"]["by_share_ps"][share] > allowed]
        return "above at " + ", ".join(above) if above else "within"

    share_rows = [[share, ps(SHARES_PS[share])]
                  + [ps(corners[c]["integer"]["by_share_ps"][share]) for c in names]
                  + [verdict(share)] for share in shares]
    frac_rows = [[name] + [ps(corners[c]["fractional"]["by_source_ps"][name]) for c in names]
                 + [ps(corners[c]["fractional_dithered"]["by_source_ps"][name])
                    for c in names]
                 for name in corners[names[0]]["fractional"]["by_source_ps"]]
    frac_rows.append(["total (jitter_fractional, at most 30 ps, stretch 20 ps)"]
                     + [ps(corners[c][mode]["total_ps"])
                        for mode in ("fractional", "fractional_dithered") for c in names])
    frac_rows.append(["of which folding by the pump (mode 1)"]
                     + [ps(corners[c]["folding_ps"]) for c in names] + ["" for c in names])
    frac_header = (["source"] + [f"{c} mode 1" for c in names]
                   + [f"{c} mode 2" for c in names])

    def level(spur):
        text = f"{spur['dbc']:.1f} at {spur['offset_hz'] / 1e6:.3f}"
        if spur["dither"]:
            text += " (line)" if spur["lines"] and spur["dbc"] == spur["line_dbc"] else \
                " (floor)"
        return text

    spur_rows = []
    words = []
    for c in names:
        for spur in corners[c]["spurs"]:
            if spur["name"] not in words:
                words.append(spur["name"])
    for word_name in words:
        row = [word_name]
        for dither in (False, True):
            for c in names:
                found = [spur for spur in corners[c]["spurs"]
                         if spur["name"] == word_name and spur["dither"] == dither]
                row.append(level(found[0]) if found else "not run")
        spur_rows.append(row)
    spur_header = (["word"] + [f"{c} mode 1" for c in names]
                   + [f"{c} mode 2" for c in names])
    prescan_rows = [[c, ", ".join(f"{w['word']} ({w['dbc']:.1f} dBc at "
                                  f"{w['offset_hz'] / 1e6:.3f} MHz)"
                                  for w in corners[c]["prescan"]["words"]),
                     str(corners[c]["prescan"]["scanned"]),
                     f"{corners[c]['prescan']['cpu_s']:.0f}"] for c in names]
    long_rows = long_record_rows(long_records)
    points = ", ".join(f"{c}: band {corners[c]['points']['integer'][0]}, trim "
                       f"{corners[c]['points']['integer'][1]}" for c in names)
    runs = "\n".join(f"- ``{corners[c]['run']}``" for c in names)
    text = f""".. Generated by benches/budget.py (make budget). Do not edit.

Jitter budget
=============

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices are
silent in a transient, so each source is taken from .noise at a bias point of the cycle, and
the ring's own devices through its impulse sensitivity function, measured with small charge
kicks in one transient at 6.0 GHz. Each source then goes through the loop model's transfer
function to the output (the loop gain of the trimmed loop at that corner), and the output
phase noise is integrated from 10 kHz to 100 MHz. The reference is a -150 dBc/Hz floor at
250 MHz. The fractional figure adds the MASH 1-1 quantization noise, folded by the pump's
up and down mismatch, from the loop model's own time-domain run.

The detector and divider edges are upper estimates. Each gate's noise is read at its static
switching point and divided by its slew, which overstates a gate that passes its switching
point faster than its noise decorrelates (by about 1.4 to 2 times for these gates). The pump's
noise is taken as gated by its on-time in lock. The thermal noise of the ring's tails is
counted twice, in the tails' own line (the control current's low-frequency noise) and again
through the impulse sensitivity, so the oscillator's figure is a little high.

The runs of this page (``make budget``), one a corner:

{runs}

Block figures come from the committed plant files (schematic transistor runs), and the loop
points from the small-signal trim ({points}). The model bench takes the same figures at the
band and trim code that its own cold starts end with.

Integer mode at 6.0 GHz
-----------------------

Jitter of each source in ps rms.

{table(integer_rows, ["source"] + names)}

By share of the integer budget, in ps rms.

{table(share_rows, ["share", "budget"] + names + ["verdict"])}

Fractional mode at 5.3 GHz
--------------------------

The device noise is taken at the 6.0 GHz bias point and carried by the 5.3 GHz loop, in
mode 1 (the plain MASH 1-1) and mode 2 (the dithered modulator). The jitter_fractional row
takes the worse of the two.

{table(frac_rows, frac_header)}

Fractional spurs
----------------

Mode 1 repeats, so each of its words is taken over whole modulator periods with a
rectangular window, which reads every line exactly. Mode 2 never repeats. It is taken over
{quantization.DITHER_CYCLES} reference cycles after {quantization.SETTLE_CYCLES} cycles of
settling, with a flat-top window, and a line is a bin that stands
{quantization.DITHER_LINE_DB:g} dB above the median of the {2 * quantization.LINE_HALF_WIDTH + 1}
bins around it, judged from {quantization.DITHER_LOW_HZ / 1e3:g} kHz to one bin below fref/2.
The largest bin that is not a line is the floor, read as a line would be (its power in the
window's noise bandwidth, {quantization.DITHER_CYCLES} cycles giving 7.63 kHz bins). Each
mode-2 entry is the larger of its largest line and its floor, marked as which, so a line that
stands too little above its neighbours to be called still counts. Levels are in dBc at their
offset in MHz. The fractional_spur row (a stretch row, at most -35 dBc) judges mode 2, the
mode that a user sets for fractional synthesis, and the model bench prints mode 1's worst
line as frac_spur_plain_dbc.

The words are 1/2, 1/8, 3/8, 1/16, 1/32 and 1/256 above k_int 2, the 5.3 GHz word, and the
four worst fractions of a linear pre-scan at that corner. The pre-scan takes every fraction
a/b with b up to {quantization.PRESCAN_DENOMINATOR}, rounded to 16 bits, at k_int 1 to 5
in a linear loop (the divider's phase through the closed loop at the word's own band and
trim code), and keeps each fraction once at its worst k_int.

{table(prescan_rows, ["corner", "pre-scan words (linear, mode 1)", "words scanned", "CPU s"])}

{table(spur_rows, spur_header)}

Words with lines under 30 kHz
-----------------------------

A mode-1 word near an integer or near one half repeats only every 131072 cycles, so its
lines lie 1.9 kHz apart and fall under the lowest offset that a record of
{quantization.DITHER_CYCLES} cycles can judge. These words run in ``make spur-long``: mode 1
over its whole period and mode 2 over {long_records["cycles"]} cycles, judged from
{long_records["low_hz"] / 1e3:.2f} kHz ({long_records["run"]}).

{table(long_rows, ["word", "corner", "mode 1", "mode 2", "fractional_spur on mode 2"])}

.. image:: phase_noise_tt.png
   :alt: phase noise by source at tt
"""
    return text


def long_words(workers):
    """make spur-long: the long-record words at every corner on the committed plant files."""
    started = spice.cpu_seconds()
    corners = []
    cycles = quantization.LONG_CYCLES
    for name in ("tt", "ss", "ff"):
        plant = Blocks.from_dict(json.loads(
            (ROOT / "tests" / "cases" / f"plant_{name}.json").read_text()))
        spurs = quantization.long_records(plant, cycles=cycles, workers=workers)
        for spur in spurs:
            print(f"{name}: {quantization.spur_line(spur)}", flush=True)
        corners.append({"corner": name, "spurs": [spur._asdict() for spur in spurs]})
    cpu = spice.cpu_seconds() - started
    print(f"cpu_spur_long_s = {cpu:.0f}")
    return {"generator": "benches/budget.py long (make spur-long); generated, do not edit",
            "run": f"make spur-long on {commit()}, loop model on the committed plant files, "
                   f"{cpu / 60:.0f} CPU-minutes",
            "cycles": cycles, "low_hz": 8 * F_REF / cycles,
            "line_margin_db": quantization.DITHER_LINE_DB, "corners": corners}


def control(folder):
    """make budget's three control path lines at the trimmed 6.0 GHz loop of this corner, and
    the mirrors by device, from the control deck alone (seconds, not minutes)."""
    started = spice.cpu_seconds()
    name = spice.corner()["name"]
    plant = Blocks.from_dict(json.loads((ROOT / "tests" / "cases" / f"plant_{name}.json")
                                        .read_text()))
    band, trim = ideal_point(plant, INTEGER_HZ)
    ratio = round(INTEGER_HZ / plant.fref_hz)
    gain, point = operating(plant, band, trim, ratio)
    found = ring_noise.control_noise(folder, band, point.vlock_v)
    lines, devices = control_lines(gain, found, plant.fref_hz)
    print(f"corner = {name}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_v = {point.vlock_v:.4f}")
    print(f"rbias_v = {found['bias_line']['rbias_v']:.4f}")
    print(f"rbias_settle_ns = {found['bias_line']['settle_s'] * 1e9:.1f}")
    for line, value in lines.items():
        print(f"{line.replace(' ', '_')}_ps = {value * 1e12:.3f}")
    total = sum(value ** 2 for value in devices.values())
    for device, value in sorted(devices.items(), key=lambda item: -item[1]):
        print(f"mirror_{device.split('.')[-1]}_ps = {value * 1e12:.3f} "
              f"({100 * value ** 2 / total:.0f} %)")
    print(f"cpu_control_s = {spice.cpu_seconds() - started:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget by source.")
    parser.add_argument("what", choices=("corner", "page", "long", "control"))
    parser.add_argument("--json", type=Path, action="append",
                        help="figures of a corner: written by corner, read by page")
    parser.add_argument("--page", type=Path, help="reStructuredText page (page)")
    parser.add_argument("--plot", type=Path, help="phase noise by source (corner)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.what == "control":
        return control(spice.workdir(f"budget/control_{spice.corner()['name']}"))
    if not args.json:
        parser.error(f"{args.what} needs --json")

    if args.what == "page":
        if args.page is None:
            parser.error("page needs --page")
        corners = {}
        for path in args.json:
            figures = json.loads(path.read_text())
            corners[figures["corner"]] = figures
        args.page.write_text(page(corners, json.loads(LONG_RECORDS.read_text())))
        return 0

    if args.what == "long":
        args.json[0].write_text(json.dumps(long_words(args.workers), indent=1) + "\n")
        return 0

    started = spice.cpu_seconds()
    name = spice.corner()["name"]
    plant_path = ROOT / "tests" / "cases" / f"plant_{name}.json"
    plant = Blocks.from_dict(json.loads(plant_path.read_text()))
    if plant.corner != name:
        raise ValueError(f"{plant_path} holds corner {plant.corner}, not {name}")
    figures = corner_budget(spice.workdir(f"budget/{name}"), plant,
                            ideal_point(plant, INTEGER_HZ), ideal_point(plant, FRACTIONAL_HZ),
                            args.workers)
    report(figures)
    if args.plot:
        plot(figures["integer"], f"Phase noise by source, integer mode at 6.0 GHz, {name}\n"
             "estimate: schematic .noise and charge kicks through the loop model", args.plot)
    result = summary(figures, plant_path.name)
    result["corner"] = name
    result["run"] = (f"QS_CORNER={name} python3 benches/budget.py corner on {commit()}, "
                     + datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
    result["cpu_s"] = spice.cpu_seconds() - started
    args.json[0].parent.mkdir(parents=True, exist_ok=True)
    args.json[0].write_text(json.dumps(result, indent=1) + "\n")
    print(f"cpu_budget_s = {result['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, RuntimeError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
