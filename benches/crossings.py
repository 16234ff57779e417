#!/usr/bin/env python3
"""Each block's shortest bench, once, at the crossings of the specification's ranges."""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402

CONFIG = "signoff/quollsynth.toml"
DOC = ROOT / "doc" / "crossings.rst"
WORKERS = 2

BIAS_RAMP = 10e-9
BIAS_DOWN = 250e-9
BIAS_UP = 300e-9
BIAS_STOP = 500e-9
BIAS_TOLERANCE = 0.01
BIAS_WAIT_NS = 200.0


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    settings: dict


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    signoff: str = ""
    command: tuple = ()
    figure_prefix: str = ""
    limits: dict = field(default_factory=dict)
    required: tuple | None = None


CROSSINGS = [
    Crossing("ss_cold", "ss transistors at -40 C", "ss", {"temp": -40.0}),
    Crossing("ff_hot_low", "ff transistors at 125 C and 0.665 V", "ff",
             {"temp": 125.0, "vdd": 0.665}),
    Crossing("ff_passives_high", "ff transistors with passives at +20 %", "ff",
             {"rscale": 1.2, "cscale": 1.2}),
    Crossing("ss_passives_low", "ss transistors with passives at -20 %", "ss",
             {"rscale": 0.8, "cscale": 0.8}),
]

BLOCKS = [
    Block("bias", "operating point and start-up", command=("benches/crossings.py", "bias"),
          limits={"startup_ns": ("max", BIAS_WAIT_NS, "ns", "bias wait"),
                  "restart_ns": ("max", BIAS_WAIT_NS, "ns", "bias wait")}),
    Block("ring", "vco bench", signoff="vco", figure_prefix="vco"),
    Block("divider", "divider bench", signoff="divider", figure_prefix="divider"),
    Block("detector, pump and sampler", "pump bench", command=("benches/pump.py",)),
    Block("loop", "settling run", command=("benches/loop.py", "settle"), figure_prefix="loop",
          required=("phase_pp_ps", "freq_error_ppm")),
]


class CrossingError(RuntimeError):
    pass


# bias bench

def bias_deck():
    """qs_bias from a supply ramp, then through a power-down and its release."""
    edge = 1e-9
    power_down = (f"dc 0 pwl(0 0 {BIAS_DOWN:.3e} 0 {BIAS_DOWN + edge:.3e} {{vdd}} "
                  f"{BIAS_UP:.3e} {{vdd}} {BIAS_UP + edge:.3e} 0)")
    return f"""
Vdd vdd 0 dc {{vdd}} pwl(0 0 {BIAS_RAMP:.3e} {{vdd}})
* The pump bench's nodeset keeps the operating point out of the zero-current state. The
* transient starts from a dead supply, so the start-up circuit must bring the core up alone.
{blocks.replace_source(pump.bias_lines(), "Vpd", power_down)}
* Steps of 0.5 ns stop ngspice at the release from power-down (time step too small).
.control
op
let nb = v(nbias)
let pb = v(pbias)
let supply = -i(Vdd)
echo bias_op $&nb $&pb $&supply
tran 0.02n {BIAS_STOP:.3e} 0 0.1n
wrdata startup.dat v(nbias) v(pbias) v(vdd)
.endc
"""


def settle_time(t, v, final, tolerance, start):
    """Time from start until v stays within tolerance of final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and voltage must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise ValueError("time must be finite and rising, voltages finite")
    if not t[0] <= start < t[-1]:
        raise ValueError("start lies outside the run")
    after = t >= start
    outside = np.nonzero(np.abs(v[after] - final) > tolerance)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == np.count_nonzero(after) - 1:
        raise ValueError(f"still {v[-1] - final:+.4f} V from {final:.4f} V at the end")
    return float(t[after][last + 1] - start)


def bias():
    """Operating point and start-up of qs_bias at the corner of the environment."""
    entry = spice.corner()
    vdd = entry["vdd"]
    folder = spice.workdir(f"crossings/bias_{entry['name']}")
    log = spice.run(bias_deck(), folder, "startup", cells=["qs_bias"])
    found = re.findall(r"^bias_op\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimError("no operating point in the bias run")
    nbias, pbias, supply = (float(x) for x in found[0])
    if not 0 < nbias < vdd or not 0 < pbias < vdd or supply <= 0:
        raise spice.SimError(f"bias operating point nbias {nbias} V, pbias {pbias} V")

    t, nb, _, pb, _, _ = spice.read(folder / "startup.dat")
    times = {}
    for name, start in (("startup", 0.0), ("restart", BIAS_UP)):
        stop = BIAS_DOWN if name == "startup" else t[-1] + 1
        inside = t < stop
        found = []
        for node, v, final in (("nbias", nb, nbias), ("vdd - pbias", vdd - pb, vdd - pbias)):
            try:
                found.append(settle_time(t[inside], v[inside], final, BIAS_TOLERANCE * final,
                                         start))
            except ValueError as error:
                raise ValueError(f"{name}: {node} {error}") from None
        times[name] = max(found)
    print(f"nbias_v = {nbias:.4f}")
    print(f"pbias_v = {pbias:.4f}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    print(f"startup_ns = {times['startup'] * 1e9:.1f}")
    print(f"restart_ns = {times['restart'] * 1e9:.1f}")


# reading the benches

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every `name = number` line a bench printed, in order; a repeated name keeps its last."""
    result = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            value = float(found.group(2))
            if not math.isfinite(value):
                raise CrossingError(f"{found.group(1)} is not finite")
            result[found.group(1)] = value
    return result


def signoff_outcome(stdout, bench, folder, crossing):
    """Figures of one signoff sim run, from its command log, or the failure it reported."""
    lines = [line for line in stdout.splitlines() if line.startswith(f"{bench} ")]
    if len(lines) != 1:
        raise CrossingError(f"signoff sim printed {len(lines)} result lines for {bench}")
    head, _, verdict = lines[0].partition(": ")

    # the run's own corner and settings, as signoff names them
    tokens = head.split()[1:]
    settings = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    try:
        same = tokens[:1] == [crossing.corner] and all(
            math.isclose(float(settings[key]), value) for key, value in crossing.settings.items())
    except (KeyError, ValueError):
        same = False
    if not same:
        raise CrossingError(f"signoff sim ran {head}, not {crossing.name}")

    # signoff shortens a long list of figures to its first ones and "and N more"
    if not re.fullmatch(r"[\w.+-]+=[^,\s]+(, [\w.+-]+=[^,\s]+)*( and \d+ more)?", verdict):
        raise CrossingError(verdict or lines[0])
    logs = list((Path(folder) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise CrossingError(f"{len(logs)} command logs of {bench} in {folder}")
    return figures(logs[0].read_text())


def limit_rows(limits_text):
    """Rows that judge a figure at every corner: figure -> (kind, bound, unit, row)."""
    rows = {}
    for row in tomllib.loads(limits_text).get("spec", []):
        if row.get("stretch") or "corners" in row:
            continue
        for kind in ("max", "min"):
            if kind in row:
                rows[row["figure"]] = (kind, float(row[kind]), row.get("unit", ""), row["name"])
    return rows


def judge(value, limit):
    kind, bound = limit[0], limit[1]
    return "met" if (value <= bound if kind == "max" else value >= bound) else "missed"


def limits_of(block, rows):
    found = dict(block.limits)
    if block.figure_prefix:
        for figure, limit in rows.items():
            bench, _, name = figure.partition(".")
            if bench == block.figure_prefix:
                found[name] = limit
    return found


# runs

def make_environment(crossing):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["QS_CORNER"] = crossing.corner
    for key, value in crossing.settings.items():
        env[f"QS_{key.upper()}"] = repr(float(value))
    return env


def check_corner(crossing, env):
    """The corner that benches/spice.py reads from this environment must be the crossing."""
    probe = ("import json, sys; sys.path.insert(0, 'benches'); import spice; "
             "print(json.dumps(spice.corner()))")
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"benches/spice.py gave no corner: {result.stderr.strip()}")
    entry = json.loads(result.stdout)
    for key, value in crossing.settings.items():
        if not math.isclose(entry.get(key, math.nan), value, rel_tol=1e-9):
            raise CrossingError(f"benches/spice.py does not take QS_{key.upper()} "
                                f"({key} {entry.get(key)} where {value:g} was set)")


def run_block(crossing, block, folder):
    """Figures of one block at one crossing; every failure becomes a CrossingError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if block.signoff:
        command = ["signoff", "sim", CONFIG, block.signoff, "--corner", crossing.corner,
                   "--out", str(folder)]
        for key, value in crossing.settings.items():
            command += ["--at", f"{key}={value:g}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "sim.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CrossingError(f"signoff sim exited {result.returncode}: "
                                f"{(result.stderr or result.stdout).strip()[-300:]}")
        return signoff_outcome(result.stdout, block.signoff, folder, crossing)

    env = make_environment(crossing)
    env["SIGNOFF_DIR"] = str(folder)
    check_corner(crossing, {key: value for key, value in env.items() if key != "SIGNOFF_DIR"})
    result = subprocess.run([sys.executable, *block.command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        message = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise CrossingError(f"exit {result.returncode}: {message}")
    found = figures(result.stdout)
    if not found:
        raise CrossingError("the bench printed no figure")
    return found


def attempt(crossing, block, folder):
    try:
        return {"figures": run_block(crossing, block, folder)}
    except (CrossingError, OSError, ValueError) as error:
        return {"failed": str(error)}


# report

def corner_text(crossing, corners):
    entry = dict(next(c for c in corners if c["name"] == crossing.corner))
    entry.update({key: entry.get("params", {}).get(key) for key in ("rscale", "cscale")})
    entry.update(crossing.settings)
    return (f"{crossing.corner} models, {entry['vdd']:g} V, {entry['temp']:g} C, "
            f"rscale {entry['rscale']:g}, cscale {entry['cscale']:g}")


def number(value):
    return f"{value:.6g}"


def limit_text(limit):
    kind, bound, unit, row = limit
    return f"{'at most' if kind == 'max' else 'at least'} {bound:g} {unit} ({row})".replace(
        "  ", " ")


def table_rows(block, outcome, rows):
    """One row a printed figure, and a missing row for each figure the block must print."""
    if "failed" in outcome:
        return [[block.name, block.bench, "", "", "", f"failed: {outcome['failed']}"]]
    limits = limits_of(block, rows)
    result = []
    for name, value in outcome["figures"].items():
        if name.startswith("cpu_"):
            continue
        limit = limits.get(name)
        if limit is None:
            result.append([block.name, block.bench, name, number(value), "", ""])
        else:
            result.append([block.name, block.bench, name, number(value), limit_text(limit),
                           judge(value, limit)])
    required = limits if block.required is None else block.required
    for name in required:
        if name not in outcome["figures"]:
            limit = limits.get(name)
            result.append([block.name, block.bench, name, "",
                           limit_text(limit) if limit else "", "missing"])
    return result


def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", str(text))


def cells(block_text, row):
    """List-table cells of one table row: block, figure, value, limit, verdict."""
    _, _, figure, value, limit, verdict = row
    limit = re.sub(r"\((\w+)\)$", r"(``\1``)", escape(limit))
    return [block_text, f"``{figure}``" if figure else "", value, limit, escape(verdict)]


def revision():
    """The checkout's commit, and whether its circuits or benches differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuits", "benches"],
                                 cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"{head} with local changes" if changed else head


def render(results, command, when, corners, rows):
    lines = [f".. Generated by benches/crossings.py ({command}) on {when}. Do not edit.", "",
             "Crossings", "=========", "",
             "Each block's shortest bench runs once at the crossings of the specification's "
             "ranges that the three sign-off corners leave out. Every figure is from schematic "
             "transistor runs. A limit is shown where a specification row judges the figure "
             "at every corner, and the bias start-up is held to the logic's 200 ns bias wait. "
             "A bench that failed is listed with its message.", "",
             f"This page was written by ``{command}`` on {when}.", ""]
    for crossing, outcomes in results:
        lines += [crossing.title, "-" * len(crossing.title), "",
                  f"Corner {corner_text(crossing, corners)}.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Block", "     - Figure", "     - Value", "     - Limit",
                  "     - Verdict"]
        for block, outcome in outcomes:
            for index, row in enumerate(table_rows(block, outcome, rows)):
                block_text = f"{block.name} ({block.bench})" if index == 0 else ""
                first, *rest = cells(escape(block_text), row)
                lines.append(f"   * - {first}".rstrip())
                lines += [f"     - {cell}".rstrip() for cell in rest]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest benches at the corner crossings.")
    parser.add_argument("what", nargs="?", choices=("all", "bias"), default="all")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS],
                        help="only these crossings")
    parser.add_argument("--block", action="append", choices=[b.name for b in BLOCKS],
                        help="only these blocks")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="benches at once, each in its own run folder and on one thread")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "crossings")
    args = parser.parse_args(argv)

    if args.what == "bias":
        try:
            bias()
        except (spice.SimError, ValueError) as error:
            print(f"bias bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    chosen = [b for b in BLOCKS if not args.block or b.name in args.block]
    limits_text = spice.LIMITS.read_text()
    corners = tomllib.loads(limits_text)["corner"]
    rows = limit_rows(limits_text)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    when += f", circuits of {revision()}"
    command = " ".join(["python3 benches/crossings.py", *(argv if argv is not None
                                                         else sys.argv[1:])])

    jobs = [(crossing, block) for crossing in crossings for block in chosen]
    safe = {block.name: re.sub(r"\W+", "_", block.name).strip("_") for block in chosen}
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [pool.submit(attempt, crossing, block,
                               args.build / crossing.name / safe[block.name])
                   for crossing, block in jobs]
        outcomes = [future.result() for future in futures]

    results = []
    for crossing in crossings:
        mine = [(block, outcome) for (c, block), outcome in zip(jobs, outcomes) if c is crossing]
        results.append((crossing, mine))
        for block, outcome in mine:
            state = f"failed: {outcome['failed']}" if "failed" in outcome else \
                f"{len(outcome['figures'])} figures"
            print(f"{crossing.name} {safe[block.name]}: {state}")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(results, command, when, corners, rows) + "\n")
    failed = sum("failed" in outcome for outcome in outcomes)
    missed = sum(row[-1] in ("missed", "missing") for crossing, mine in results
                 for block, outcome in mine for row in table_rows(block, outcome, rows))
    print(f"crossings_failed = {failed}")
    print(f"crossings_missed = {missed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
