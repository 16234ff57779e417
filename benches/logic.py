#!/usr/bin/env python3
"""Logic bench: the reset test, then the cases of qs_logic closed around the plant at tt."""

import argparse
import json
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# the simulator's Python takes its path from ours
for folder in (BENCHES, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import coldstart  # noqa: E402
import logic_reset  # noqa: E402

# block figures the cases run on, {corner} standing for tt or ss
PLANT_PATTERN = "tests/cases/plant_{corner}.json"

CASES_MODULE = "logic_cases"
CASES = [
    "cold_start_4g0", "cold_start_6g0", "cold_start_7g0", "cold_start_5g3_frac",
    "cold_start_5g6_frac", "cal_impossible", "write_restarts", "bad_writes", "r4_hop", "r5_top",
    "r6_offset", "r7_floor_0p5", "r7_floor_1p25", "r7_slowdown", "r7_two_slips",
    "r8_measurements", "r9_one_cycle", "r12_preset", "q1_drift", "q2_settle", "s3_slips",
    "dithered_5g3", "mode_switches",
]

# longest first, so the workers finish together
LONG_CASES = ["bad_writes", "q1_drift", "write_restarts", "r6_offset"]
MAX_WORKERS = 3


def plant_path(corner):
    return ROOT / PLANT_PATTERN.format(corner=corner)


def run_case(build_folder, folder, name):
    """Outcome of one case: (passed, reason, figures). A case that can't run fails."""
    case_folder = folder / name
    record = case_folder / "case.json"
    environment = {"QS_CASE_FOLDER": str(case_folder),
                   "QS_PLANT_TT": str(plant_path("tt")),
                   "QS_PLANT_SS": str(plant_path("ss"))}
    try:
        xml = coldstart.simulate(build_folder, case_folder, CASES_MODULE, environment,
                                 testcase=name)
    except coldstart.ColdStartError as error:
        return False, f"could not run ({str(error).splitlines()[0]})", {}
    ok, failure = coldstart.passed(xml)
    if not record.is_file():
        return False, f"could not run ({failure or 'no case record'})", {}
    values = json.loads(record.read_text())
    if values.get("case") != name:
        return False, f"case record names {values.get('case')}", {}
    if values["passed"] and not ok:
        return False, failure, values["figures"]
    return bool(values["passed"]), values["reason"], values["figures"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic",
                        help="folder for the images, runs and results")
    parser.add_argument("--cases", nargs="+", choices=CASES, help="run only these cases")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        choices=range(1, MAX_WORKERS + 1))
    args = parser.parse_args(argv)
    started = time.monotonic()
    folder = args.build.resolve()

    # reset test
    try:
        count, log = logic_reset.run(args.rtl, folder / "reset")
    except (logic_reset.ResetRunError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: the reset test did not run: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"unknown_outputs = {count}")

    # the cases' own image
    if not plant_path("tt").is_file():
        print(f"logic bench: no plant file at {plant_path('tt')}", file=sys.stderr)
        return 1
    try:
        build_folder = coldstart.build(folder / "image", args.rtl)
    except (coldstart.ColdStartError, logic_reset.ResetRunError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    names = args.cases or CASES
    order = sorted(names, key=lambda name: name not in LONG_CASES)
    runs = folder / "cases"
    if runs.is_dir():
        shutil.rmtree(runs)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {name: pool.submit(run_case, build_folder, runs, name) for name in order}
        outcomes = {name: futures[name].result() for name in names}

    failures = 0
    for name in [name for name in CASES if name in outcomes]:
        ok, reason, figures = outcomes[name]
        print(f"case {name} passed" if ok else f"case {name} failed: {reason}")
        for key, value in figures.items():
            print(f"  {key}: {json.dumps(value)}")
        failures += not ok
    print(f"failures = {failures}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    (folder / "results.json").write_text(json.dumps(
        {"unknown_outputs": count, "failures": failures,
         "cases": {name: {"passed": outcome[0], "reason": outcome[1], "figures": outcome[2]}
                   for name, outcome in outcomes.items()}}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
