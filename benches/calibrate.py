#!/usr/bin/env python3
"""Trim targets and the settling wait of the logic, from cold starts around the loop model.

The logic's trim stops where the sum of two probe counts equals its target, so the target is
the sum that a loop of 4.2 MHz gives. Each pass runs cold starts at every corner, fits the sums
against the small-signal bandwidth of the code they were counted at, and reads the target off
the fit. The settling wait is the longest time, over the same runs, from the loop's closing to
a phase error that stays within 5 ps of the point it settles to.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import coldstart  # noqa: E402
from closedloop import small_signal  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model_bench import word, worst_target  # noqa: E402

CORNERS = ("tt", "ss", "ff")
PLANT = ROOT / "tests" / "cases" / "plant_{corner}.json"
TARGET_BANDWIDTH = 4.2e6
SETTLE_LIMIT_PS = 5.0
STEADY_SPREAD_PS = 0.5
WINDOW = 16
LONG_SETTLE = 1500
SETTLE_MARGIN = 1.25
SETTLE_STEP = 25
PASSES = 3


def fit_target(points, target=TARGET_BANDWIDTH):
    """Sum at the target bandwidth from a power law through (sum, bandwidth) points."""
    points = [(s, w) for s, w in points if s and w]
    if len(points) < 3:
        raise ValueError(f"{len(points)} usable points, at least 3 needed")
    sums = np.log([s for s, _ in points])
    widths = np.log([w for _, w in points])
    slope, offset = np.polyfit(widths, sums, 1)
    if slope >= 0:
        raise ValueError("the sums do not fall as the bandwidth rises")
    return float(np.exp(offset + slope * math.log(target))), float(slope)


def settling_cycles(phase_error_s, close, trim, limit=SETTLE_LIMIT_PS * 1e-12, window=WINDOW,
                    steady_spread=STEADY_SPREAD_PS * 1e-12):
    """Reference cycles from close until every later window of the error stays within limit
    of the error the loop settles to, up to trim. None if it never does, or if the last window
    before trim still moves by more than steady_spread.

    The loop settles where the pump's net charge is zero, up to 5 ps from zero phase error at
    ss, so the error is judged against the mean of the last window, not against zero."""
    errors = np.asarray(phase_error_s[close:trim], dtype=float)
    if len(errors) < window or np.any(np.isnan(errors)):
        return None
    last = errors[-window:]
    if np.ptp(last) > steady_spread:
        return None
    deviation = np.abs(errors - last.mean())
    worst = np.lib.stride_tricks.sliding_window_view(deviation, window).max(axis=1)
    bad = np.nonzero(worst > limit)[0]
    if len(bad) == 0:
        return window
    if bad[-1] == len(worst) - 1:
        return None
    return int(bad[-1] + 1 + window)


def jobs(corner, trim_target, settle):
    path = PLANT.with_name(PLANT.name.format(corner=corner))
    plant = Blocks.load(path)
    runs = []
    for k in range(7):
        runs.append(coldstart.Job(name=f"{corner}_integer_{k}", plant=str(path), k_int=k,
                                  trim_target=trim_target, settle=settle, after_lock_s=0.5e-6))
    freq, _, _ = worst_target(plant)
    for name, target in (("5.3", 5.3e9), ("worst", freq)):
        k_int, frac = word(target, True)
        runs.append(coldstart.Job(name=f"{corner}_fractional_{name}", plant=str(path),
                                  k_int=k_int, frac=frac, fractional=True,
                                  trim_target=trim_target, settle=settle, after_lock_s=0.5e-6))
    return runs, plant


def state_index(result, state, ref_times):
    time = next((t for t, name in result["states"] if name == state), None)
    return None if time is None else int(np.searchsorted(ref_times, time))


def collect(results, plants):
    """(sum, bandwidth at the code counted) points for k_trim 1 to 6 and 0, and settling."""
    points = {"pair": [], "zero": []}
    settling = []
    for result in results:
        plant = plants[result["name"].split("_")[0]]
        ratio = 16 + 2 * result["k_trim"]
        group = "zero" if result["k_trim"] == 0 else "pair"
        codes = [16] + [m["trim"] for m in result["measurements"]]
        for m, code in zip(result["measurements"], codes):
            width, _, _ = small_signal(plant, result["band"], code, ratio, 1.0)
            points[group].append((m["sum"], width))

        trace = np.load(Path(result["folder"]) / "trace.npz")
        ref = trace["ref_time_s"]
        close = state_index(result, "settle", ref)
        trim = state_index(result, "trim", ref)
        if close is None or trim is None:
            settling.append((result["name"], None))
            continue
        settling.append((result["name"], settling_cycles(trace["phase_error_s"], close, trim)))
    return points, settling


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "calibrate")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--pair", type=int, default=0x44, help="first trim target, k_trim 1..6")
    parser.add_argument("--zero", type=int, default=0x44, help="first trim target, k_trim 0")
    args = parser.parse_args(argv)

    pair, zero = args.pair, args.zero
    # Every pass's sums are samples of the same relation, so the fits take them all. The
    # k_trim 0 group has three runs a pass, whose bandwidths lie within 15 % of each other, and
    # one pass's six integer sums did not always fall with the bandwidth.
    pooled = {"pair": [], "zero": []}
    for index in range(PASSES):
        runs, plants = [], {}
        for corner in CORNERS:
            found, plants[corner] = jobs(corner, (zero << 8) | pair, LONG_SETTLE)
            runs += found
        results = coldstart.run_jobs(runs, args.folder / f"pass{index}", args.workers)
        points, settling = collect(results, plants)
        for group in pooled:
            pooled[group] += points[group]
        new_pair, slope_pair = fit_target(pooled["pair"])
        new_zero, slope_zero = fit_target(pooled["zero"])
        print(f"pass {index}: targets {pair} and {zero} gave {new_pair:.1f} (slope "
              f"{slope_pair:.2f}) and {new_zero:.1f} (slope {slope_zero:.2f})")
        for result in results:
            widths = " ".join(f"{m['bandwidth_hz'] / 1e6:.2f}" for m in result["measurements"]
                              if m["bandwidth_hz"])
            print(f"  {result['name']}: band {result['band']}, trim {result['trim']}, sums "
                  f"{result['s1']} {result['s2']}, bandwidths {widths} MHz")
        if (round(new_pair), round(new_zero)) == (pair, zero):
            break
        pair, zero = round(new_pair), round(new_zero)

    unsettled = [name for name, cycles in settling if cycles is None]
    if unsettled:
        raise SystemExit("never within 5 ps before trim: " + ", ".join(unsettled))
    name, worst = max(settling, key=lambda item: item[1])
    settle = SETTLE_STEP * math.ceil(worst * SETTLE_MARGIN / SETTLE_STEP)
    print(f"longest settling {worst} cycles ({name}); wait {settle} cycles")
    print(f"trim_target = 0x{zero:02x}{pair:02x}")
    print(f"settle = {settle}")


if __name__ == "__main__":
    main()
