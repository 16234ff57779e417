#!/usr/bin/env python3
"""Ring sizing sweep: each candidate's band ends, preset and supply points at every corner."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
import vco  # noqa: E402

BUILD = ROOT / "build" / "ring_sizing"
CORNERS = ("ss", "ff", "tt")
FIN_AREA = 9.18e-16
FIN_PERIMETER = 5.4e-8
END_PERIMETER = 6.8e-8
MIRROR_M = {"nctrl": 12, "nbias": 27, "npsum": 42, "npcopy": 42, "nnsum": 36}
TAIL_FINS = {"nptail": 336, "nntail": 216}
INVERTER_FINS = 128
RDEG_OHM = 633
BANK_FF = (39.0, 33.0, 28.0, 23.7, 20.1, 17.0, 14.4)

# the pump's window and preset voltage at each corner (vco bench, CI run of 50c3cc7); the ring
# does not load the pump, so a sweep of ring sizes takes them as fixed
WINDOWS = {"tt": (0.2, 0.5, 0.3346), "ss": (0.2, 0.4446, 0.3090), "ff": (0.2, 0.5, 0.3569)}

# candidates: scale of the tails, inverters and control path, Cfix and bank in fF
A2_BANK = (71.4, 58.3, 47.3, 38.9, 32.8, 28.6, 28.4)
CANDIDATES = {
    "today": {"scale": 1.0, "cfix": 30.0, "bank": BANK_FF},
    "today_53": {"scale": 5 / 3, "cfix": 50.0, "bank": (65.0, 55.0, 46.67, 39.5, 33.5, 28.33, 24.0)},
    "a": {"scale": 5 / 3, "cfix": 29.9, "bank": (68.5, 54.5, 44.7, 36.8, 32.5, 30.2, 31.3)},
    "b": {"scale": 1.0, "cfix": 17.9, "bank": (41.1, 32.7, 26.8, 22.1, 19.5, 18.1, 18.8)},
    "a2": {"scale": 5 / 3, "cfix": 29.9, "bank": A2_BANK},
    "l30": {"scale": 5 / 3, "cfix": 30.0, "bank": A2_BANK, "limit": {"m": 30}},
    "l45": {"scale": 5 / 3, "cfix": 30.0, "bank": A2_BANK, "limit": {"m": 45}},
    "c": {"scale": 10 / 3, "cfix": 60.0, "bank": tuple(2 * value for value in A2_BANK)},
}


def geometry(fins):
    return (f"asej={FIN_AREA * fins:.4e} adej={FIN_AREA * fins:.4e} "
            f"psej={FIN_PERIMETER * fins + END_PERIMETER:.4e} "
            f"pdej={FIN_PERIMETER * fins + END_PERIMETER:.4e}")


def set_fins(line, fins):
    line = re.sub(r"nfin=\d+", f"nfin={fins}", line)
    return re.sub(r"asej=\S+ adej=\S+ psej=\S+ pdej=\S+", geometry(fins), line)


def sized_ring(text, design):
    """The netlist with qs_vco's stages, bank and control path sized as design gives (a
    sweep-only copy). Every device keeps its type, length and connections."""
    scale = float(design["scale"])
    inverter = int(round(design.get("inverter", INVERTER_FINS * scale)))
    bank = [float(x) for x in design["bank"]]
    if len(bank) != 7 or not all(x > 0 for x in bank) or not scale > 0:
        raise ValueError(f"design {design} is not a ring")
    lines, inside, changed = text.splitlines(), False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        if name == ".subckt":
            inside = words[1].lower() == "qs_vco"
            continue
        if name.startswith(".ends"):
            inside = False
        if not inside:
            continue
        base = name.rstrip("0123456789")
        line, _, comment = line.partition(" $ ")
        if base in MIRROR_M:
            line = re.sub(r"\bm=\d+", f"m={round(MIRROR_M[base] * scale)}", line)
        elif base in TAIL_FINS:
            line = set_fins(line, round(TAIL_FINS[base] * scale))
        elif base in ("npinv", "nninv"):
            line = set_fins(line, inverter)
        elif base == "rdeg":
            line = re.sub(r"\{[\d.]+\*rscale\}", f"{{{RDEG_OHM / scale:.1f}*rscale}}", line)
        elif base == "cfix":
            line = re.sub(r"\{[\d.]+f\*cscale\}", f"{{{design['cfix']:.2f}f*cscale}}", line)
        elif base == "cbank":
            group = int(name[-1])
            line = re.sub(r"\{[\d.]+f\*cscale\}", f"{{{bank[group - 1]:.2f}f*cscale}}", line)
        elif base == "nbank":
            line = set_fins(line, max(1, round(bank[int(name[-1]) - 1])))
        else:
            continue
        line = f"{line} $ {comment}" if comment else line
        changed += line != lines[index]
        lines[index] = line
    if "limit" in design:
        lines = limited(lines, design["limit"])
    return "\n".join(lines) + "\n", changed


def limited(lines, limit):
    """A current limit under Rdeg: m units of the fixed share's device on rbias, which pass
    the control current until it nears theirs and then hold it."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "rdeg":
            out.append(line.replace("Rdeg sdeg vss", "Rdeg sdeg slim", 1))
            out.append(f"Nlim slim rbias vss vss nmos_slvt l=40n nfin=2 m={limit['m']} "
                       + geometry(2))
            out.append("Cslim slim vss {cwire}")
            continue
        out.append(line)
    return out


def corner_points(name, corner, text, folder):
    """Every band at the window's bottom, the preset, the window's top and the supply."""
    os.environ.pop("SIGNOFF_CORNER", None)
    os.environ["QS_CORNER"] = corner
    vdd = spice.corner()["vdd"]
    low, high, preset = WINDOWS[corner]
    voltages = [low, preset, 0.5 * (preset + high), high, vdd]
    started = spice.cpu_seconds()
    line = vco.bias_line(folder, text)
    table, stop = {}, vco.STOP
    for band in reversed(range(vco.BANDS)):
        freqs, _ = vco.run_band(folder, band, voltages, f"band{band}", text=text,
                                start=line["start"], pbias=line["start"]["pbias"], stop=stop)
        table[band] = [f / 1e9 for f in freqs]
        stop = vco.stop_for(min(freqs) / 1.35)
    bands = [(table[b][0], table[b][-2]) for b in range(vco.BANDS)]
    return {"design": name, "corner": corner, "voltages": voltages, "ghz": table,
            "overlap_pct": vco.least_overlap_pct(bands),
            "cpu_s": spice.cpu_seconds() - started}


def corner_noise(name, corner, text, folder, point):
    """The ring's own noise at one band and control voltage (ring_noise on the sized copy)."""
    import ring_noise

    os.environ.pop("SIGNOFF_CORNER", None)
    os.environ["QS_CORNER"] = corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str((folder / "cells.sp").resolve())
    band, vctrl = point
    result = ring_noise.ring_noise(folder, band, vctrl, workers=1)
    return {"design": name, "corner": corner, "band": band, "vctrl_v": vctrl,
            "freq_ghz": result["freq_hz"] / 1e9,
            "ring_white_rad2_s2_hz": result["ring_white_rad2_s2_hz"],
            "gamma_rms": result["gamma"]["rms"], "cpu_s": result["cpu_s"]}


def attempt(name, corner, text, folder, point=None):
    try:
        if point:
            return corner_noise(name, corner, text, folder / "noise", point)
        return corner_points(name, corner, text, folder)
    except (spice.SimError, ValueError) as error:
        return {"design": name, "corner": corner, "failed": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--designs", default="today,a2,c")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--file", help="a JSON file of further candidates")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--noise", metavar="BAND:VCTRL",
                        help="the ring's own noise at this band and vctrl instead of the bands")
    parser.add_argument("--out", default=str(BUILD / "sizing.json"))
    args = parser.parse_args(argv)
    candidates = dict(CANDIDATES)
    if args.file:
        candidates.update(json.loads(Path(args.file).read_text()))
    base = spice.netlist(vco.CELLS)
    point = None
    if args.noise:
        band, volts = args.noise.split(":")
        point = (int(band), float(volts))
    jobs = []
    for name in args.designs.split(","):
        text, _ = sized_ring(base, candidates[name])
        for corner in args.corners.split(","):
            jobs.append((name, corner, text, BUILD / name / corner, point))
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(attempt, *zip(*jobs)))
    for result in results:
        label = f"{result['design']} {result['corner']}"
        if "failed" in result:
            print(f"{label} failed: {result['failed']}")
            continue
        if point:
            print(f"{label}: band {result['band']} at {result['vctrl_v']:.4f} V, "
                  f"{result['freq_ghz']:.4f} GHz, white {result['ring_white_rad2_s2_hz']:.4e} "
                  f"rad^2/s^2/Hz, gamma rms {result['gamma_rms']:.3f}, cpu {result['cpu_s']:.0f} s")
            continue
        print(f"{label}: overlap {result['overlap_pct']:.1f} %, cpu {result['cpu_s']:.0f} s, "
              f"points at {', '.join(f'{v:.3f}' for v in result['voltages'])} V")
        for band, freqs in sorted(result["ghz"].items()):
            print(f"  band {band}: " + "  ".join(f"{f:7.3f}" for f in freqs))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({"candidates": candidates, "results": results},
                                         indent=1) + "\n")
    return 1 if any("failed" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
