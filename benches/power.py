#!/usr/bin/env python3
"""Power of each block at tt, from the loop bench's in-lock transistor run with every block on
its own supply branch."""

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 4e-9
CYCLES = 8
SPLIT = ("qs_core", "qs_divider")
# The sum of the branches must match the main supply, or a device sits on vdd outside any
# instance and its share would go unseen.
SUM_TOLERANCE = 0.01


class PowerError(ValueError):
    pass


def split_supplies(deck, cells=SPLIT):
    """The deck with every instance of the given subcircuits on its own branch of their vdd.

    Each instance whose first node is vdd gets the net vdd_<instance> and a 0 V source
    Vs<instance> from vdd, so that source's current is the instance's own. Returns the deck
    and [(probe, instance path, cell)], in the order the instances appear."""
    lines = deck.splitlines()
    out, branches, inside, seen = [], [], None, set()
    paths = {"qs_core": "xcore", "qs_divider": "xcore.xdiv"}
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            inside = words[1].lower()
            seen.add(inside)
            sources = []
        elif head == ".ends" and inside:
            if not sources:
                raise PowerError(f"{inside} places no instance on vdd")
            out.extend(sources)
            inside = None
        elif inside and head.startswith("x") and len(words) > 2 and words[1].lower() == "vdd":
            name = head
            words[1] = f"vdd_{name}"
            line = " ".join(words)
            sources.append(f"Vs{name} vdd vdd_{name} 0")
            branches.append((f"i(v.{paths[inside]}.vs{name})", f"{paths[inside]}.{name}",
                             words[-1].lower()))
        out.append(line)
    missing = set(cells) - seen
    if missing:
        raise PowerError(f"the deck defines no {', '.join(sorted(missing))}")
    if inside:
        raise PowerError(f"{inside} has no .ends")
    return "\n".join(out) + "\n", branches


def shorten(deck, stop_s, probes, name):
    """The deck's transient cut to stop_s, writing the probes to name.txt."""
    tran = re.compile(r"^tran\s+(\S+)\s+\S+\s+0\s+(\S+)\s*$", re.MULTILINE)
    if len(tran.findall(deck)) != 1:
        raise PowerError("the deck has not exactly one tran line")
    deck = tran.sub(lambda found: f"tran {found.group(1)} {stop_s * 1e9:.4f}n 0 {found.group(2)}",
                    deck)
    wrdata = re.compile(r"^wrdata\s+\S+\s+.*$", re.MULTILINE)
    if len(wrdata.findall(deck)) != 1:
        raise PowerError("the deck has not exactly one wrdata line")
    return wrdata.sub(lambda _: f"wrdata {name}.txt " + " ".join(probes), deck)


def first_reference(deck):
    """The first rising edge of the reference source's pwl."""
    found = re.search(r"^Vref\s+\S+\s+\S+\s+pwl\(0 0 ([0-9.eE+-]+) 0 ", deck, re.MULTILINE)
    if not found:
        raise PowerError("the deck has no stepped reference")
    return float(found.group(1))


def mean_powers(t, ref, main, branches, vdd, cycles=CYCLES):
    """Mean power of the main supply and of each branch over whole reference cycles, from the
    second reference edge on; currents as ngspice gives them (a source's current is negative
    when it delivers, a 0 V branch's positive)."""
    edges = waveform.crossings(t, ref, vdd / 2, "rise")
    if len(edges) < cycles + 2:
        raise PowerError(f"{len(edges)} reference edges, {cycles + 2} needed")
    start, stop = edges[1], edges[1 + cycles]
    grid = np.linspace(start, stop, 20001)

    def mean(current):
        return float(vdd * np.trapezoid(np.interp(grid, t, current), grid) / (stop - start))

    total = -mean(main)
    shares = [mean(current) for current in branches]
    return total, shares, (float(start), float(stop))


def check_sum(total, parts, tolerance=SUM_TOLERANCE):
    if total <= 0:
        raise PowerError(f"the main supply gave {total * 1e3:.3f} mW")
    if abs(sum(parts) - total) > tolerance * total:
        raise PowerError(f"the branches give {sum(parts) * 1e3:.3f} mW, the main supply "
                         f"{total * 1e3:.3f} mW")


def blocks(branches, shares):
    """Power by cell in mW, the divider taken apart into its cells."""
    by_path = dict(zip([path for _, path, _ in branches], shares))
    result = {}
    for (_, path, cell), share in zip(branches, shares):
        if cell == "qs_divider":
            inside = sum(value for key, value in by_path.items() if key.startswith(path + "."))
            if share - inside > SUM_TOLERANCE * share:
                result["qs_divider, own devices"] = {"instances": [path],
                                                     "mw": (share - inside) * 1e3}
            continue
        entry = result.setdefault(cell, {"instances": [], "mw": 0.0})
        entry["instances"].append(path)
        entry["mw"] += share * 1e3
    return result


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, text=True, capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise PowerError(f"no commit to name the run by: {error}") from None
    return head + (" with uncommitted changes" if dirty.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=Path, required=True,
                        help="the loop bench's step run folder (make loop at tt)")
    parser.add_argument("--loop-run", required=True, help="the run that made that folder")
    parser.add_argument("--out", type=Path, required=True, help="json file to write")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "power")
    args = parser.parse_args(argv)
    if not all(getattr(args, key, "x").strip() for key in ("loop_run", "vco_run")):
        print(f"{Path(__file__).name}: name the runs behind it (LOOP_RUN, VCO_RUN in make)", file=sys.stderr)
        return 1

    entry = spice.corner()
    if entry["name"] != "tt":
        print("power: the split is made at tt only", file=sys.stderr)
        return 1
    source = args.step / "step.sp"
    if not source.exists():
        print(f"power: missing {source}; run make loop at tt first", file=sys.stderr)
        return 1
    started, wall = spice.cpu_seconds(), time.monotonic()
    try:
        made_on = commit()
        deck = source.read_text()
        if f"quollsynth step at {entry['name']}" not in deck.splitlines()[0]:
            raise PowerError(f"{source} is not the step run at {entry['name']}")
        deck, branches = split_supplies(deck)
        stop = first_reference(deck) + (CYCLES + 1.5) * T_REF
        probes = ["v(ref)", "i(vdd)"] + [probe for probe, _, _ in branches]
        deck = shorten(deck, stop, probes, "power")
        args.build.mkdir(parents=True, exist_ok=True)
        spice.spiceinit(args.build)
        (args.build / "power.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "power.sp"], cwd=args.build, text=True,
                                capture_output=True)
        log = result.stdout + result.stderr
        (args.build / "power.log").write_text(log)
        spice.check(log, args.build / "power.log")
        if result.returncode != 0:
            raise PowerError(f"ngspice exited {result.returncode}, see {args.build / 'power.log'}")
        columns = spice.read(args.build / "power.txt")
        if len(columns) != 2 * len(probes):
            raise PowerError(f"{len(columns) // 2} vectors written, {len(probes)} asked for")
        t, values = columns[0], columns[1::2]
        total, shares, window = mean_powers(t, values[0], values[1], values[2:], entry["vdd"])
        top = [share for (_, path, _), share in zip(branches, shares) if path.count(".") == 1]
        check_sum(total, top)
    except (PowerError, spice.SimError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    cpu = spice.cpu_seconds() - started
    data = {
        "generator": "benches/power.py (make power)",
        "run": (f"make power on {made_on} at tt, {CYCLES} reference cycles of the in-lock "
                f"transistor run of {args.loop_run} with each block on its own supply branch"),
        "corner": "tt",
        "window_ns": [round(value * 1e9, 3) for value in window],
        "total_mw": round(total * 1e3, 4),
        "sum_mw": round(sum(top) * 1e3, 4),
        "blocks": {cell: {"instances": block["instances"], "mw": round(block["mw"], 4)}
                   for cell, block in blocks(branches, shares).items()},
        "cpu_s": round(cpu),
        "wall_s": round(time.monotonic() - wall),
    }
    args.out.write_text(json.dumps(data, indent=2) + "\n")
    for cell, block in data["blocks"].items():
        print(f"{cell}: {block['mw']:.4f} mW")
    print(f"total_mw = {data['total_mw']:.4f}")
    print(f"sum_mw = {data['sum_mw']:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
