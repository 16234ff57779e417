#!/usr/bin/env python3
"""Wire-load study: the benches with cwire doubled, the ring's layout tolerance, and the
coupling and supply cases of the reference spur."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import loop  # noqa: E402
import rst  # noqa: E402
import spice  # noqa: E402
import spur  # noqa: E402
import vco  # noqa: E402

CONFIG = "signoff/quollsynth.toml"
DOC = ROOT / "doc" / "wireload.rst"
BUILD = ROOT / "build" / "wireload"
BENCHES = ("loop", "spur", "model", "vco", "divider")
CORNERS = ("tt", "ss", "ff")
CWIRE = 0.15e-15
DOUBLED = 0.3e-15
WORKERS = 4
# signoff stops a bench after its minutes; this guard only catches signoff itself hanging
GUARD_MINUTES = 3

# layout tolerance
TOLERANCE_CORNERS = ("ss", "ff")
RING_NODES = ("osc", "n1", "n2")
LOADS_PCT = (0.0, 20.0, 30.0, 40.0, 50.0)
PROBE_F = 5e-15
# vco caps a run at 4 ns, which holds too few edges of band 0 at ss with half as much load
# again (about 1 GHz), so the sweep lengthens its cap in its own processes
LONG_STOP = 8e-9
SIMULATIONS = 2

# coupling cases
# the 6.0 GHz lock point of each corner: band and vctrl (vco bench, band_6g and vctrl_6g_v)
LOCK_POINTS = {"tt": (4, 0.3779), "ss": (6, 0.3545), "ff": (2, 0.3632)}
LOCK_TARGET = 6.0e9
LOCK_TOLERANCE = 0.02
COUPLINGS_F = (0.1e-15, 1e-15)
AGGRESSORS = {"ref": spur.REF_HIGH, "div": spur.DIV_HIGH}
RIPPLE_V = 1e-3
GAIN_STEP = vco.BIAS_STEP
CLOCK_DELAY = 0.5e-9
CLOCK_EDGE = 20e-12
SETTLE_PERIODS = 2
TONE_PERIODS = 4
COUPLING_STEP = "10p"
# The ripple is tens of uV on a 0.36 V node, so the coupling decks tighten reltol. At tt the
# default and 1e-5 agreed within 0.2 %, and 1e-6 lost the time step at the first point.
COUPLING_OPTIONS = ".options method=trap reltol=1e-5"


class StudyError(RuntimeError):
    pass


# rows of the specification

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def quantity(self):
        return self.figure.partition(".")[2].lower()

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)


def limit_rows(text, benches=BENCHES):
    """The locked rows whose figure comes from one of the benches, in the file's order."""
    data = tomllib.loads(text)
    names = [entry["name"] for entry in data.get("corner", [])]
    if not names:
        raise StudyError("the limits file has no corner")
    rows = []
    for entry in data.get("spec", []):
        figure = entry.get("figure", "")
        if figure.partition(".")[0] not in benches:
            continue
        if "min" not in entry and "max" not in entry:
            raise StudyError(f"row {entry.get('name')} has neither min nor max")
        corners = tuple(entry.get("corners", names))
        if unknown := [name for name in corners if name not in names]:
            raise StudyError(f"row {entry['name']} names unknown corners {unknown}")
        rows.append(Row(entry["name"], figure, entry.get("unit", ""),
                        float(entry["min"]) if "min" in entry else None,
                        float(entry["max"]) if "max" in entry else None,
                        corners, bool(entry.get("stretch", False))))
    return rows


def margin(row, value):
    """Distance inside the row's limits in its unit; negative outside."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{row.name}: {value} is not a figure")
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if not sides:
        raise ValueError(f"{row.name} has no limit")
    return min(sides)


def worst(row, values):
    """The value with the least margin, as signoff judges a figure printed more than once."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError(f"no value of {row.figure}")
    return min(values, key=lambda value: margin(row, value))


def margin_move(row, base, doubled):
    """Move of the margin from base to doubled wire load: (move in the row's unit, percent of
    the base margin or None where the base margin is not positive)."""
    before, after = margin(row, base), margin(row, doubled)
    move = after - before
    return move, (100.0 * move / before if before > 0 else None)


# signoff sim output

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def bench_figures(text):
    """Every `name = number` line of a bench's log: {name: [values]}.

    A line of that form whose value is not one finite number is an error, so a garbled or
    failed figure can't pass as a missing one."""
    found = {}
    for line in text.splitlines():
        parts = FIGURE_LINE.match(line)
        if not parts:
            continue
        name, value = parts.group(1).lower(), parts.group(2)
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise StudyError(f"garbled figure line: {line.strip()}")
        found.setdefault(name, []).append(float(value))
    return found


def point_label(bench, corner, cwire):
    return f"{bench} {corner}" + (f" cwire={cwire!r}" if cwire is not None else "")


def sim_outcome(stdout, folder, bench, corner, cwire):
    """Figures and row lines of one signoff sim run: {"figures": {...}, "rows": {...}}, or
    {"failed": message} where the run gave no figures."""
    if "SIGNOFF ERROR" in stdout:
        line = next(line for line in stdout.splitlines() if "SIGNOFF ERROR" in line)
        return {"failed": line.strip()}
    heads = [line for line in stdout.splitlines() if line.startswith(f"{bench} ")]
    if len(heads) != 1:
        raise StudyError(f"signoff sim printed {len(heads)} result lines for {bench}")
    head, _, summary = heads[0].partition(": ")

    # the run's own point, as signoff names it
    tokens = head.split()
    settings = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
    try:
        same = (tokens[1:2] == [corner] and len(tokens) == 2 + (cwire is not None)
                and (cwire is None or math.isclose(float(settings["cwire"]), cwire,
                                                   rel_tol=1e-9)))
    except (KeyError, ValueError):
        same = False
    if not same:
        raise StudyError(f"signoff sim ran {head}, not {point_label(bench, corner, cwire)}")

    rows = {}
    for line in stdout.splitlines():
        if line.startswith("row "):
            parts = ROW_LINE.match(line)
            if not parts:
                raise StudyError(f"unreadable row line: {line}")
            rows[parts.group(1)] = {"status": parts.group(2), "text": parts.group(3)}

    # a run with figures lists them as name=value, shortened to "and N more"
    if not re.fullmatch(r"[\w.+-]+=[^,\s]+(, [\w.+-]+=[^,\s]+)*( and \d+ more)?", summary):
        return {"failed": summary or heads[0], "rows": rows}
    logs = list((Path(folder) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise StudyError(f"{len(logs)} command logs of {bench} in {folder}")
    return {"figures": bench_figures(logs[0].read_text()), "rows": rows}


def row_value(row, outcome):
    """The row's figure in one run, or StudyError with the reason there is none."""
    if "failed" in outcome:
        raise StudyError(f"run failed: {outcome['failed']}")
    judged = outcome.get("rows", {}).get(row.name)
    if judged and judged["status"].startswith("not measured"):
        raise StudyError(judged["text"])
    values = outcome["figures"].get(row.quantity)
    if not values:
        raise StudyError(f"no line '{row.quantity} = number'")
    value = worst(row, values)

    # signoff prints its worst to seven digits; another figure there means a misread log
    if judged:
        printed = NUMBER.match(judged["text"])
        if not printed or not math.isclose(float(printed.group()), value, rel_tol=2e-6,
                                           abs_tol=1e-12):
            raise StudyError(f"signoff judged {row.name} from '{judged['text'][:40]}' but "
                             f"the log gives {value:.7g}")
    return value


# baseline from a whole signoff run

def report_inputs_differ(report, root):
    """Files the report's run read that differ from those in root now."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not any(path.startswith("circuits/") for path in inputs):
        raise StudyError("the report names no circuit among its inputs")
    changed = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        here = Path(root) / path
        if not here.is_file() or hashlib.sha256(here.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return changed


def report_baseline(path, rows, corners, root=ROOT):
    """{(row, corner): value or the failure text} from a whole signoff run's report.json.

    report.json keeps each row's worst figure alone. Every corner's figure is in the
    spec/values.csv that the same run writes beside it, so both are read and must agree."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"unreadable report {path}: {error}") from None
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks or "spec" in report.get("not_run", []):
        raise StudyError(f"{path} holds no spec check; it is no whole signoff run")
    if root is not None and (changed := report_inputs_differ(report, root)):
        raise StudyError(f"{path} is of other files than this tree: {', '.join(changed[:5])}")
    items = {item.get("name"): item for item in checks["spec"].get("items", [])}

    table = path.parent / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"no {table} beside the report")
    values = {}
    with open(table, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise StudyError(f"{table} does not start with signoff's header")
        for line in reader:
            if len(line) != 5 or not NUMBER.fullmatch(line[2]) or line[1] not in corners:
                raise StudyError(f"garbled line in {table}: {','.join(line)}")
            values.setdefault((line[0], line[1]), []).append(float(line[2]))

    result = {}
    for row in rows:
        item = items.get(row.name)
        found = {corner: values[(row.name, corner)] for corner in row.corners
                 if (row.name, corner) in values}
        if item is None and not found:
            raise StudyError(f"the report has no row {row.name}")
        if not found:
            text = item.get("text", "no text") if item else "no figure"
            result.update({(row.name, corner): text for corner in row.corners})
            continue
        if missing := [corner for corner in row.corners if corner not in found]:
            raise StudyError(f"{table} has no {row.name} at {', '.join(missing)}")
        figure = report.get("figures", {}).get(f"spec.{row.name}")
        overall = worst(row, [v for numbers in found.values() for v in numbers])
        if figure is None or not math.isclose(figure, overall, rel_tol=1e-9, abs_tol=1e-12):
            raise StudyError(f"report.json gives {row.name} = {figure}, its values.csv {overall}")
        result.update({(row.name, corner): worst(row, numbers)
                       for corner, numbers in found.items()})
    return result


# study runs

def bench_minutes(config_text):
    minutes = {}
    for entry in tomllib.loads(config_text).get("bench", []):
        if "minutes" not in entry:
            raise StudyError(f"bench {entry.get('name')} has no minutes")
        minutes[entry["name"]] = float(entry["minutes"])
    return minutes


def run_folder(build, bench, corner, cwire):
    return Path(build) / "study" / f"{bench}_{corner}_{cwire * 1e15:.2f}fF"


def sim_command(bench, corner, cwire, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder),
               "-j", "1"]
    if cwire is not None:
        command += ["--at", f"cwire={cwire * 1e15:g}e-15"]
    return command


# The wrapper prints the CPU time of signoff and of every process below it that was waited
# for, which the benches' own cpu figures leave partly out.
TIMED = ("import resource, subprocess, sys; done = subprocess.run(sys.argv[1:]); "
         "used = resource.getrusage(resource.RUSAGE_CHILDREN); "
         "print(f'wireload_cpu_s = {used.ru_utime + used.ru_stime:.1f}'); "
         "sys.exit(done.returncode)")
CPU_LINE = re.compile(r"^wireload_cpu_s = (\S+)$", re.MULTILINE)


def run_sim(bench, corner, cwire, folder, minutes):
    """One signoff sim run in its own folder; every failure comes back as {"failed": ...}."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = sim_command(bench, corner, cwire, folder)
    started = time.monotonic()
    process = subprocess.Popen([sys.executable, "-c", TIMED, *command], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        stdout, _ = process.communicate(timeout=(minutes + GUARD_MINUTES) * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        stdout, _ = process.communicate()
        (folder.parent / f"{folder.name}.log").write_text(stdout)
        outcome = {"failed": f"signoff sim had not finished after {minutes + GUARD_MINUTES:g} "
                             "minutes"}
    else:
        (folder.parent / f"{folder.name}.log").write_text(stdout)
        try:
            outcome = sim_outcome(stdout, folder, bench, corner, cwire)
        except StudyError as error:
            outcome = {"failed": str(error)}
        if process.returncode not in (0, 1) and "failed" not in outcome:
            outcome = {"failed": f"signoff sim exited {process.returncode}"}
    cpu = CPU_LINE.findall(stdout)
    outcome.update({"bench": bench, "corner": corner, "cwire": cwire,
                    "command": " ".join(command), "wall_s": round(time.monotonic() - started),
                    "cpu_s": float(cpu[-1]) if cpu else None})
    return outcome


def study_values(rows, runs, cwire):
    """{(row, corner): value or failure text} from the runs at one wire load."""
    result = {}
    for run in runs:
        if run["cwire"] != cwire:
            continue
        for row in rows:
            if row.bench != run["bench"] or run["corner"] not in row.corners:
                continue
            try:
                result[(row.name, run["corner"])] = row_value(row, run)
            except (StudyError, ValueError) as error:
                result[(row.name, run["corner"])] = str(error)
    return result


def study_table(rows, corners, base, doubled):
    """One entry for each row and corner that the study covers."""
    table = []
    for row in rows:
        for corner in row.corners:
            if corner not in corners:
                continue
            before = base.get((row.name, corner), "no figure at 0.15 fF")
            after = doubled.get((row.name, corner), "no figure at 0.30 fF")
            entry = {"row": row.name, "corner": corner, "unit": row.unit,
                     "limit": row.limit_text(), "stretch": row.stretch,
                     "base": before, "doubled": after, "move": None, "percent": None}
            if isinstance(after, str):
                entry["verdict"] = f"failed: {after}"
            else:
                entry["verdict"] = "met" if margin(row, after) >= 0 else "missed"
                if isinstance(before, str):
                    entry["verdict"] += f" (no baseline: {before})"
                else:
                    entry["move"], entry["percent"] = margin_move(row, before, after)
            table.append(entry)
    return table


def study(args):
    rows = limit_rows(spice.LIMITS.read_text(), args.benches)
    minutes = bench_minutes((ROOT / CONFIG).read_text())
    if missing := [bench for bench in args.benches if bench not in minutes]:
        raise StudyError(f"no bench {missing} in {CONFIG}")
    if not args.run_baseline:
        base = report_baseline(args.baseline, rows, CORNERS)
        source = f"the report of a whole signoff run, {args.baseline}"
    loads = [DOUBLED] + ([None] if args.run_baseline else [])
    jobs = [(bench, corner, cwire) for bench in args.benches for corner in args.corners
            for cwire in loads]
    run = provenance(args.argv)
    before = circuit_digests()
    # longest first, so the loop bench at ff does not start last
    jobs.sort(key=lambda job: (-minutes[job[0]], job[1] != "ff", job[2] is None))
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [pool.submit(run_sim, bench, corner, cwire,
                               run_folder(args.build, bench, corner, cwire or CWIRE),
                               minutes[bench])
                   for bench, corner, cwire in jobs]
        runs = [future.result() for future in futures]
    for outcome in runs:
        outcome["cwire"] = outcome["cwire"] if outcome["cwire"] is not None else CWIRE
        state = f"failed: {outcome['failed']}" if "failed" in outcome else \
            f"{len(outcome['figures'])} figures, {outcome['cpu_s']} CPU-s"
        print(f"{outcome['bench']} {outcome['corner']} {outcome['cwire'] * 1e15:.2f} fF: "
              f"{state}")

    doubled = study_values(rows, runs, DOUBLED)
    if args.run_baseline:
        base = study_values(rows, runs, CWIRE)
        source = "signoff sim runs without --at, beside the doubled ones"
    table = study_table(rows, args.corners, base, doubled)
    after = circuit_digests()
    changed = sorted(path for path in before.keys() | after.keys()
                     if before.get(path) != after.get(path))
    if changed:
        print(f"circuits changed during the study: {', '.join(changed)}")
    record = {"part": "study", "run": run, "changed": changed, "baseline": source,
              "benches": list(args.benches), "corners": list(args.corners),
              "runs": [{key: value for key, value in outcome.items() if key != "figures"}
                       for outcome in runs],
              "table": table}
    save(args.build, "study", record)
    failed = [outcome for outcome in runs if "failed" in outcome]
    missed = [entry for entry in table if entry["verdict"] != "met" and not entry["stretch"]]
    print(f"study_failed_runs = {len(failed)}")
    print(f"study_rows_not_met = {len(missed)}")
    return 1 if failed or changed else 0


# layout tolerance of the ring

def node_capacitance(f_bare, f_loaded, added):
    """Mean capacitance of a ring node from its frequency with added on every node.

    The period goes as the node capacitance, so f_bare / f_loaded = (C + added) / C."""
    values = [float(f_bare), float(f_loaded), float(added)]
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("frequencies and the added capacitance must be positive")
    if not values[1] < values[0]:
        raise ValueError("the added capacitance did not slow the ring")
    return values[2] / (values[0] / values[1] - 1)


def loaded_ring(text, farads, nodes=RING_NODES):
    """The netlist with a capacitor on each ring node inside qs_vco (a bench-only copy)."""
    if not (math.isfinite(farads) and farads >= 0):
        raise ValueError(f"{farads} F is not a capacitance")
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", "qs_vco"]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of qs_vco")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ValueError("qs_vco has no .ends")
    body = "\n".join(lines[starts[0]:ends[0]])
    for node in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", body):
            raise ValueError(f"qs_vco has no node {node}")
    if farads == 0:
        return text
    added = [f"Clayout_{node} {node} vss {farads:.6e}" for node in nodes]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def first_failure(loads, margins):
    """Added load, interpolated, at which a margin first falls below zero: 0 where it fails
    bare, None where it holds to the largest load."""
    loads = [float(x) for x in loads]
    margins = [float(x) for x in margins]
    if len(loads) != len(margins) or len(loads) < 2:
        raise ValueError("loads and margins must pair up, two or more")
    if not all(math.isfinite(x) for x in loads + margins) or np.any(np.diff(loads) <= 0):
        raise ValueError("loads must rise and every value be finite")
    if margins[0] < 0:
        return loads[0]
    for (load_a, margin_a), (load_b, margin_b) in zip(zip(loads, margins),
                                                      zip(loads[1:], margins[1:])):
        if margin_b < 0:
            return load_a + (load_b - load_a) * margin_a / (margin_a - margin_b)
    return None


def use_corner(name, cells):
    """Set this process's corner, and the snapshot of the cells that every deck reads (by
    SIGNOFF_NETLIST, as under signoff)."""
    if "SIGNOFF_CORNER" in os.environ:
        raise StudyError("run outside signoff: these parts set their own corner")
    for key in ("QS_TEMP", "QS_VDD", "QS_CWIRE", "QS_RSCALE", "QS_CSCALE"):
        os.environ.pop(key, None)
    os.environ["QS_CORNER"] = name
    os.environ["SIGNOFF_NETLIST"] = str(cells)


def seed_ends(folder, seed, text, start, floor, load, window):
    """Lowest band at the bottom of the window and highest band at the top, for one seed, with
    load(band) added on each ring node: vco.seed_ends on the loaded netlist."""
    text = spice.mismatch(text, seed)
    ends = []
    for band, volts, stop in ((0, window[0], vco.stop_for(0.7 * floor)),
                              (vco.BANDS - 1, window[1], vco.STOP)):
        loaded = loaded_ring(text, load(band))
        name = f"{folder.name}_seed{seed}_band{band}"
        ends.append(vco.single_point(
            folder.parent, band, volts, name, loaded, start, stop,
            lambda: vco.bias_line(folder.parent / f"{folder.name}_seed{seed}", loaded)["start"]))
    return ends


def reserve(capacitance, loads_pct=LOADS_PCT):
    """Capacitance added on each ring node at each load, in farads: the load's share of the
    node's measured capacitance, the same on every band."""
    capacitance = float(capacitance)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ValueError(f"{capacitance} F is not a node capacitance")
    if any(not (math.isfinite(pct) and pct >= 0) for pct in loads_pct):
        raise ValueError(f"loads {loads_pct} are not shares")
    return {pct: pct / 100 * capacitance for pct in loads_pct}


def measured_node(folder, text, start, pbias, volts):
    """A ring node's capacitance on the top band at volts, device capacitance included, from
    the shift that PROBE_F on every node gives."""
    top = vco.BANDS - 1
    bare, _ = vco.run_band(folder, top, [volts], "node_bare", text=text, start=start,
                           pbias=pbias)
    probe, _ = vco.run_band(folder, top, [volts], "node_probe", text=loaded_ring(text, PROBE_F),
                            start=start, pbias=pbias)
    return node_capacitance(bare[0], probe[0], PROBE_F)


def tolerance_corner(corner, folder, cells):
    """Band floor, ceiling and overlap at each added load, as the vco bench takes them: the
    nominal curves of every band, and the band ends of the mismatch seeds."""
    use_corner(corner, cells)
    vco.LONG_STOP = LONG_STOP
    started = spice.cpu_seconds()
    folder = Path(folder)
    line = vco.bias_line(folder)
    start, pbias = line["start"], line["start"]["pbias"]
    text = spice.netlist(vco.CELLS)
    voltages = vco.window_points()

    # The pump's window does not see the ring's load, so one sweep serves every load.
    pump_window = vco.control_window(folder)
    window = vco.band_window(pump_window)

    # Layout adds a fixed capacitance whatever the band, so every band gets the same farads,
    # a share of the node at the top band and the top of the window.
    capacitance = measured_node(folder, text, start, pbias, window[1])
    farads = reserve(capacitance)
    curves = {pct: {} for pct in LOADS_PCT}
    faster = None
    for band in reversed(range(vco.BANDS)):
        stop = vco.STOP if faster is None else vco.stop_for(faster / 1.35)
        bare, _ = vco.run_band(folder, band, voltages, f"band{band}_bare", start=start,
                               pbias=pbias, stop=stop, text=text)
        curves[0.0][band] = bare
        for pct in LOADS_PCT[1:]:
            longer = vco.stop_for(min(bare) / (1 + pct / 100) / 1.1)
            curves[pct][band], _ = vco.run_band(folder, band, voltages,
                                                f"band{band}_load{pct:.0f}",
                                                text=loaded_ring(text, farads[pct]),
                                                start=start, pbias=pbias, stop=longer)
        faster = min(bare)

    # rows as the vco bench takes them
    figures = {}
    for pct, bands in curves.items():
        shapes = {band: vco.band_figures(voltages, bands[band], window)
                  for band in range(vco.BANDS)}
        low = min(f["low"] for f in shapes.values())
        high = max(f["high"] for f in shapes.values())
        seeds = [seed_ends(folder / f"load{pct:.0f}", seed, text, start, low,
                           lambda band: farads[pct], window)
                 for seed in vco.SEEDS]
        figures[pct] = {
            "low_ghz": vco.worst_floor(low, [floor for floor, _ in seeds]) / 1e9,
            "high_ghz": vco.worst_ceiling(high, [ceiling for _, ceiling in seeds]) / 1e9,
            "overlap_pct": vco.least_overlap_pct([(f["low"], f["high"])
                                                  for f in shapes.values()]),
            "low_nominal_ghz": low / 1e9,
            "high_nominal_ghz": high / 1e9,
            "added_ff": farads[pct] * 1e15,
        }
    return {"corner": corner, "pump_window_v": list(pump_window), "window_v": list(window),
            "node_ff": capacitance * 1e15, "figures": figures,
            "cpu_s": spice.cpu_seconds() - started}


def attempt(function, corner, folder, cells):
    try:
        return function(corner, folder, cells)
    except (StudyError, spice.SimError, ValueError) as error:
        return {"corner": corner, "failed": str(error)}


def tolerance_limits(rows, results):
    """For each corner and band row: the added load at which it first fails."""
    found = {}
    for result in results:
        if "failed" in result:
            continue
        for row in rows:
            margins = [margin(row, result["figures"][pct][row.quantity]) for pct in LOADS_PCT]
            found[(result["corner"], row.name)] = first_failure(LOADS_PCT, margins)
    return found


def tolerance(args):
    rows = [row for row in limit_rows(spice.LIMITS.read_text(), ("vco",))
            if row.quantity in ("low_ghz", "high_ghz", "overlap_pct")]
    run = provenance(args.argv, own_code())
    cells, circuits = snapshot(Path(args.build) / "tolerance", args.circuits, args.tree_cell)
    with ProcessPoolExecutor(max_workers=min(args.workers, SIMULATIONS)) as pool:
        futures = [pool.submit(attempt, tolerance_corner, corner,
                               Path(args.build) / "tolerance" / corner, cells)
                   for corner in args.corners]
        results = [future.result() for future in futures]
    limits = tolerance_limits(rows, results)
    for result in results:
        corner = result["corner"]
        if "failed" in result:
            print(f"tolerance {corner} failed: {result['failed']}")
            continue
        for side, volts in zip(("low", "high"), result["window_v"]):
            print(f"{corner}_band_window_{side}_v = {volts:.4f}")
        print(f"{corner}_node_ff = {result['node_ff']:.2f}")
        for pct, figures in result["figures"].items():
            for name, value in figures.items():
                print(f"{corner}_load{pct:.0f}_{name} = {value:.4f}")
        for row in rows:
            found = limits[(corner, row.name)]
            print(f"{corner}_{row.name}_fails_at_pct = "
                  f"{'none' if found is None else format(found, '.1f')}")
        print(f"{corner}_cpu_s = {result['cpu_s']:.0f}")
    record = {"part": "tolerance", "run": run, "circuits": circuits, "results": results,
              "limits": [{"corner": corner, "row": name, "fails_at_pct": value}
                         for (corner, name), value in limits.items()],
              "rows": [row.__dict__ for row in rows]}
    save(args.build, "tolerance", record)
    return 1 if any("failed" in result for result in results) else 0


# coupling and supply cases

def fm_spur_dbc(gain_hz_per_v, ripple_v, modulation_hz=loop.F_REF):
    """Sideband of a ripple on a line that the ring follows with gain_hz_per_v (narrowband
    FM): 20 log10(K V / (2 f_m))."""
    gain, volts = float(gain_hz_per_v), float(ripple_v)
    if not (math.isfinite(gain) and math.isfinite(volts)) or volts <= 0:
        raise ValueError("the ripple must be positive and the gain finite")
    return spur.sideband_dbc(gain * volts, modulation_hz)


def aggressor(name, high, vdd):
    """A rail-to-rail clock through two bench inverters, as the benches drive the detector."""
    width = high - CLOCK_EDGE
    return (f"Vsrc_{name} {name}_src 0 pulse(0 {vdd} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} "
            f"{CLOCK_EDGE:.4e} {width:.4e} {loop.T_REF:.4e})\n"
            + loop.clock_driver(f"d{name}", f"{name}_src", name))


def coupling_stop():
    return CLOCK_DELAY + (SETTLE_PERIODS + TONE_PERIODS) * loop.T_REF + 0.2e-9


def coupled_control(node, name):
    """A transient at each coupling capacitance, writing the victim node."""
    values = " ".join(f"{value:.4e}" for value in COUPLINGS_F)
    return f"""
Ccouple {name} {node} {{cc}}
{COUPLING_OPTIONS}
.control
set wr_singlescale
let index = 0
foreach c {values}
  alterparam cc = $c
  reset
  tran 1p {coupling_stop():.4e} 0 {COUPLING_STEP}
  wrdata {node}_{name}_{{$&index}}.txt v({node})
  let index = index + 1
end
.endc
"""


def rbias_deck(name, high, vdd, load, start):
    """The ring's bias line in normal operation (pd and preset low), loaded by the ring's fixed
    share devices, with a clock coupled onto rbias."""
    nodes = " ".join(f"v({node})={value:.5f}" for node, value in start.items())
    return f"""
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vpreset preset 0 0
xbias vdd 0 pd nbias pbias qs_bias
xrb vdd 0 pd preset pbias rbias qs_ringbias
Vload load_src 0 {vco.LOAD_VOLTS}
Rload load_src load 10
{load}
{aggressor(name, high, vdd)}
.param cc={COUPLINGS_F[0]:.4e}
.nodeset {nodes}
""" + coupled_control("rbias", name)


def vctrl_deck(name, high, vdd):
    """The loop filter with the pump open and a clock coupled onto its output.

    The filter is linear, so its DC level (the shunts of spice.SOLVER hold it at 0 V) does not
    bear on the ripple."""
    return f"""
xfilt cp vctrl c1 0 qs_filter
{aggressor(name, high, vdd)}
.param cc={COUPLINGS_F[0]:.4e}
""" + coupled_control("vctrl", name)


def ripples(folder, node):
    """Peak 250 MHz amplitude on the node at each coupling, from whole periods after settling."""
    found = []
    start = CLOCK_DELAY + SETTLE_PERIODS * loop.T_REF
    for index in range(len(COUPLINGS_F)):
        t, v = spice.read(Path(folder) / f"{node}_{index}.txt")
        found.append(abs(spur.tone(t, v, loop.F_REF, start, TONE_PERIODS)))
    return found


def supply_deck(band, vctrl, rbias, levels, name, stop, guess, pbias):
    """The ring at one band with vctrl and rbias held and its own supply stepped."""
    circuit = vco.circuit(band, vctrl, hold=rbias, start=guess, pbias=pbias)
    if circuit.count("Vring vring 0 {vdd}") != 1:
        raise StudyError("vco.circuit no longer has the ring's supply as Vring vring 0 {vdd}")
    circuit = circuit.replace("Vring vring 0 {vdd}",
                              f".param vsupply={levels[0]:.6f}\nVring vring 0 {{vsupply}}")
    return circuit + vco.stepped("vsupply", levels, name, stop)


def ring_gains(folder, corner):
    """Frequency and gains from vctrl, rbias and the ring's supply at the 6.0 GHz point, each
    line moved by GAIN_STEP either side with the others held."""
    band, vlock = LOCK_POINTS[corner]
    vdd = spice.corner()["vdd"]
    line = vco.bias_line(folder)
    start, pbias, rbias = line["start"], line["start"]["pbias"], line["rbias_v"]
    bias, _ = vco.run_points(
        folder, lambda points, label, stop, guess: vco.held_deck(band, vlock, points, label,
                                                                 stop, guess, pbias),
        [rbias - GAIN_STEP, rbias, rbias + GAIN_STEP], "kbias", start=start)
    control, _ = vco.run_points(
        folder, lambda points, label, stop, guess: (
            vco.circuit(band, points[0], hold=rbias, start=guess, pbias=pbias)
            + vco.stepped("vc", points, label, stop)),
        [vlock - GAIN_STEP, vlock + GAIN_STEP], "kvco", start=start)
    supply, _ = vco.run_points(
        folder, lambda points, label, stop, guess: supply_deck(band, vlock, rbias, points,
                                                               label, stop, guess, pbias),
        [vdd - GAIN_STEP, vdd + GAIN_STEP], "kvdd", start=start)
    if abs(bias[1] / LOCK_TARGET - 1) > LOCK_TOLERANCE:
        raise StudyError(f"band {band} at {vlock} V runs at {bias[1] / 1e9:.3f} GHz, not near "
                         f"{LOCK_TARGET / 1e9:.1f} GHz: LOCK_POINTS needs the vco bench's new "
                         "band_6g and vctrl_6g_v")
    return {"band": band, "vctrl_v": vlock, "rbias_v": rbias, "start": start,
            "freq_hz": bias[1], "kbias": vco.bias_gain(bias[0], bias[2]),
            "kvco": vco.bias_gain(*control), "kvdd": vco.bias_gain(*supply)}


def coupling_corner(corner, folder, cells):
    use_corner(corner, cells)
    started = spice.cpu_seconds()
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    gains = ring_gains(folder / "gains", corner)
    load = vco.fixed_share_load(spice.netlist(vco.CELLS))
    cases = []
    for name, high in AGGRESSORS.items():
        deck = rbias_deck(name, high, vdd, load, gains["start"])
        spice.run(deck, folder, f"rbias_{name}", cells=["qs_bias", "qs_ringbias"])
        for farads, volts in zip(COUPLINGS_F, ripples(folder, f"rbias_{name}")):
            cases.append({"line": "rbias", "source": name, "farads": farads, "ripple_v": volts,
                          "spur_dbc": fm_spur_dbc(gains["kbias"], volts)})
        spice.run(vctrl_deck(name, high, vdd), folder, f"vctrl_{name}", cells=["qs_filter"])
        for farads, volts in zip(COUPLINGS_F, ripples(folder, f"vctrl_{name}")):
            cases.append({"line": "vctrl", "source": name, "farads": farads, "ripple_v": volts,
                          "spur_dbc": fm_spur_dbc(gains["kvco"], volts)})
    cases.append({"line": "supply", "source": "ripple", "farads": None, "ripple_v": RIPPLE_V,
                  "spur_dbc": fm_spur_dbc(gains["kvdd"], RIPPLE_V)})
    gains.pop("start")
    return {"corner": corner, "gains": gains, "cases": cases,
            "cpu_s": spice.cpu_seconds() - started}


def ring_bias_filter(text):
    """The resistors and capacitors on rbias inside qs_ringbias, as name and value."""
    _, body = blocks.subckt(text, "qs_ringbias")
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() in "rc" and "rbias" in (word.lower() for word in words[1:3]):
            found.append(f"{words[0]} {words[3]}")
    if not found:
        raise StudyError("qs_ringbias has no resistor or capacitor on rbias")
    return found


def coupling(args):
    run = provenance(args.argv, own_code())
    cells, circuits = snapshot(Path(args.build) / "coupling", args.circuits, args.tree_cell)
    with ProcessPoolExecutor(max_workers=min(args.workers, SIMULATIONS)) as pool:
        futures = [pool.submit(attempt, coupling_corner, corner,
                               Path(args.build) / "coupling" / corner, cells)
                   for corner in args.corners]
        results = [future.result() for future in futures]
    for result in results:
        corner = result["corner"]
        if "failed" in result:
            print(f"coupling {corner} failed: {result['failed']}")
            continue
        gains = result["gains"]
        print(f"{corner}_freq_ghz = {gains['freq_hz'] / 1e9:.4f}")
        for key in ("kvco", "kbias", "kvdd"):
            print(f"{corner}_{key}_ghz_per_v = {gains[key] / 1e9:.3f}")
        for case in result["cases"]:
            print(f"{corner}_{case_name(case)}_uv = {case['ripple_v'] * 1e6:.3f}")
            print(f"{corner}_{case_name(case)}_dbc = {case['spur_dbc']:.2f}")
        print(f"{corner}_cpu_s = {result['cpu_s']:.0f}")
    record = {"part": "coupling", "run": run, "circuits": circuits, "results": results,
              "ring_bias": ring_bias_filter(Path(cells).read_text())}
    save(args.build, "coupling", record)
    return 1 if any("failed" in result for result in results) else 0


def case_name(case):
    if case["line"] == "supply":
        return "supply_ripple"
    return f"{case['source']}_{case['line']}_{case['farads'] * 1e15:g}ff".replace(".", "p")


# records

def provenance(argv, paths=("circuits", "benches", "model", "signoff")):
    """Command, commit and date of a part, with the files among paths that differ from the
    commit."""
    return {"command": " ".join(["python3 benches/wireload.py", *argv]),
            "commit": revision(paths),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def own_code():
    """The project's Python files that this process runs, and the limits file."""
    files = {Path(module.__file__).resolve() for module in list(sys.modules.values())
             if getattr(module, "__file__", None)}
    return sorted({str(path.relative_to(ROOT)) for path in files if path.is_relative_to(ROOT)}
                  | {str(spice.LIMITS.relative_to(ROOT))})


def revision(paths):
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--", *paths).splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    files = [line[3:] for line in changed]
    return f"{head} with uncommitted changes in {', '.join(files)}" if files else head


def circuit_digests():
    paths = sorted((ROOT / "circuits").glob("*.sp")) + [ROOT / CONFIG, spice.LIMITS]
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in paths}


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def snapshot(folder, revision=None, tree_cells=()):
    """One file with every leaf cell, from a commit (with tree_cells from the working tree) or
    from the working tree, so that a part's runs all read the same circuits while the tree
    changes. Returns the file and a record of where each cell came from."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if unknown := [cell for cell in tree_cells if cell not in spice.LEAF_CELLS]:
        raise StudyError(f"no leaf cell {unknown}")
    head = git("rev-parse", "--short", "HEAD").strip()
    commit = git("rev-parse", "--short", revision).strip() if revision else head
    texts, sources = [], {}
    for cell in spice.LEAF_CELLS:
        path = f"circuits/{cell}.sp"
        if revision and cell not in tree_cells:
            text = git("show", f"{revision}:{path}")
            origin = f"commit {commit}"
        else:
            text = (ROOT / path).read_text()
            changed = git("status", "--porcelain", "--", path).strip()
            origin = "working tree, uncommitted" if changed else f"working tree, as {head}"
        texts.append(text)
        sources[cell] = {"from": origin, "sha256": hashlib.sha256(text.encode()).hexdigest()}
    file = folder / "cells.spice"
    file.write_text("\n".join(texts))
    return file, {"commit": commit, "cells": sources}


def circuits_text(circuits):
    """Where the circuits of a part came from, in a sentence's words."""
    odd = {cell: source for cell, source in circuits["cells"].items()
           if source["from"] != f"commit {circuits['commit']}"
           and source["from"] != f"working tree, as {circuits['commit']}"}
    text = f"circuits of commit {circuits['commit']}"
    if odd:
        text += ", except " + ", ".join(f"{cell} ({source['from']}, sha256 "
                                        f"{source['sha256'][:12]})"
                                        for cell, source in odd.items())
    return text


def save(build, part, record):
    Path(build).mkdir(parents=True, exist_ok=True)
    (Path(build) / f"{part}.json").write_text(json.dumps(record, indent=1) + "\n")


def load(build, part):
    path = Path(build) / f"{part}.json"
    if not path.is_file():
        raise StudyError(f"no {path}: run `python3 benches/wireload.py {part}` first")
    record = json.loads(path.read_text())
    if record.get("part") != part:
        raise StudyError(f"{path} is not a {part} record")
    if not {"command", "commit", "date"} <= set(record.get("run", {})):
        raise StudyError(f"{path} does not name its run (command, commit and date)")
    return record


# page

def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", str(text))


def figure_text(value):
    return f"{value:.6g}" if isinstance(value, float) else f"failed: {escape(value)}"


def run_text(run):
    return f"``{run['command']}`` on {run['date']}, commit {run['commit']}"


def study_section(record):
    whole = set(record["benches"]) == set(BENCHES) and set(record["corners"]) == set(CORNERS)
    scope = ("Every bench that a locked row reads ran once more" if whole else
             f"This run covers only the {', '.join(record['benches'])} "
             f"bench{'es' if len(record['benches']) > 1 else ''} at "
             f"{', '.join(record['corners'])} (``make wireload`` runs every bench that a locked "
             "row reads at every corner). Each bench ran once more")
    lines = ["Wire load doubled", "-----------------", "",
             f"{scope} with the wire load of every "
             "local net doubled, from 0.15 fF to 0.30 fF (``--at cwire=0.3e-15``). The figures "
             "are from schematic transistor runs with estimated wire loads, because no analog "
             "block is drawn on ASAP7. The margin is the distance inside the row's limit, and "
             "its move is the margin at 0.30 fF less the margin at 0.15 fF, so a negative "
             "move means the doubled load took margin away. A run that failed shows as a "
             "failure in the table.", "",
             f"Run: {run_text(record['run'])}. The 0.15 fF figures are from "
             f"{escape(record['baseline'])}.", ""]
    if "rerun" in record:
        lines += [f"The {', '.join(record['rerun']['benches'])} bench ran again in a second "
                  f"study, whose figures the table gives: {run_text(record['rerun']['run'])}.",
                  ""]
    if record["changed"]:
        lines += [f"These files changed while the study ran, so its figures are of no one "
                  f"circuit: {', '.join(record['changed'])}.", ""]
    header = ["Row", "Corner", "Limit", "0.15 fF", "0.30 fF", "Margin move",
              "Move (% of margin)", "At 0.30 fF"]
    body = []
    for entry in record["table"]:
        unit = f" {entry['unit']}" if entry["unit"] else ""
        move = "" if entry["move"] is None else f"{entry['move']:+.4g}{unit}"
        percent = "" if entry["percent"] is None else f"{entry['percent']:+.1f}"
        if entry["move"] is not None and entry["percent"] is None:
            percent = "no margin at 0.15 fF"
        if entry["move"] is None:
            move = percent = "not computed"
        body.append([f"``{entry['row']}``" + (" (stretch)" if entry["stretch"] else ""),
                     entry["corner"],
                     f"{entry['limit']}{unit}", figure_text(entry["base"]),
                     figure_text(entry["doubled"]), move, percent, escape(entry["verdict"])])
    lines += rst.list_table(header, body)
    failed = [run for run in record["runs"] if "failed" in run]
    if failed:
        lines += ["Runs that failed:", ""]
        lines += [f"- {run['bench']} at {run['corner']}, {run['cwire'] * 1e15:.2f} fF: "
                  f"{escape(run['failed'])}" for run in failed]
        lines.append("")
    else:
        lines += ["Every run gave its figures.", ""]
    cpu = [run["cpu_s"] for run in record["runs"] if run.get("cpu_s") is not None]
    if cpu:
        lines += [f"The {len(cpu)} runs took {sum(cpu) / 60:.1f} CPU-minutes in all.", ""]
    return lines


def tolerance_section(record):
    rows = [Row(**{**row, "corners": tuple(row["corners"])}) for row in record["rows"]]
    lines = ["Layout tolerance of the ring", "----------------------------", "",
             "An extracted ring runs at 0.45 to 0.8 of its bare schematic on other kits, and "
             "nothing here can be extracted. So we add a capacitor on each ring node (osc, "
             "n1 and n2) in a bench-only copy of qs_vco and run every band over the control "
             "window again. Layout adds a fixed capacitance whatever the band, so every band "
             "gets the same farads, given in percent of the node's capacitance on the top "
             "band at the top of the band window. We measure that capacitance with the "
             "devices' own included: 5 fF more on every node slows the ring from f0 to f1, "
             "and since the period goes as the node capacitance, C = 5 fF / (f0 / f1 - 1). "
             "A frequency run can only give the mean of the three nodes, so each node gets "
             "that share of the mean. The deck's capacitors alone would be too small a base, "
             "because about a third of each node is device capacitance in the models. The "
             "figures are taken as the vco bench takes "
             "them: floor and ceiling are the worst of the nominal curves and the band ends of "
             "its eight mismatch seeds, and the overlap is the nominal curves' own. They are "
             "from schematic transistor runs at 0.15 fF wire load.", "",
             "Every band end is read where the pump can hold vctrl, inside both the plan's "
             f"window of {vco.WINDOW[0]:.2f} to {vco.WINDOW[1]:.2f} V and the pump's own "
             f"window at code {vco.PUMP_CODE} at that corner, as the vco bench reads it. The "
             "nominal curves are interpolated at the ends of that band window and the seeds run "
             f"there. Earlier runs of this study read every end at {vco.WINDOW[0]:.2f} and "
             f"{vco.WINDOW[1]:.2f} V, which overstates a band wherever the pump's window is "
             "narrower.", "",
             f"Run: {run_text(record['run'])}, {circuits_text(record['circuits'])}.", ""]
    done = [result for result in record["results"] if "failed" not in result]
    if missing := [result["corner"] for result in done if "window_v" not in result]:
        raise StudyError(f"the tolerance record gives no band window at {', '.join(missing)}")
    ran = [result["corner"] for result in record["results"]]
    if left := [corner for corner in TOLERANCE_CORNERS if corner not in ran]:
        lines += [f"This run covers {', '.join(ran)} only. ``make wireload`` also runs "
                  f"{', '.join(left)}, which this page has no figures of.", ""]
    header = ["Corner", "Pump window (V)", "Band window (V)"]
    body = [[result["corner"], "{:.3f} to {:.3f}".format(*result["pump_window_v"]),
             "{:.3f} to {:.3f}".format(*result["window_v"])] for result in done]
    lines += rst.list_table(header, body)
    clipped = [result for result in done
               if not np.allclose(result["window_v"], vco.WINDOW, rtol=0, atol=0.5e-3)]
    if clipped:
        lines += [" ".join(f"At {result['corner']} the band ends are read at "
                           "{:.3f} and {:.3f} V.".format(*result["window_v"])
                           for result in clipped), ""]
    header = ["Corner", "Added load (%)", *(f"``{row.figure}`` ({row.unit})" for row in rows),
              "Nominal floor (GHz)", "Nominal ceiling (GHz)"]
    body = [["limit", "", *(f"{row.limit_text()}" for row in rows), "", ""]]
    for result in record["results"]:
        if "failed" in result:
            body.append([result["corner"], "", f"failed: {escape(result['failed'])}",
                         *([""] * (len(rows) + 1))])
            continue
        for pct, figures in result["figures"].items():
            body.append([result["corner"], f"+{float(pct):.0f}",
                         *(f"{figures[row.quantity]:.4f}" for row in rows),
                         f"{figures['low_nominal_ghz']:.4f}",
                         f"{figures['high_nominal_ghz']:.4f}"])
    lines += rst.list_table(header, body)

    limits = {(entry["corner"], entry["row"]): entry["fails_at_pct"]
              for entry in record["limits"]}
    header = ["Corner", *(f"``{row.name}``" for row in rows)]
    body = []
    for result in record["results"]:
        corner = result["corner"]
        if "failed" in result:
            body.append([corner, *(["failed"] * len(rows))])
            continue
        cells = []
        for row in rows:
            found = limits[(corner, row.name)]
            cells.append(f"holds to +{LOADS_PCT[-1]:.0f} %" if found is None else
                         "fails bare" if found == 0 else f"fails at +{found:.1f} %")
        body.append([corner, *cells])
    lines += ["The added load at which a row first fails, interpolated between the loads "
              "run:", ""] + rst.list_table(header, body)

    header = ["Corner", "Node (fF)", *(f"+{float(pct):.0f} % (fF)" for pct in LOADS_PCT[1:])]
    body = []
    for result in record["results"]:
        if "failed" in result:
            continue
        added = {float(pct): figures["added_ff"] for pct, figures in result["figures"].items()}
        body.append([result["corner"], f"{result['node_ff']:.1f}",
                     *(f"{added[pct]:.1f}" for pct in LOADS_PCT[1:])])
    lines += ["Each node's capacitance, measured on the top band at the top of the band window "
              "with its device capacitance, and the capacitance added on every node and every "
              "band at each load:", ""] + rst.list_table(header, body)
    lines += [tolerance_sentence(record, rows, limits), ""]
    cpu = sum(result.get("cpu_s", 0) for result in record["results"])
    lines += [f"The sweep took {cpu / 60:.1f} CPU-minutes.", ""]
    return lines


def tolerance_sentence(record, rows, limits):
    """One plain sentence of how much layout parasitic the band plan tolerates."""
    worst = None
    for (corner, name), found in limits.items():
        if found is not None and (worst is None or found < worst[0]):
            worst = (found, corner, name)
    if worst is None:
        return (f"The band plan holds every band row with up to {LOADS_PCT[-1]:.0f} % more "
                "capacitance on each ring node at every corner run.")
    found, corner, name = worst
    row = next(row for row in rows if row.name == name)
    if found == 0:
        return (f"The band plan has no room for layout parasitic: ``{name}`` already fails at "
                f"{corner} on the bare schematic.")
    share = 1 / (1 + found / 100)
    sentence = (f"The band plan tolerates about {found:.1f} % more capacitance on each ring "
                f"node, a ring at about {share:.2f} of its schematic speed, before "
                f"``{name}`` ({row.limit_text()} {row.unit}) fails at {corner}")
    if share > 0.8:
        sentence += ", so a ring that extraction slows to 0.45 to 0.8 would miss it"
    return sentence + "."


def coupling_section(record):
    lines = ["Coupling and supply ripple", "--------------------------", "",
             "The reference spur row holds the detector and pump with ideal supplies and no "
             "coupling (design review T3). These cases estimate the spur that coupling and "
             "supply ripple would add at the 6.0 GHz lock point. A transient of the victim "
             "node's own circuit with the coupling capacitor gives the 250 MHz ripple on the "
             "node (its fundamental over four whole periods after two periods of settling), "
             "and the ring's gain to that node turns it into a narrowband FM sideband, "
             "20 log10(K V / (2 x 250 MHz)). The aggressors are rail-to-rail 250 MHz nets "
             "driven through two bench inverters: the reference (half a period high) and the "
             "divider output (0.5 ns high, as the benches drive it). The bias line is "
             "qs_bias and qs_ringbias in normal operation, loaded by the ring's fixed-share "
             "devices. The control line vctrl is the output of qs_filter with the pump open. "
             "The supply case is 1 mV peak on the supply of the ring and its output buffer "
             "(vring, as the vco bench supplies them). The gains come from ring "
             "runs at the "
             "lock point with each line moved 5 mV either side and the others held. The lock "
             "point is the band and vctrl at which the vco bench put 6.0 GHz, and the table of "
             "gains gives the frequency the ring ran at there. Every figure is an estimate "
             "from schematic transistor runs.", "",
             f"Run: {run_text(record['run'])}, {circuits_text(record['circuits'])}. The "
             "ring bias filter of these circuits: "
             f"{', '.join(f'``{part}``' for part in record['ring_bias'])}.",
             ""]
    results = record["results"]
    corners = [result["corner"] for result in results]
    header = ["Case", *(f"{corner} (dBc)" for corner in corners)]
    names = [case_title({"line": line, "source": source, "farads": farads})
             for line in ("rbias", "vctrl") for source in AGGRESSORS for farads in COUPLINGS_F]
    names.append(case_title({"line": "supply", "ripple_v": RIPPLE_V}))
    body = []
    for title in names:
        cells = []
        for result in results:
            if "failed" in result:
                cells.append(f"failed: {escape(result['failed'])}")
                continue
            found = [case for case in result["cases"] if case_title(case) == title]
            cells.append(f"{found[0]['spur_dbc']:.1f}" if found else "missing")
        body.append([title, *cells])
    body.append(["limit (``reference_spur``)", *(["at most -35"] * len(corners))])
    lines += rst.list_table(header, body)

    header = ["Corner", "Band", "vctrl (V)", "Frequency (GHz)", "Kvco (GHz/V)",
              "Kbias (GHz/V)", "Kvdd (GHz/V)"]
    body = []
    for result in results:
        if "failed" in result:
            continue
        gains = result["gains"]
        body.append([result["corner"], str(gains["band"]), f"{gains['vctrl_v']:.4f}",
                     f"{gains['freq_hz'] / 1e9:.4f}", f"{gains['kvco'] / 1e9:.3f}",
                     f"{gains['kbias'] / 1e9:.3f}", f"{gains['kvdd'] / 1e9:.3f}"])
    lines += ["The ring's gains at the lock point:", ""] + rst.list_table(header, body)
    failed = [result for result in results if "failed" in result]
    if failed:
        lines += ["Corners that failed:", ""]
        lines += [f"- {result['corner']}: {escape(result['failed'])}" for result in failed]
        lines.append("")
    cpu = sum(result.get("cpu_s", 0) for result in results)
    lines += [f"The cases took {cpu / 60:.1f} CPU-minutes.", ""]
    return lines


def case_title(case):
    if case["line"] == "supply":
        return f"{case['ripple_v'] * 1e3:g} mV ripple on the ring's supply"
    source = "reference" if case["source"] == "ref" else "divider output"
    return f"{case['farads'] * 1e15:g} fF from the {source} onto {case['line']}"


def merged_study(record, rerun):
    """The study with the benches of a second study run in place of its own runs of them."""
    if rerun["corners"] != record["corners"] or not set(rerun["benches"]) <= set(record["benches"]):
        raise StudyError("the second study run covers benches or corners the first does not")
    again = set(rerun["benches"])
    rows = {entry["row"] for entry in rerun["table"]}
    merged = dict(record)
    merged["runs"] = [run for run in record["runs"] if run["bench"] not in again] + rerun["runs"]
    merged["table"] = [entry for entry in record["table"] if entry["row"] not in rows] \
        + rerun["table"]
    merged["changed"] = sorted(set(record["changed"]) | set(rerun["changed"]))
    merged["rerun"] = {"benches": sorted(again), "run": rerun["run"]}
    return merged


SECTIONS = {"study": study_section, "tolerance": tolerance_section,
            "coupling": coupling_section}


def section(build, part, rerun=None):
    """One part's section of the page, from its record in build."""
    record = load(build, part)
    if part == "study" and rerun is not None:
        record = merged_study(record, load(rerun, "study"))
    return SECTIONS[part](record)


def replace_section(text, lines):
    """The page text with the section titled lines[0] replaced by lines, up to the next title."""
    titles = [title for title, _ in rst.sections(text)]
    if titles.count(lines[0]) != 1:
        raise StudyError(f"the page has {titles.count(lines[0])} sections titled {lines[0]}")
    following = titles[titles.index(lines[0]) + 1:][:1]
    old = text.splitlines()
    heads = [k for k in range(len(old) - 1)
             if old[k + 1] and set(old[k + 1]) <= rst.UNDERLINE and len(set(old[k + 1])) == 1]
    start = next(k for k in heads if old[k] == lines[0])
    end = next((k for k in heads if k > start and [old[k]] == following), len(old))
    return "\n".join(old[:start] + lines + old[end:]).rstrip() + "\n"


def page(build, rerun=None):
    parts = {part: section(build, part, rerun) for part in SECTIONS}
    lines = [".. Generated by benches/wireload.py (make wireload). Do not edit.", "",
             "Wire-load study", "===============", "",
             "No analog block of quollsynth is drawn on ASAP7, so the layout step is a study "
             "of wire load and parasitics on the schematic. Every local net of the circuits "
             "carries the corner parameter cwire, 0.15 fF in every corner of the "
             "specification. The study doubles it for every bench that a locked row reads, "
             "adds capacitance on the ring's nodes to see how much the band plan can take, "
             "and estimates the reference spur from coupling and supply ripple, which the "
             "spur row leaves out.", ""]
    for part in SECTIONS:
        lines += parts[part]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Wire-load study of quollsynth.")
    parser.add_argument("part", choices=("all", "study", "tolerance", "coupling", "page"))
    parser.add_argument("--benches", type=lambda text: tuple(text.split(",")), default=BENCHES)
    parser.add_argument("--corners", type=lambda text: tuple(text.split(",")))
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="runs at once; the tolerance and coupling parts take at most 2")
    baseline = parser.add_mutually_exclusive_group()
    baseline.add_argument("--baseline", type=Path,
                          help="report.json of a whole signoff run on this commit")
    baseline.add_argument("--run-baseline", action="store_true",
                          help="run each bench at 0.15 fF too")
    parser.add_argument("--circuits", metavar="REVISION",
                        help="tolerance and coupling on the cells of this commit, not the tree")
    parser.add_argument("--tree-cell", action="append", default=[], metavar="CELL",
                        help="with --circuits, this cell from the working tree")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--study-rerun", type=Path, metavar="BUILD",
                        help="page: take the benches of the study record in BUILD in place of "
                             "the main study's runs of them")
    parser.add_argument("--section", choices=tuple(SECTIONS),
                        help="page: rewrite only this part's section of the page in --out")
    args = parser.parse_args(argv)
    args.argv = argv
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if unknown := [bench for bench in args.benches if bench not in BENCHES]:
        parser.error(f"unknown benches {unknown}")
    if args.section and args.part != "page":
        parser.error("--section goes with the page part only")
    if args.part in ("all", "study") and not (args.baseline or args.run_baseline):
        parser.error("the study needs --baseline REPORT or --run-baseline")

    code = 0
    try:
        if args.part in ("all", "study"):
            args.corners = args.corners or CORNERS
            code |= study(args)
        if args.part in ("all", "tolerance"):
            args.corners = args.corners if args.part == "tolerance" and args.corners \
                else TOLERANCE_CORNERS
            code |= tolerance(args)
        if args.part in ("all", "coupling"):
            args.corners = args.corners if args.part == "coupling" and args.corners \
                else CORNERS
            code |= coupling(args)
        if args.part in ("all", "page"):
            if args.section:
                text = replace_section(args.out.read_text(),
                                       section(args.build, args.section, args.study_rerun))
            else:
                text = page(args.build, args.study_rerun)
            args.out.write_text(text)
            print(f"wrote {args.out}")
    except (StudyError, ValueError, OSError) as error:
        print(f"wire-load study failed: {error}", file=sys.stderr)
        return 1
    return code


if __name__ == "__main__":
    sys.exit(main())
