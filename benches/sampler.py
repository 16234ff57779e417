#!/usr/bin/env python3
"""Sampler switch points against the pump's zero-charge point, per seed, into doc/sampler.rst."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import pump  # noqa: E402
import rst  # noqa: E402
import spice  # noqa: E402
import spur  # noqa: E402

DOC = ROOT / "doc" / "sampler.rst"
WORKERS = 2
OFFSET_LIMIT_PS = 10.0

# spur.SWEEP_PS steps 1 ps from -4 to +10 ps, where the switch point lies at every corner and
# seed, so it is read to 0.5 ps. Going up and then down shows any hysteresis (design failure
# "Sampler keeps its last decision").
SWEEP_PS = spur.SWEEP_PS

CORNER_KEYS = ("QS_CORNER", "QS_TEMP", "QS_VDD", "QS_CWIRE", "QS_RSCALE", "QS_CSCALE")
SEED_FIGURES = ("switch_up_ps", "switch_down_ps", "hysteresis_ps", "zero_charge_ps",
                "offset_up_ps", "offset_down_ps", "offset_ps")


@dataclass(frozen=True)
class Corner:
    name: str
    title: str
    process: str
    settings: dict = field(default_factory=dict)


CORNERS = [
    Corner("tt", "tt transistors", "tt"),
    Corner("ss", "ss transistors", "ss"),
    Corner("ff", "ff transistors", "ff"),
    Corner("ff_hot_low", "ff transistors at 125 C and 0.665 V", "ff",
           {"temp": 125.0, "vdd": 0.665}),
]


class SamplerError(RuntimeError):
    pass


# sweep

def sweep_plan():
    """The spur bench's upward sweep, then SWEEP_PS downward led by its first phase held for
    the settling cycles, and the slices of the plan that hold the two sweeps."""
    settle = spur.SETTLE_CYCLES
    down = SWEEP_PS[::-1]
    plan = spur.rising_plan() + [down[0]] * settle + down
    up_part = slice(settle, settle + len(SWEEP_PS))
    down_part = slice(2 * settle + len(SWEEP_PS), len(plan))
    return plan, up_part, down_part


def phase_sweep(folder, text, vlock, code, vdd, bias):
    """Net charge a cycle (fC) at each phase of SWEEP_PS, and the sampler's decisions at each
    phase going up and going down."""
    plan, up_part, down_part = sweep_plan()
    t, current, _, ref, _, early, *_ = spur.held_run(folder, text, plan, vlock, code, vdd, bias,
                                                     "phase")
    starts = spur.FIRST + np.arange(len(plan)) * spur.PERIOD - spur.PERIOD / 4
    charge = pump.cycle_charge(t, current, starts, spur.PERIOD) * 1e15
    decision = spur.sampler_decisions(t, ref, early, vdd / 2, len(plan))
    return charge[up_part], decision[up_part], decision[down_part][::-1]


def switch_figures(up_ps, down_ps, zero_ps):
    """Offsets of both switch points from zero charge; the worst of the two by magnitude."""
    values = [float(x) for x in (up_ps, down_ps, zero_ps)]
    if not all(math.isfinite(x) for x in values):
        raise ValueError("non-finite switch or zero-charge point")
    up_ps, down_ps, zero_ps = values
    offsets = {"up": up_ps - zero_ps, "down": down_ps - zero_ps}
    _, offset = spur.worst(offsets, key=abs)
    return {"switch_up_ps": up_ps, "switch_down_ps": down_ps, "hysteresis_ps": up_ps - down_ps,
            "zero_charge_ps": zero_ps, "offset_up_ps": offsets["up"],
            "offset_down_ps": offsets["down"], "offset_ps": offset}


# runs

@contextmanager
def corner_environment(corner):
    """This process's environment set to the corner, as benches/spice.py reads it.

    Sign-off's variables would win over ours in spice.corner(), so they are taken out too."""
    saved = dict(os.environ)
    for key in [key for key in os.environ if key.startswith("SIGNOFF_") or key in CORNER_KEYS]:
        del os.environ[key]
    os.environ["QS_CORNER"] = corner.process
    for key, value in corner.settings.items():
        os.environ[f"QS_{key.upper()}"] = repr(float(value))
    try:
        entry = spice.corner()
        for key, value in corner.settings.items():
            if not math.isclose(entry.get(key, math.nan), value, rel_tol=1e-9):
                raise SamplerError(f"benches/spice.py does not take QS_{key.upper()}")
        yield entry
    finally:
        os.environ.clear()
        os.environ.update(saved)


def corner_job(corner, folder):
    with corner_environment(corner) as entry:
        Path(folder).mkdir(parents=True, exist_ok=True)
        setup = spur.corner_setup(folder, entry)
        setup["temp"] = entry["temp"]
        return setup


def seed_run(folder, seed, setup):
    started = spice.cpu_seconds()
    folder = Path(folder) / f"seed{seed}"
    vlock, code, vdd = setup["vlock"], setup["code"], setup["vdd"]
    text = spice.mismatch(spice.netlist(spur.CELLS), seed)
    bias = spur.bias_point(folder, text)
    charge, rising, falling = phase_sweep(folder, text, vlock, code, vdd, bias)
    up_ps = pump.switch_point(np.array(SWEEP_PS), rising)
    down_ps = pump.switch_point(np.array(SWEEP_PS), falling)
    start_ps, _ = spur.start_estimate(SWEEP_PS, charge)
    ripple = spur.ripple_at_zero(folder, text, start_ps, vlock, code, vdd, bias, setup["kvco"],
                                 setup["kbias"], setup["filters"])
    figures = switch_figures(up_ps, down_ps, ripple["zero_ps"])
    figures["cpu_s"] = spice.cpu_seconds() - started
    return figures


def seed_job(corner, folder, seed, setup):
    with corner_environment(corner):
        return seed_run(folder, seed, setup)


def message(error):
    text = " ".join(str(error).split()) or type(error).__name__
    return text if len(text) <= 300 else text[:297] + "..."


def run(corners, seeds, build, workers):
    """Every corner's set-up, then its seeds, on one pool; a failure is kept as its message."""
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        setups = {corner.name: pool.submit(corner_job, corner, Path(build) / corner.name)
                  for corner in corners}
        jobs = {}
        for corner in corners:
            try:
                setup = setups[corner.name].result()
            except Exception as error:  # noqa: BLE001 - a failed set-up fails its seeds
                results.append({"corner": corner, "failed": message(error),
                                "seeds": {seed: {"failed": "no lock point or trim"}
                                          for seed in seeds}})
                continue
            results.append({"corner": corner, "vdd": setup["vdd"], "temp": setup["temp"],
                            "code": setup["code"], "seeds": {}})
            jobs[corner.name] = {seed: pool.submit(seed_job, corner, Path(build) / corner.name,
                                                   seed, setup)
                                 for seed in seeds}
        for result in results:
            for seed, job in jobs.get(result["corner"].name, {}).items():
                try:
                    result["seeds"][seed] = job.result()
                except Exception as error:  # noqa: BLE001 - kept on the page as failed
                    result["seeds"][seed] = {"failed": message(error)}
    return results


# report

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return float(value)


def check(results):
    """Every corner with its seeds, each seed either failed with a message or with every
    figure finite."""
    if not results:
        raise ValueError("no corner in the results")
    for result in results:
        corner = result["corner"]
        if not result.get("seeds"):
            raise ValueError(f"{corner.name}: no seed in the results")
        if "failed" not in result:
            for key in ("vdd", "temp", "code"):
                number(result.get(key), f"{corner.name} {key}")
        for seed, figures in result["seeds"].items():
            if "failed" in figures:
                if not isinstance(figures["failed"], str) or not figures["failed"].strip():
                    raise ValueError(f"{corner.name} seed {seed} failed without a message")
                continue
            for key in SEED_FIGURES:
                if key not in figures:
                    raise ValueError(f"{corner.name} seed {seed} has no {key}")
                number(figures[key], f"{corner.name} seed {seed} {key}")


def corner_summary(result):
    """Worst offset (seed, ps), spread of both directions' offsets, worst hysteresis, and the
    number of failed seeds, over one corner's seeds."""
    done = {seed: figures for seed, figures in result["seeds"].items() if "failed" not in figures}
    failed = len(result["seeds"]) - len(done)
    if not done:
        return {"worst": None, "spread": None, "hysteresis": None, "failed": failed}
    worst = spur.worst({seed: figures["offset_ps"] for seed, figures in done.items()}, key=abs)
    both = [figures[key] for figures in done.values() for key in ("offset_up_ps", "offset_down_ps")]
    _, hysteresis = spur.worst({seed: figures["hysteresis_ps"] for seed, figures in done.items()},
                               key=abs)
    return {"worst": worst, "spread": spur.spread(both), "hysteresis": hysteresis,
            "failed": failed}


def verdict(worst_ps, failed):
    """R6 over what was run: a miss stands even beside failed runs, a pass needs them all."""
    if worst_ps is not None and abs(worst_ps) > OFFSET_LIMIT_PS:
        return "missed"
    return "undecided" if failed or worst_ps is None else "met"


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", str(text))


def ps(value):
    return f"{value:+.2f}"


def corner_text(result):
    if "failed" in result:
        return result["corner"].title
    return f"{result['corner'].process} transistors, {result['vdd']:g} V, {result['temp']:g} C"


def render(results, command, describe, commit, full=True):
    check(results)
    summaries = [(result, corner_summary(result)) for result in results]
    failed = sum(summary["failed"] for _, summary in summaries)
    worst = None
    for result, summary in summaries:
        if summary["worst"] is not None and (worst is None or
                                             abs(summary["worst"][1]) > abs(worst[2])):
            worst = (result["corner"], *summary["worst"])
    outcome = verdict(worst[2] if worst else None, failed)

    lines = [f".. Generated by benches/sampler.py ({command}). Do not edit.", "",
             "Sampler offset", "==============", "",
             "The sampler (qs_sampler) must decide early or late within 10 ps of the pump's "
             "zero-charge point at every corner and seed (design review R6). We sweep the "
             "divider's phase past the sampler's switch point on the spur bench's deck, with the "
             "spur bench's eight mismatch seeds, at the three sign-off corners and at ff "
             "transistors at 125 C and 0.665 V, the crossing where the pump bench's nominal "
             "offset comes closest to the limit. Every figure is from schematic transistor "
             "runs. The runs are outside CI, and no row of the specification reads them.", "",
             f"This page was written by ``{command}`` on revision ``{describe}`` "
             f"(commit ``{commit}``).", ""]
    if not full:
        lines += ["The run was limited to the corners and seeds below, so it is no record of "
                  "R6 for the design.", ""]
    lines += ["Method", "------", "",
              "Each seed's deck holds the pump output and C1 at the lock voltage, with the "
              "trim code of the spur bench at that corner. The divider's phase steps 1 ps apart "
              "from -4 to +10 ps, with coarser steps out to -16 and +16 ps, first upward and "
              "then downward, and each direction is led by one settling cycle at its first "
              "phase. The switch point is midway between the last early and the first late "
              "decision, so it is read to 0.5 ps. The zero-charge point comes from the spur "
              "bench's dwell runs around zero net charge. The offset is the switch point less "
              "the zero-charge point, the larger in magnitude of the two directions, and the "
              "hysteresis is the upward switch point less the downward one. The spread covers "
              "both directions' offsets over a corner's seeds.", "",
              "Results", "-------", ""]
    if worst is None:
        lines += [f"No seed gave a figure, so R6 is {outcome}.", ""]
    else:
        corner, seed, value = worst
        sentence = (f"The worst offset is {ps(value)} ps ({corner.name}, seed {seed}), "
                    f"against R6's {OFFSET_LIMIT_PS:g} ps")
        if failed:
            sentence += f", and {failed} of the runs failed"
        lines += [f"{sentence}, so R6 is {outcome}.", ""]

    rows = []
    for result, summary in summaries:
        if summary["worst"] is None:
            worst_text, spread_text, hysteresis_text, judged = "", "", "", verdict(None, 1)
        else:
            seed, value = summary["worst"]
            worst_text = f"{ps(value)} (seed {seed})"
            spread_text = f"{summary['spread']:.2f}"
            hysteresis_text = ps(summary["hysteresis"])
            judged = verdict(value, summary["failed"])
        code = "" if "failed" in result else str(int(result["code"]))
        rows.append([escape(corner_text(result)), code, str(len(result["seeds"])),
                     str(summary["failed"]), worst_text, spread_text, hysteresis_text, judged])
    lines += rst.list_table(["corner", "trim code", "seeds", "failed", "worst offset (ps)",
                    "spread (ps)", "worst hysteresis (ps)", "R6"], rows)

    for result, _ in summaries:
        title = corner_text(result)
        lines += [title, "~" * len(title), ""]
        if "failed" in result:
            lines += [f"The lock point and trim failed: {escape(result['failed'])}", ""]
        rows = []
        for seed in sorted(result["seeds"]):
            figures = result["seeds"][seed]
            if "failed" in figures:
                rows.append([str(seed), "", "", "", "", "",
                             f"failed: {escape(figures['failed'])}"])
                continue
            rows.append([str(seed)] + [ps(figures[key]) for key in
                                       ("switch_up_ps", "switch_down_ps", "hysteresis_ps",
                                        "zero_charge_ps", "offset_ps")] + [""])
        lines += rst.list_table(["seed", "switch up (ps)", "switch down (ps)", "hysteresis (ps)",
                        "zero charge (ps)", "offset (ps)", "run"], rows)
    return "\n".join(lines)


def revision():
    """git describe and the full commit of the checkout; a page must name both."""
    try:
        describe = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                  capture_output=True, text=True, check=True).stdout.strip()
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SamplerError(f"no git revision: {error}") from None
    if not describe or not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise SamplerError("no git revision")
    return describe, commit


def summary_lines(results):
    lines = []
    for result in results:
        summary = corner_summary(result)
        name = result["corner"].name
        if summary["worst"] is not None:
            lines += [f"{name}_offset_worst_ps = {summary['worst'][1]:.2f}",
                      f"{name}_offset_worst_seed = {summary['worst'][0]}",
                      f"{name}_offset_spread_ps = {summary['spread']:.2f}",
                      f"{name}_hysteresis_worst_ps = {summary['hysteresis']:.2f}"]
        lines.append(f"{name}_failed = {summary['failed']}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=[c.name for c in CORNERS],
                        help="only these corners")
    parser.add_argument("--seed", action="append", type=int, choices=list(spur.SEEDS),
                        help="only these seeds")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="runs at once, each in its own run folder and on one thread")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sampler")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    corners = [c for c in CORNERS if args.corner is None or c.name in args.corner]
    seeds = [s for s in spur.SEEDS if args.seed is None or s in args.seed]
    full = len(corners) == len(CORNERS) and len(seeds) == len(spur.SEEDS)
    describe, commit = revision()
    command = " ".join(["python3 benches/sampler.py", *argv])

    started = spice.cpu_seconds()
    results = run(corners, seeds, args.build, args.workers)
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "results.json").write_text(json.dumps(
        [dict(result, corner=result["corner"].name) for result in results], indent=1,
        default=str))
    args.out.write_text(render(results, command, describe, commit, full) + "\n")

    for line in summary_lines(results):
        print(line)
    failed = sum(corner_summary(result)["failed"] for result in results)
    worst_values = [corner_summary(result)["worst"] for result in results]
    worst_ps = max((value for _, value in filter(None, worst_values)), key=abs, default=None)
    outcome = verdict(worst_ps, failed)
    print(f"r6 = {outcome}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.0f}")
    print(f"wrote {args.out}")
    return 0 if outcome == "met" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SamplerError, spice.SimError, ValueError, OSError) as error:
        print(f"sampler sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
