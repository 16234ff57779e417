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


def word(freq):
    """k_int and F of a fractional target, N = 16 + 2 (k_int + F / 65536)."""
    x = (freq / F_REF - 16) / 2
    k_int = math.floor(x)
    return k_int, round((x - k_int) * FRACTION)


def ring_sources(ring):
    f = ring["f_hz"]
    equivalent = ring["vctrl_equivalent_v2_hz"]
    sources = [
        noise.Source("ring bias line", "oscillator", noise.VCTRL, tuple(f),
                     tuple(equivalent["bias_line"])),
        noise.Source("ring control mirrors", "oscillator", noise.VCTRL, tuple(f),
                     tuple(equivalent["mirrors"])),
        noise.Source("ring tails", "oscillator", noise.VCTRL, tuple(f),
                     tuple(equivalent["tails"])),
    ]
    white = float(ring["ring_white_rad2_s2_hz"])
    if not white >= 0:
        raise ValueError(f"ring white noise must not be negative, got {white}")
    f = np.asarray(f, dtype=float)
    sources.append(noise.Source("ring devices (impulse sensitivity)", "oscillator",
                                noise.OSCILLATOR, tuple(f), tuple(white / (2 * np.pi * f) ** 2)))
    return sources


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


def fractional_budget(plant, band, trim, ratio, ring, loop, workers=2):
    """Device noise through the fractional loop, plus the modulator's quantization with the
    pump's folding from the time-domain model, and the worst fractional spur."""
    gain, _ = operating(plant, band, trim, ratio)
    model = quantization.budget(plant, band, trim, workers=workers)
    extra = {"modulator quantization and folding": (QUANTIZATION_SHARE,
                                                    model["jitter"].rms_s, None, None)}
    result = noise.budget(gain, ring_sources(ring) + loop_sources(loop, plant.fref_hz),
                          plant.fref_hz, extra=extra)
    return result, model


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


def corner_budget(folder, plant, integer_point, fractional_point, workers=2):
    """Both jitter figures and the worst fractional spur at one corner.

    integer_point and fractional_point are the (band, trim) of the loop at 6.0 GHz and at
    5.3 GHz. The device noise is taken once, at the 6.0 GHz bias point, and goes through
    each loop's own transfer functions."""
    band, trim = integer_point
    ratio = round(INTEGER_HZ / plant.fref_hz)
    ring, loop = device_noise(folder, plant, band, trim, ratio, workers)
    integer = integer_budget(plant, band, trim, ratio, ring, loop)

    frac_band, frac_trim = fractional_point
    k_int, frac = word(FRACTIONAL_HZ)
    frac_ratio = 16 + 2 * (k_int + frac / FRACTION)
    fractional, model = fractional_budget(plant, frac_band, frac_trim, frac_ratio, ring, loop,
                                          workers)
    return {"integer": integer, "fractional": fractional, "model": model, "ring": ring,
            "loop": loop, "points": {"integer": (band, trim, ratio),
                                     "fractional": (frac_band, frac_trim, frac_ratio)}}


def report(figures):
    """Lines of the model bench: every source and share, then the rows."""
    band, trim, ratio = figures["points"]["integer"]
    print(f"budget integer at {INTEGER_HZ / 1e9:.1f} GHz: band {band}, trim {trim}, N {ratio}")
    print_budget("integer", figures["integer"])
    band, trim, ratio = figures["points"]["fractional"]
    print(f"budget fractional at {FRACTIONAL_HZ / 1e9:.1f} GHz: band {band}, trim {trim}, "
          f"N {ratio:.4f}; device noise from the 6.0 GHz bias point")
    print_budget("fractional", figures["fractional"], {})
    model = figures["model"]
    print(f"fractional_folding_ps = {model['folding_s'] * 1e12:.3f}")
    for spur in model["spurs"]:
        print(f"spur {spur.name}: band {spur.band}, trim {spur.trim}, {spur.dbc:.2f} dBc at "
              f"{spur.offset_hz / 1e6:.4f} MHz over {spur.analysed_cycles} cycles")
    worst = model["worst"]
    print("run of jitter_integer_ps, jitter_fractional_ps and frac_spur_dbc: estimate, "
          "schematic .noise and charge kicks at this corner through the loop model")
    print(f"jitter_integer_ps = {figures['integer'].total_s * 1e12:.3f}")
    print(f"jitter_fractional_ps = {figures['fractional'].total_s * 1e12:.3f}")
    print(f"frac_spur_dbc = {worst.dbc:.2f}")
    print(f"worst fractional spur: word {worst.name}")
    print(f"cpu_ring_noise_s = {figures['ring']['cpu_s']:.0f}")
    print(f"cpu_loop_noise_s = {figures['loop']['cpu_s']:.0f}")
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
        "folding_ps": model["folding_s"] * 1e12,
        "spurs": [{"word": s.name, "dbc": s.dbc, "offset_hz": s.offset_hz, "band": s.band,
                   "trim": s.trim} for s in model["spurs"]],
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


def page(corners):
    """doc/budget.rst from the summaries of each corner."""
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
                 for name in corners[names[0]]["fractional"]["by_source_ps"]]
    frac_rows.append(["total (jitter_fractional, at most 30 ps, stretch 20 ps)"]
                     + [ps(corners[c]["fractional"]["total_ps"]) for c in names])
    frac_rows.append(["of which folding by the pump"] + [ps(corners[c]["folding_ps"])
                                                         for c in names])
    words = [s["word"] for s in corners[names[0]]["spurs"]]
    spur_rows = []
    for index, word_name in enumerate(words):
        spur_rows.append([word_name] + [
            f"{corners[c]['spurs'][index]['dbc']:.1f} at "
            f"{corners[c]['spurs'][index]['offset_hz'] / 1e6:.3f} MHz" for c in names])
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

The device noise is taken at the 6.0 GHz bias point and carried by the 5.3 GHz loop.

{table(frac_rows, ["source"] + names)}

Fractional spurs
----------------

Largest line of the loop model's output spectrum for each word, in dBc, at its offset.
The fractional_spur row (a stretch row) asks for -35 dBc at most over every word.

{table(spur_rows, ["word"] + names)}

.. image:: phase_noise_tt.png
   :alt: phase noise by source at tt
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget by source.")
    parser.add_argument("what", choices=("corner", "page"))
    parser.add_argument("--json", type=Path, action="append", required=True,
                        help="figures of a corner: written by corner, read by page")
    parser.add_argument("--page", type=Path, help="reStructuredText page (page)")
    parser.add_argument("--plot", type=Path, help="phase noise by source (corner)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    if args.what == "page":
        if args.page is None:
            parser.error("page needs --page")
        corners = {}
        for path in args.json:
            figures = json.loads(path.read_text())
            corners[figures["corner"]] = figures
        args.page.write_text(page(corners))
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
