#!/usr/bin/env python3
"""Model bench: block figures on transistors at this corner, then cold starts of the logic
around the edge-by-edge loop model."""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import blocks  # noqa: E402
import budget  # noqa: E402
import coldstart  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from model import smallsignal  # noqa: E402
from model.blocks import BANDS, Blocks  # noqa: E402

F_REF = 250e6
FRACTION = 65536
SAMPLER_OFF = 10e-12
TARGET_BANDWIDTH = 4.2e6
WORST_GRID_HZ = 10e6
WORKERS = 2


# targets

def word(freq, fractional):
    """k_int and F of a target frequency; fractional words keep k_int within 1 to 5."""
    x = (freq / F_REF - 16) / 2
    if not fractional:
        k = round(x)
        if abs(x - k) > 1e-9 or not 0 <= k <= 6:
            raise ValueError(f"{freq / 1e9:g} GHz is not an integer-mode frequency")
        return k, 0
    k_int = math.floor(x)
    frac = round((x - k_int) * FRACTION)
    if frac == FRACTION:
        k_int, frac = k_int + 1, 0
    if k_int > 5:
        k_int, frac = 5, FRACTION - 1
    if not 1 <= k_int <= 5:
        raise ValueError(f"{freq / 1e9:g} GHz is outside the fractional range")
    return k_int, frac


def worst_target(plant, low=4.5e9, high=7.0e9, step=WORST_GRID_HZ):
    """The fractional target whose band is farthest, in ratio, from it or from its trim point.

    Band search measures each band at the preset voltage and keeps the band nearest the point
    half way between the target and the trim frequency, so both the loop's first lock (at the
    trim ratio) and its last (at the target) start from that distance."""
    preset = plant.preset.voltage_v
    centres = [plant.band_curve(band).at(preset) for band in range(BANDS)]
    worst = None
    count = int(round((high - low) / step))
    for index in range(count + 1):
        freq = low + index * step
        trim = vco.trim_point(freq)
        band = vco.kept_band(dict(enumerate(centres)), freq)
        distance = max(abs(freq / centres[band] - 1), abs(trim / centres[band] - 1))
        if worst is None or distance > worst[1]:
            worst = (freq, distance, band)
    return worst


def jobs(plant_path, plant, scan):
    """Cold starts: bandwidth rows, the S5 offsets at 4.0 GHz, the worst target, and the
    dithered mode at 5.3 GHz and at the pre-scan's worst word."""
    runs = []
    for k in range(7):
        freq = (16 + 2 * k) * F_REF
        runs.append(coldstart.Job(name=f"integer_{freq / 1e9:.1f}", plant=str(plant_path),
                                  k_int=k))
    for freq in (4.5e9, 5.3e9, 7.0e9):
        k_int, frac = word(freq, True)
        runs.append(coldstart.Job(name=f"fractional_{freq / 1e9:.1f}", plant=str(plant_path),
                                  k_int=k_int, frac=frac, fractional=True))
    for sign, label in ((1, "plus"), (-1, "minus")):
        runs.append(coldstart.Job(name=f"integer_4.0_sampler_{label}_10ps",
                                  plant=str(plant_path), k_int=0,
                                  sampler_offset_s=sign * SAMPLER_OFF))
    freq, _, _ = worst_target(plant)
    k_int, frac = word(freq, True)
    runs.append(coldstart.Job(name=f"worst_{freq / 1e9:.2f}", plant=str(plant_path),
                              k_int=k_int, frac=frac, fractional=True))
    k_int, frac = word(5.3e9, True)
    runs.append(coldstart.Job(name="dithered_5.3", plant=str(plant_path), k_int=k_int,
                              frac=frac, fractional=True, dither=True))
    top = scan[1]["words"][0]
    runs.append(coldstart.Job(name=f"dithered_{top.name}", plant=str(plant_path),
                              k_int=top.k_int, frac=top.frac, fractional=True, dither=True))
    return runs


LOCK_RUNS = ("integer_4.0", "fractional_5.3", "integer_6.0", "integer_7.0", "worst_",
             "dithered_")


search_visits = vco.search_visits


def highest_search_frequency(plant, low=4.0e9, high=7.0e9, step=WORST_GRID_HZ):
    """The fastest band frequency at the preset voltage that band search visits for any
    target in the range, which the divider must count at N = 16 (R15)."""
    preset = plant.preset.voltage_v
    centres = [plant.band_curve(band).at(preset) for band in range(BANDS)]
    count = int(round((high - low) / step))
    return max(centres[band] for index in range(count + 1)
               for band in search_visits(centres, low + index * step))


def margin_with_code_step(plant, result):
    """Least margin with the final trim code moved by one either way (R2)."""
    margins = []
    for code in (result["trim"] - 1, result["trim"] + 1):
        if 0 <= code <= 31:
            gain = smallsignal.open_loop(plant, result["band"], code, result["target_ratio"])
            margins.append(smallsignal.phase_margin_deg(gain))
    return min(margins)


def is_lock_run(name):
    return name in LOCK_RUNS or any(name.startswith(p) for p in LOCK_RUNS if p.endswith("_"))


def trimmed(results, name):
    """Band and trim code that a cold start ended with; the jitter rows are taken there."""
    for result in results:
        if result["name"] == name:
            if result.get("cal_error_s") is not None or result.get("trim") is None:
                raise ValueError(f"cold start {name} did not calibrate, so the jitter rows "
                                 "have no loop to take")
            return int(result["band"]), int(result["trim"])
    raise ValueError(f"no cold start named {name}")


# figures

def ideal_code(plant, band, ratio):
    code, _ = smallsignal.trim_for_bandwidth(plant, band, ratio, TARGET_BANDWIDTH)
    return code


def report(plant, results):
    """Per-run lines and the rows. A row whose runs did not all calibrate, or lock, gets no
    figure, so it fails rather than pass on the runs that did."""
    widths, margins, stepped_margins, lock_times = [], [], [], []
    uncalibrated, unlocked = [], []
    for result in results:
        name = result["name"]
        line = [f"run {name}: band {result['band']}, k_trim {result['k_trim']}, "
                f"trim {result['trim']}"]
        calibrated = result.get("cal_error_s") is None and result.get("bandwidth_hz") is not None
        if calibrated:
            code = ideal_code(plant, result["band"], result["target_ratio"])
            line.append(f"small-signal code {code}")
            steps = result.get("measurements", [])
            if steps:
                line.append("bandwidth after each measurement "
                            + " ".join(f"{step['bandwidth_hz'] / 1e6:.2f}" for step in steps)
                            + " MHz")
            line.append(f"bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz")
            line.append(f"margin {result['phase_margin_deg']:.1f} deg")
            stepped = margin_with_code_step(plant, result)
            line.append(f"margin with the code moved by one {stepped:.1f} deg")
            widths.append(result["bandwidth_hz"])
            margins.append(result["phase_margin_deg"])
            stepped_margins.append(stepped)
        else:
            uncalibrated.append(name)
            line.append("calibration failed")
        if result.get("trim_start_error_s") is not None:
            line.append(f"phase error before trim {result['trim_start_error_s'] * 1e12:.1f} ps")
        if is_lock_run(name):
            if result.get("lock_time_s") is None:
                unlocked.append(name)
                line.append(f"no lock ({result.get('lock_reason', 'not reached')})")
            else:
                lock_times.append(result["lock_time_s"])
                line.append(f"lock {result['lock_time_s'] * 1e6:.2f} us")
        print(", ".join(line))
    if uncalibrated:
        print("bandwidth and margin rows have no figure: " + ", ".join(uncalibrated)
              + " did not calibrate")
    elif widths:
        print(f"bw_min_mhz = {min(widths) / 1e6:.3f}")
        print(f"bw_max_mhz = {max(widths) / 1e6:.3f}")
        print(f"pm_min_deg = {min(margins):.2f}")
        print(f"pm_min_code_step_deg = {min(stepped_margins):.2f}")
    if unlocked:
        print("cold start row has no figure: " + ", ".join(unlocked) + " did not lock")
    elif lock_times:
        print(f"lock_time_us = {max(lock_times) * 1e6:.3f}")


def main():
    started = spice.cpu_seconds()
    entry = spice.corner()
    folder = spice.workdir(f"model/{entry['name']}")

    figures = blocks.measure(folder / "blocks", workers=WORKERS)
    plant_path = folder / "plant.json"
    plant_path.write_text(json.dumps(figures, indent=1) + "\n")
    plant = Blocks.from_dict(figures)
    print(f"cpu_blocks_s = {spice.cpu_seconds() - started:.0f}")

    print(f"search_max_ghz = {highest_search_frequency(plant) / 1e9:.3f}")

    model_started = spice.cpu_seconds()
    scan = budget.scan_words(plant)
    runs = jobs(plant_path, plant, scan)
    results = coldstart.run_jobs(runs, folder / "coldstart", workers=WORKERS)
    print("run of bw_min_mhz, bw_max_mhz, pm_min_deg and lock_time_us: loop model with the "
          "logic's RTL in Icarus, block figures from schematic transistor runs at this corner")
    report(plant, results)
    print(f"cpu_model_s = {spice.cpu_seconds() - model_started:.0f}")

    budget_started = spice.cpu_seconds()
    budget.report(budget.corner_budget(folder / "budget", plant, trimmed(results, "integer_6.0"),
                                       trimmed(results, "fractional_5.3"), workers=WORKERS,
                                       scan=scan))
    print(f"cpu_budget_s = {spice.cpu_seconds() - budget_started:.0f}")
    print(f"cpu_bench_s = {spice.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, coldstart.ColdStartError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
