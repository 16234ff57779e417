#!/usr/bin/env python3
"""Gate leakage of a thin-oxide MOS capacitor per fF, the reason the filter's capacitors must
be metal."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402

BIAS_V = 0.35
FINS = 1000
FLAVOURS = ("nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt")
AC_HZ = 1e6
CORNERS = ("tt", "ss", "ff")


def deck(flavour):
    # The solver's rshunt loads every node, so an empty gate node driven the same way is
    # subtracted from the capacitor's own gate current.
    return f"""
Vcap gate 0 dc {BIAS_V} ac 1
Vempty empty 0 dc {BIAS_V} ac 1
Ncap 0 gate 0 0 {flavour} l=20n nfin={FINS}
Rempty empty 0 1e30
.control
op
print i(Vcap) i(Vempty)
ac lin 1 {AC_HZ:g} {AC_HZ:g}
print imag(i(Vcap)) imag(i(Vempty))
.endc
"""


def parse(text):
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2:
            key, value = parts
            try:
                values[key.lower()] = float(value)
            except ValueError:
                continue
    needed = ("i(vcap)", "i(vempty)", "imag(i(vcap))", "imag(i(vempty))")
    missing = [key for key in needed if key not in values]
    if missing:
        raise spice.SimError(f"no value for {', '.join(missing)}")
    return values


def figures(values):
    """Gate leakage and capacitance of the device alone, and the leakage per fF."""
    leakage = -(values["i(vcap)"] - values["i(vempty)"])
    capacitance = -(values["imag(i(vcap))"] - values["imag(i(vempty))"]) / (2 * math.pi * AC_HZ)
    if not capacitance > 0:
        raise ValueError(f"gate capacitance {capacitance:.3g} F is not positive")
    return {"leakage_a": leakage, "capacitance_f": capacitance,
            "leakage_pa_per_ff": leakage / capacitance * 1e-3}


def measure(corner, flavour):
    os.environ["QS_CORNER"] = corner
    entry = spice.corner()
    folder = spice.workdir(f"moscap/{corner}")
    text = spice.run(deck(flavour), folder, flavour, include_cells=False)
    result = figures(parse(text))
    result.update({"corner": corner, "flavour": flavour, "temp_c": entry["temp"],
                   "bias_v": BIAS_V, "fins": FINS})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", type=Path, required=True)
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    results = []
    for corner in CORNERS:
        for flavour in FLAVOURS:
            result = measure(corner, flavour)
            print(f"{corner} ({result['temp_c']:g} C) {flavour}: "
                  f"{result['capacitance_f'] * 1e15:.1f} fF, {result['leakage_a'] * 1e12:.2f} pA, "
                  f"{result['leakage_pa_per_ff']:.3f} pA/fF")
            results.append(result)
    args.json.write_text(json.dumps({
        "generator": "benches/moscap.py (make moscap); generated, do not edit",
        "run": f"make moscap on {commit}, gate at {BIAS_V} V over source, drain and bulk at "
               f"0 V, {FINS} fins, schematic",
        "corners": results}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError) as error:
        print(f"moscap failed: {error}", file=sys.stderr)
        sys.exit(1)
