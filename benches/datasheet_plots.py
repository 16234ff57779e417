#!/usr/bin/env python3
"""The datasheet's plots: tuning curves of the bands and the lock transient at tt."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loopmeasure as lm  # noqa: E402
import vco  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
PLANTS = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
T_REF = 4e-9
SETTLED_CYCLES = 16
TUNING = "datasheet_tuning.png"
LOCK = "datasheet_lock.png"
INDEX = "datasheet_plots.json"


class PlotError(ValueError):
    pass


# band curves

def plant_bands(path):
    """Each band's (vctrl, frequency) and the pump's window from a plant file."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"missing {path}")
    data = json.loads(path.read_text())
    try:
        bands = [(np.asarray(band["vctrl_v"], float), np.asarray(band["freq_hz"], float))
                 for band in data["bands"]]
        window = tuple(float(value) for value in data["window_v"])
        generator = data["generator"]
    except (KeyError, TypeError) as error:
        raise PlotError(f"{path}: no {error}") from None
    if len(bands) != vco.BANDS or len(window) != 2:
        raise PlotError(f"{path} holds {len(bands)} bands and a window of {len(window)} ends")
    for volts, freqs in bands:
        vco._curve(volts, freqs)
    return bands, window, generator


def deck_points(path):
    """Control voltages and transient length of one vco bench deck."""
    text = Path(path).read_text()
    values = re.search(r"^foreach v (.+)$", text, re.MULTILINE)
    tran = re.search(r"^\s*tran 1p (\S+) 0 ", text, re.MULTILINE)
    if not values or not tran:
        raise PlotError(f"{path} is not a vco bench sweep")
    return [float(value) for value in values.group(1).split()], float(tran.group(1))


def latest(folder, names):
    """The newest of some decks that ran to the end, or None."""
    done = [folder / f"{name}.sp" for name in names if (folder / f"{name}.sp").exists()]
    done = [path for path in done
            if all((folder / f"{path.stem}_{k}.txt").exists()
                   for k in range(len(deck_points(path)[0])))]
    return max(done, key=lambda path: path.stat().st_mtime) if done else None


def bench_bands(folder, vdd):
    """Each band's (vctrl, frequency) from a vco bench run folder.

    The bench first runs a band from an operating point guess, then without it, then with a
    larger shunt, and keeps the first that runs; points with too few edges run again longer
    under the name with _long. So the newest complete deck of each kind is the one used."""
    folder = Path(folder)
    bands = []
    for band in range(vco.BANDS):
        name = f"band{band}"
        first = latest(folder, [name, f"{name}_plain", f"{name}_shunt"])
        if first is None:
            raise PlotError(f"{folder} holds no complete sweep of band {band}")
        volts, stop = deck_points(first)
        freqs = points(first, len(volts), stop, vdd)
        again = latest(folder, [f"{name}_long", f"{name}_long_plain", f"{name}_long_shunt"])
        if again is not None and again.stat().st_mtime > first.stat().st_mtime:
            long_volts, long_stop = deck_points(again)
            for volts_k, freq in zip(long_volts, points(again, len(long_volts), long_stop, vdd)):
                freqs[volts.index(volts_k)] = freq
        if any(freq is None for freq in freqs):
            raise PlotError(f"band {band} has a point without enough edges in {folder}")
        bands.append((np.asarray(volts), np.asarray(freqs, float)))
    return bands


def points(deck, count, stop, vdd):
    freqs = []
    for k in range(count):
        t, v, _ = vco.spice.read(deck.parent / f"{deck.stem}_{k}.txt")
        edges = waveform.crossings(t, v, vdd / 2, "rise")
        edges = edges[(edges >= vco.SETTLE) & (edges <= stop)]
        freqs.append(waveform.frequency(t, v, vdd / 2, vco.SETTLE, stop)
                     if len(edges) >= vco.EDGES else None)
    return freqs


def bench_window(log):
    text = Path(log).read_text()
    ends = [re.search(rf"^window_{end}_v = ([0-9.]+)$", text, re.MULTILINE)
            for end in ("low", "high")]
    if not all(ends):
        raise PlotError(f"{log} gives no pump window")
    return tuple(float(found.group(1)) for found in ends)


def tuning_plot(out, plants, plant_run, bench, bench_window_v, bench_run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(plants), figsize=(12, 4.2), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, vco.BANDS))
    for axis, (corner, (bands, window, _)) in zip(axes, plants.items()):
        axis.axvspan(*window, color="0.9", label="pump window (code 16)")
        for band, (volts, freqs) in enumerate(bands):
            axis.plot(volts, freqs / 1e9, color=colours[band], label=f"band {band}")
        if corner == "tt" and bench is not None:
            for volts, freqs in bench:
                axis.plot(volts, freqs / 1e9, "k.", markersize=4)
            axis.axvline(bench_window_v[0], color="k", linewidth=0.6, linestyle=":")
            axis.axvline(bench_window_v[1], color="k", linewidth=0.6, linestyle=":")
        axis.axhspan(4.0, 7.0, color="tab:red", alpha=0.06)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[-1].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.suptitle("Ring bands against vctrl, schematic (shaded band: 4.0 to 7.0 GHz)",
                    fontsize=10)
    figure.text(0.01, 0.01, f"lines: {plant_run}; dots at tt: {bench_run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)


# lock transient

def settling(folder, vdd):
    """Phase error at each reference edge and vctrl against time, from the settling run."""
    path = Path(folder) / "settle.txt"
    columns = vco.spice.read(path)
    if len(columns) != 8:
        raise PlotError(f"{path} holds {len(columns) // 2} vectors, not ref, div, vctrl and en")
    t, ref, div, vctrl = columns[0], columns[1], columns[3], columns[5]
    ref_edges = waveform.crossings(t, ref, vdd / 2)
    div_edges = waveform.crossings(t, div, vdd / 2)
    ref_edges = ref_edges[ref_edges <= t[-1] - T_REF / 2]
    # The first reference edges can fall before the divider's first edge, so pairing starts
    # at the first edge that has one.
    for skip in range(len(ref_edges)):
        try:
            times, errors = lm.reference_cycles(ref_edges[skip:], div_edges, T_REF,
                                                len(ref_edges) - skip, last=False)
            return t, vctrl, times, errors
        except ValueError:
            continue
    raise PlotError(f"{path}: no reference edge pairs with a divider edge")


def lock_plot(out, t, vctrl, times, errors, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    top.axvspan(times[-SETTLED_CYCLES] * 1e9, times[-1] * 1e9, color="0.9",
                label=f"last {SETTLED_CYCLES} cycles (lock rows)")
    top.set_ylabel("phase error (ps)\ndivider late > 0")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(t * 1e9, vctrl * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Settling run of the loop bench at tt, 6.0 GHz integer, schematic "
                    "(behavioural ring and divider fitted to the transistor ring)", fontsize=9)
    figure.text(0.01, 0.01, run, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)


def last_commit(path):
    found = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT,
                           text=True, capture_output=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise PlotError(f"no commit holds {path}")
    return found.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco", type=Path, required=True, help="vco bench run folder at tt")
    parser.add_argument("--vco-log", type=Path, required=True, help="that run's printed figures")
    parser.add_argument("--vco-run", required=True, help="command and commit of that run")
    parser.add_argument("--loop", type=Path, required=True, help="loop bench run folder at tt")
    parser.add_argument("--loop-run", required=True, help="command and commit of that run")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    if not all(getattr(args, key, "x").strip() for key in ("loop_run", "vco_run")):
        print(f"{Path(__file__).name}: name the runs behind it (LOOP_RUN, VCO_RUN in make)", file=sys.stderr)
        return 1
    try:
        entry = vco.spice.corner()
        if entry["name"] != "tt":
            raise PlotError("the plots are made at tt")
        vdd = entry["vdd"]
        plants = {corner: plant_bands(PLANTS / f"plant_{corner}.json") for corner in CORNERS}
        bench = bench_bands(args.vco, vdd)
        window = bench_window(args.vco_log)
        t, vctrl, times, errors = settling(args.loop / "settle", vdd)
        plant_runs = f"make plant, committed in {last_commit(PLANTS / 'plant_tt.json')}"
    except (PlotError, ValueError, OSError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1

    tuning_plot(args.doc / TUNING, plants, plant_runs, bench, window, args.vco_run)
    lock_plot(args.doc / LOCK, t, vctrl, times, errors, args.loop_run)
    index = {
        "tuning": {
            "file": TUNING,
            "caption": (
                "Frequency of the eight bands against vctrl, schematic. Lines are the band "
                f"runs of the plant files in tests/cases ({plant_runs}), with the pump's "
                "window at code 16 shaded. The dots and dotted lines at tt are the vco bench's "
                f"own points and window ({args.vco_run})."),
        },
        "lock": {
            "file": LOCK,
            "caption": (
                "Settling run of the loop bench at tt, 6.0 GHz integer mode: phase error at "
                "each reference edge and vctrl against time. Schematic, with the ring and "
                "divider behavioural and fitted to the transistor ring at tt "
                f"({args.loop_run})."),
        },
    }
    # entries of other plots (the routed logic's) stay as they are
    path = args.doc / INDEX
    kept = json.loads(path.read_text()) if path.exists() else {}
    path.write_text(json.dumps({**kept, **index}, indent=2) + "\n")
    print(f"datasheet plots: {args.doc / TUNING}, {args.doc / LOCK}, {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
