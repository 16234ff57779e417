#!/usr/bin/env python3
"""Build the gm/ID and inverter delay tables at every signoff corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import analysis  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "quollsynth.limits.toml"

NFIN = 2
FLAVOURS = ("rvt", "lvt", "slvt")
LENGTHS_NM = (20, 40)
STACKS = (2, 3, 4)
STACK_LENGTH_NM = 40
VGS_STEP = 0.005
VDS_OFFSET = 0.010
DENSITIES_UA = (1.0, 5.0, 20.0)
STACK_DENSITIES_UA = (0.5, 1.0, 2.5, 5.0)
STACK_VGS_FLOOR = 0.15
CROSS_CHECK = 0.02

INVERTER_FLAVOURS = ("rvt", "lvt")
FANOUTS = tuple(range(1, 9))
LOADS_FF = (0.0, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
HALF_PERIOD = 650e-12
EDGE_START = 50e-12

RUN_TIMEOUT = 300
LOG_FAULTS = re.compile(r"\berror\b|abort|timestep too small|singular matrix|no convergence|failed",
                        re.IGNORECASE)

DEVICE_COLUMNS = ["vgs_V", "id_A", "id_per_fin_uA", "gm_S", "gds_S", "gm_over_id_per_V",
                  "intrinsic_gain", "cgg_F", "ft_GHz"]
INVERTER_COLUMNS = ["rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps"]


def pdk_models():
    """Model card folder and BSIM-CMG library of the ASAP7 kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds asap7/")
    models = Path(root) / "asap7" / "models"
    cards, osdi = models / "ngspice", models / "osdi" / "bsimcmg.osdi"
    for path in (cards, osdi):
        if not path.exists():
            raise RuntimeError(f"{path} does not exist (PDK_ROOT={root})")
    return cards, osdi


def spiceinit(rundir):
    _, osdi = pdk_models()
    (Path(rundir) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def junction(nfin):
    area = nfin * 9.18e-16
    perimeter = 2 * (nfin * 27e-9 + 34e-9)
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def load_corners(names=None):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    if names:
        unknown = set(names) - {corner["name"] for corner in corners}
        if unknown:
            raise SystemExit(f"unknown corner(s) {sorted(unknown)} in {LIMITS}")
        corners = [corner for corner in corners if corner["name"] in names]
    return corners


def header(corner, title):
    params = corner["params"]
    cards, _ = pdk_models()
    model = cards / f"7nm_{corner['process'].upper()}.pm"
    if not model.is_file():
        raise RuntimeError(f"missing model card {model}")
    return "\n".join([
        f"* {title}, corner {corner['name']}",
        f".include {model}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} rscale={params['rscale']} cscale={params['cscale']}"
        f" cwire={params['cwire']}",
        ".options method=trap",
    ])


def device_key(kind, flavour, length, stack=1):
    return f"{kind[0]}{flavour}{length}" + (f"x{stack}" if stack > 1 else "")


def device_name(kind, flavour, stack=1):
    return f"{kind}_{flavour}" + (f"_x{stack}" if stack > 1 else "")


def devices(stacked=False):
    """Single devices at every length, or series stacks of l=40n devices with one gate."""
    for kind in ("nmos", "pmos"):
        for flavour in FLAVOURS:
            if stacked:
                for stack in STACKS:
                    yield kind, flavour, STACK_LENGTH_NM, stack
            else:
                for length in LENGTHS_NM:
                    yield kind, flavour, length, 1


def stack_small_signal(gm, gds, gmbs):
    """Transconductance of a series stack with one gate, and how its nodes follow the gate.

    Rows run from the source end to the drain end, columns over the sweep. Both ends are held
    and every device carries the same channel current. Returns the stack's gm and, for each
    node from the source end to the drain end, dV/dVG (zero at the two ends).
    """
    gm, gds, gmbs = (np.atleast_2d(np.asarray(value, dtype=float)) for value in (gm, gds, gmbs))
    if not gm.shape == gds.shape == gmbs.shape:
        raise ValueError("gm, gds and gmbs must have the same shape")
    count, points = gm.shape
    result = np.empty(points)
    nodes = np.zeros((count + 1, points))
    for point in range(points):
        # unknowns: the current, then the count - 1 inner nodes, for a 1 V gate step
        matrix = np.zeros((count, count))
        rhs = np.zeros(count)
        for k in range(count):
            matrix[k, 0] = 1.0
            if k > 0:
                matrix[k, k] = gm[k, point] + gds[k, point] + gmbs[k, point]
            if k < count - 1:
                matrix[k, k + 1] = -gds[k, point]
            rhs[k] = gm[k, point]
        solution = np.linalg.solve(matrix, rhs)
        result[point] = solution[0]
        nodes[1:count, point] = solution[1:]
    return result, nodes


def stack_gm(gm, gds, gmbs):
    return stack_small_signal(gm, gds, gmbs)[0]


def stack_cgg(cgg, cgs, cgd, nodes):
    """Gate capacitance of a stack whose inner nodes follow the gate by dV/dVG (nodes)."""
    cgg, cgs, cgd = (np.atleast_2d(np.asarray(value, dtype=float)) for value in (cgg, cgs, cgd))
    nodes = np.atleast_2d(np.asarray(nodes, dtype=float))
    if not cgg.shape == cgs.shape == cgd.shape or nodes.shape != (cgg.shape[0] + 1, cgg.shape[1]):
        raise ValueError("one row of capacitances a device and one row of nodes more")
    return np.sum(cgg - cgs * nodes[:-1] - cgd * nodes[1:], axis=0)


# Device deck

def device_deck(corner, stacked=False):
    vdd = corner["vdd"]
    drains = {"lo": vdd / 2 - VDS_OFFSET, "mid": vdd / 2, "hi": vdd / 2 + VDS_OFFSET}
    title = "stack sweep" if stacked else "device sweep"
    lines = [header(corner, f"quollsynth sizing tables, {title}"), "Vg gn 0 0",
             "Egp gp 0 gn 0 -1"]
    saves, lets, names = [], [], []

    # The pmos sits with its source at ground and its gate and drain pulled negative, so
    # one sweep source serves both types and every device sees VBS = 0 at the source end.
    for kind, flavour, length, stack in devices(stacked):
        key = device_key(kind, flavour, length, stack)
        sign, gate = (1, "gn") if kind == "nmos" else (-1, "gp")
        for tag, vds in drains.items():
            lines.append(f"Vd_{key}_{tag} d_{key}_{tag} 0 {sign * vds:.6g}")
            nodes = ["0"] + [f"m_{key}_{tag}_{k}" for k in range(1, stack)] + [f"d_{key}_{tag}"]
            for k in range(stack):
                lines.append(f"{part_name(key, tag, k, stack)} {nodes[k + 1]} {gate} {nodes[k]} 0"
                             f" {kind}_{flavour} l={length}n nfin={NFIN} {junction(NFIN)}")
            bottom = part_name(key, tag, 0, stack).lower()
            saves.append(f"@{bottom}[ids]")
            lets.append(f"let i_{key}_{tag} = {sign}*@{bottom}[ids]")
            names.append(f"i_{key}_{tag}")
        parts = [part_name(key, "mid", k, stack).lower() for k in range(stack)]
        saves += [f"@{part}[qg]" for part in parts]
        lets.append(f"let qg_{key} = {sign}*(" + " + ".join(f"@{part}[qg]" for part in parts) + ")")
        names.append(f"qg_{key}")
        quantities = ("cgg", "gm") if stack == 1 else ("cgg", "cgs", "cgd", "gm", "gds", "gmbs")
        for quantity in quantities:
            for k, part in enumerate(parts):
                suffix = "" if stack == 1 else f"_{k}"
                saves.append(f"@{part}[{quantity}]")
                lets.append(f"let {quantity}_{key}{suffix} = @{part}[{quantity}]")
                names.append(f"{quantity}_{key}{suffix}")

    # Stacks are swept down from vdd and stop at STACK_VGS_FLOOR. Below about 0.1 V the inner
    # nodes of an nmos x4 stack are set by leakage alone and Newton needs gmin or source
    # stepping at almost every point.
    top = VGS_STEP * math.floor(vdd / VGS_STEP + 0.5)
    sweep = (f"dc Vg {top:.6g} {STACK_VGS_FLOOR:.6g} {-VGS_STEP}" if stacked
             else f"dc Vg 0 {vdd + VGS_STEP / 2:.6g} {VGS_STEP}")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save v(gn) " + " ".join(saves),
        sweep,
        *lets,
        "let vgs = v(gn)",
        f"wrdata {title.split()[0]}s_{corner['name']}.dat vgs " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def part_name(key, tag, index, stack):
    return f"N{key}_{tag}" + (f"_{index + 1}" if stack > 1 else "")


def check_against_model(label, ours, model, mask):
    """Our numpy derivative must agree with the model's own output where the device is on."""
    error = np.max(np.abs(ours[mask] / model[mask] - 1))
    if error > CROSS_CHECK:
        raise RuntimeError(f"{label}: numpy derivative is {error:.1%} off the model's value")


def device_tables(corner, data, out, stacked=False):
    order = np.argsort(data["vgs"])
    data = {name: column[order] for name, column in data.items()}
    vgs = data["vgs"]
    rows = []
    for kind, flavour, length, stack in devices(stacked):
        key = device_key(kind, flavour, length, stack)
        name = device_name(kind, flavour, stack)
        shape = f"l={length}n" + (f" x{stack} stack" if stack > 1 else "")
        label = f"{corner['name']} {kind}_{flavour} {shape}"
        current = data[f"i_{key}_mid"]
        if stack == 1:
            model_gm, cgg = data[f"gm_{key}"], data[f"cgg_{key}"]
        else:
            terms = [[data[f"{quantity}_{key}_{k}"] for k in range(stack)]
                     for quantity in ("gm", "gds", "gmbs", "cgg", "cgs", "cgd")]
            model_gm, nodes = stack_small_signal(*terms[:3])
            cgg = stack_cgg(*terms[3:], nodes)
        if np.any(current <= 0) or np.any(cgg <= 0):
            raise RuntimeError(f"{label}: non-positive current or Cgg in the sweep")

        gm_over_id = analysis.log_slope(vgs, current)
        gm = gm_over_id * current
        gds = (data[f"i_{key}_hi"] - data[f"i_{key}_lo"]) / (2 * VDS_OFFSET)
        ft = gm / (2 * math.pi * cgg)
        density = current / NFIN * 1e6

        on = density >= 0.1
        on[[0, -1]] = False
        check_against_model(f"{label} gm", gm, model_gm, on)
        check_against_model(f"{label} Cgg", analysis.slope(vgs, data[f"qg_{key}"]), cgg, on)

        table = np.column_stack([vgs, current, density, gm, gds, gm_over_id, gm / gds, cgg,
                                 ft * 1e-9])
        note = (f"corner {corner['name']}, {kind}_{flavour} {shape} nfin={NFIN},"
                f" |VDS|={corner['vdd'] / 2:g} V, ngspice schematic")
        suffix = f"_x{stack}" if stack > 1 else ""
        analysis.write_table(out / corner["name"] / f"{kind}_{flavour}_l{length}{suffix}.csv",
                             DEVICE_COLUMNS, table, note)

        start = analysis.rising_tail(density)
        for target in (DENSITIES_UA if stack == 1 else STACK_DENSITIES_UA):
            if not density[start] <= target <= density[-1]:
                rows.append((corner["name"], name, length, target, *[None] * 4))
                continue
            point = [analysis.lookup_log(target, density[start:], vgs[start:])]
            point += [analysis.lookup_log(target, density[start:], column[start:], log_y=True)
                      for column in (gm_over_id, gm / gds, ft * 1e-9)]
            rows.append((corner["name"], name, length, target, *point))
    return rows


# Inverter deck

def inverter_subckt(flavour):
    return "\n".join([
        f".subckt inv_{flavour} a y vdd vss",
        f"Nn y a vss vss nmos_{flavour} l=20n nfin={NFIN} {junction(NFIN)}",
        f"Np y a vdd vdd pmos_{flavour} l=20n nfin={NFIN} {junction(NFIN)}",
        ".ends",
    ])


def inverter_stage(name, flavour, node_in, node_out, dummies, out_high):
    """One inverter plus dummy gates on its output, every net with its wire load and a nodeset."""
    high, low = ("{vdd}", "0") if out_high else ("0", "{vdd}")
    lines = [f"X{name} {node_in} {node_out} vdd 0 inv_{flavour}",
             f"Cw{name} {node_out} 0 {{cwire}}",
             f".nodeset v({node_out})={high}"]
    for k in range(dummies):
        lines.append(f"X{name}_f{k} {node_out} {name}_f{k} vdd 0 inv_{flavour}")
        lines.append(f"Cw{name}_f{k} {name}_f{k} 0 {{cwire}}")
        lines.append(f".nodeset v({name}_f{k})={low}")
    return lines


def inverter_cases():
    for flavour in INVERTER_FLAVOURS:
        for fanout in FANOUTS:
            yield flavour, f"fo{fanout}", fanout, None
        for load in LOADS_FF:
            yield flavour, f"c{load_name(load)}", 0, load


def load_name(load):
    return f"{load:g}".replace(".", "p")


def inverter_deck(corner):
    vdd = corner["vdd"]
    t_rise = EDGE_START
    t_fall = EDGE_START + HALF_PERIOD
    lines = [header(corner, "quollsynth sizing tables, inverter delay"),
             *(inverter_subckt(flavour) for flavour in INVERTER_FLAVOURS),
             "Vdd vdd 0 {vdd}",
             f"Vin in 0 PWL(0 0 {t_rise:.4g} 0 {t_rise + 10e-12:.4g} {vdd}"
             f" {t_fall:.4g} {vdd} {t_fall + 10e-12:.4g} 0)"]
    saves = []

    # Two FO4 stages shape the ideal ramp, so the device under test sees a real FO4 edge.
    # The nodesets give the starting state, because at ss the operating point otherwise
    # meets a singular matrix and only gets out by gmin stepping.
    for flavour, case, fanout, load in inverter_cases():
        name = f"{flavour}_{case}"
        lines += inverter_stage(f"s1_{name}", flavour, "in", f"s1_{name}", 3, True)
        lines += inverter_stage(f"s2_{name}", flavour, f"s1_{name}", f"a_{name}", 3, False)
        lines += inverter_stage(f"dut_{name}", flavour, f"a_{name}", f"y_{name}", fanout, True)
        if load is not None and load > 0:
            lines.append(f"Cl_{name} y_{name} 0 {load}f")
        saves += [f"a_{name}", f"y_{name}"]

    stop = EDGE_START + 2 * HALF_PERIOD
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(saves),
        f"tran 0.5p {stop:.4g} 0 1p",
        f"wrdata inverter_{corner['name']}.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_tables(corner, data, out):
    vdd = corner["vdd"]
    t = data["time"]
    window_rise = (0.0, EDGE_START + HALF_PERIOD)
    window_fall = (EDGE_START + HALF_PERIOD, EDGE_START + 2 * HALF_PERIOD)
    timing = {}
    for flavour, case, _, _ in inverter_cases():
        name = f"{flavour}_{case}"
        v_in, v_out = data[f"a_{name}"], data[f"y_{name}"]
        for window, level in ((window_rise, 0.0), (window_fall, vdd)):
            end = np.searchsorted(t, window[1]) - 1
            if abs(v_out[end] - level) > 0.05 * vdd:
                raise RuntimeError(f"{corner['name']} {name}: output not settled at {t[end]:.3g} s")
        fall_delay, fall_slew = analysis.edge_timing(t, v_in, v_out, vdd, "fall", *window_rise)
        rise_delay, rise_slew = analysis.edge_timing(t, v_in, v_out, vdd, "rise", *window_fall)
        timing[name] = np.array([rise_delay, fall_delay, rise_slew, fall_slew]) * 1e12

    rows = []
    for flavour in INVERTER_FLAVOURS:
        loads = np.array(LOADS_FF)
        by_load = np.array([timing[f"{flavour}_c{load_name(load)}"] for load in LOADS_FF])
        average = by_load[:, :2].mean(axis=1)
        note = (f"corner {corner['name']}, inv_{flavour} l=20n nfin={NFIN}, FO4 input edge,"
                f" cwire on the output, ngspice schematic")
        analysis.write_table(out / corner["name"] / f"inverter_{flavour}_load.csv",
                             ["load_fF", *INVERTER_COLUMNS], np.column_stack([loads, by_load]),
                             note)

        # Fanout rows carry the fixed load that gives the same mean delay.
        by_fanout = np.array([timing[f"{flavour}_fo{fanout}"] for fanout in FANOUTS])
        equivalent = [analysis.lookup(delay, average, loads)
                      for delay in by_fanout[:, :2].mean(axis=1)]
        analysis.write_table(out / corner["name"] / f"inverter_{flavour}_fanout.csv",
                             ["fanout", "equivalent_load_fF", *INVERTER_COLUMNS],
                             np.column_stack([FANOUTS, equivalent, by_fanout]), note)
        fo4 = by_fanout[FANOUTS.index(4)]
        rows.append((corner["name"], f"inv_{flavour}", *fo4, equivalent[FANOUTS.index(4)]))
    return rows


# Runs

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: ngspice wrote no data")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if values.shape[1] != len(names) or len(values) < 3:
        raise RuntimeError(f"{path}: {values.shape} values for {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: NaN or inf in simulation data")
    names[0] = names[0].lower().replace("v-sweep", "sweep")
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def run_ngspice(rundir, name, deck):
    (rundir / f"{name}.sp").write_text(deck)
    (rundir / f"{name}.dat").unlink(missing_ok=True)
    started = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=rundir, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice ran past {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (rundir / f"{name}.log").write_text(log)
    faults = [line for line in log.splitlines() if LOG_FAULTS.search(line)]
    if result.returncode != 0 or faults:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, {faults[:3]}")
    return read_wrdata(rundir / f"{name}.dat"), time.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--corner", action="append", help="one corner only (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    corners = load_corners(args.corner)
    rundir = args.out / "spice"
    rundir.mkdir(parents=True, exist_ok=True)
    spiceinit(rundir)

    jobs = []
    for corner in corners:
        jobs.append((corner, "devices", device_deck(corner), device_tables))
        jobs.append((corner, "stacks", device_deck(corner, stacked=True),
                     lambda *args: device_tables(*args, stacked=True)))
        jobs.append((corner, "inverter", inverter_deck(corner), inverter_tables))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_ngspice, rundir, f"{kind}_{corner['name']}", deck)
                   for corner, kind, deck, _ in jobs]
        results = [future.result() for future in futures]

    device_rows, inverter_rows = [], []
    for (corner, kind, _, build), (data, seconds) in zip(jobs, results):
        rows = build(corner, data, args.out)
        (inverter_rows if kind == "inverter" else device_rows).extend(rows)
        print(f"{kind} {corner['name']}: {seconds:.1f} s")

    write_summary_text(args.out / "summary.txt", device_rows, inverter_rows)
    print((args.out / "summary.txt").read_text(), end="")


def write_summary_text(path, device_rows, inverter_rows):
    lines = [f"{analysis.HEADER_MARK}, headline figures", "",
             "corner device l_nm id_per_fin_uA vgs_V gm_over_id_per_V intrinsic_gain ft_GHz"]
    for corner, device, length, density, *point in device_rows:
        start = f"{corner} {device} {length} {density:g}"
        if point[0] is None:
            lines.append(f"{start} out of reach at vdd")
        else:
            vgs, gm_over_id, gain, ft = point
            lines.append(f"{start} {vgs:.3f} {gm_over_id:.2f} {gain:.2f} {ft:.0f}")
    lines += ["", "corner inverter fo4_rise_ps fo4_fall_ps fo4_rise_slew_ps fo4_fall_slew_ps"
              " fo4_equivalent_fF"]
    lines += [f"{corner} {cell} " + " ".join(f"{value:.2f}" for value in values)
              for corner, cell, *values in inverter_rows]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"build_tables: {error}")
