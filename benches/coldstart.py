"""Cold starts of qs_logic around the plant: one Icarus build, one vvp process a job."""

from __future__ import annotations

import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# the simulator's Python takes its path from ours
for folder in (BENCHES, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from closedloop import word_for  # noqa: E402
from logic_reset import ResetRunError, logic_sources  # noqa: E402

TOP = "qs_logic"
TEST_MODULE = "closedloop_tb"
LOG_TAIL_LINES = 40


class ColdStartError(RuntimeError):
    """A build or a job's simulation did not run to its end."""


@dataclass
class Job:
    name: str
    plant: str
    k_int: int
    frac: int = 0
    fractional: bool = False
    dither: bool = False
    sampler_offset_s: float | None = None
    ring_scale: float = 1.0
    trim_target: int | None = None
    settle: int | None = None
    after_lock_s: float = 2.5e-6
    limit_s: float = 30e-6


def tail(path: Path, lines: int = LOG_TAIL_LINES) -> str:
    if not path.is_file():
        return f"(no log at {path})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def build(folder, rtl: Path | None = None) -> Path:
    """Icarus image of qs_logic at its own parameter defaults, in folder/sim.vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ColdStartError(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sources = logic_sources(rtl) if rtl is not None else logic_sources()
    except ResetRunError as error:
        raise ColdStartError(str(error)) from None
    log = folder / "build.log"
    image = folder / "sim.vvp"
    image.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True,
                     timescale=("1ns", "1ps"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise ColdStartError(f"iverilog build failed ({error}):\n{tail(log)}") from None
    if not image.is_file():
        raise ColdStartError(f"iverilog left no image:\n{tail(log)}")
    return folder


def passed(xml: Path) -> tuple[bool, str]:
    """Whether every testcase in a cocotb results file passed, and the first failure."""
    if not xml.is_file():
        return False, "no results file"
    cases = list(ElementTree.parse(xml).getroot().iter("testcase"))
    if not cases:
        return False, "no testcase ran"
    for case in cases:
        for tag in ("failure", "error", "skipped"):
            found = case.find(tag)
            if found is not None:
                return False, f"{case.get('name')}: {tag} {found.get('message', '')}".strip()
    return True, ""


def simulate(build_folder: Path, folder: Path, module: str, environment: dict[str, str],
             testcase: str | None = None) -> Path:
    """One vvp process running a cocotb module on the build; returns its results file."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    xml = folder / "results.xml"
    log = folder / "sim.log"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module=module,
                    testcase=testcase, build_dir=build_folder, test_dir=folder,
                    results_xml=str(xml), extra_env=environment, log_file=log, seed=1)
    except (RuntimeError, SystemExit) as error:
        # Under pytest the runner exits on a failed testcase; its results still stand.
        ran = xml.is_file() and any(ElementTree.parse(xml).getroot().iter("testcase"))
        if not ran:
            raise ColdStartError(f"{folder.name}: vvp failed ({error}):\n{tail(log)}") from None
    return xml


def run_job(build_folder: Path, job: Job, folder: Path) -> dict:
    if not Path(job.plant).is_file():
        raise ColdStartError(f"{job.name}: no plant file at {job.plant}")
    folder.mkdir(parents=True, exist_ok=True)
    description = asdict(job)
    description["plant"] = str(Path(job.plant).resolve())
    (folder / "job.json").write_text(json.dumps(description, indent=1))
    result = folder / "result.json"
    result.unlink(missing_ok=True)

    xml = simulate(build_folder, folder, TEST_MODULE, {"QS_COLDSTART_FOLDER": str(folder)})
    ok, failure = passed(xml)
    if not ok or not result.is_file():
        raise ColdStartError(f"{job.name}: the cold start did not finish ({failure}):\n"
                              f"{tail(folder / 'sim.log')}")
    values = json.loads(result.read_text())
    values["folder"] = str(folder)
    return values


def run_jobs(jobs, folder, workers=1, rtl=None) -> list[dict]:
    """Run each job in its own vvp process on one build, at most `workers` at a time.

    rtl is the folder of the logic's sources, rtl/ unless given.
    """
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names must differ")
    if workers < 1:
        raise ValueError("workers must be 1 or more")
    for job in jobs:
        if not Path(job.plant).is_file():
            raise ColdStartError(f"{job.name}: no plant file at {job.plant}")
        if job.dither and not job.fractional:
            raise ValueError(f"{job.name}: the dithered mode needs fractional = True")
    folder = Path(folder).resolve()
    build_folder = build(folder / "build", rtl)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, build_folder, job, folder / "jobs" / job.name)
                   for job in jobs]
        return [future.result() for future in futures]


# command line

def describe(result: dict) -> str:
    def us(value):
        return "none" if value is None else f"{value * 1e6:.3f} us"

    def mhz(value):
        return "none" if value is None else f"{value / 1e6:.3f} MHz"

    lines = [f"{result['name']}: ratio {result['target_ratio']:.6f}, k_trim {result['k_trim']}, "
             f"band {result['band']}, trim {result['trim']}"]
    for m in result["measurements"]:
        lines.append(f"  measurement {m['measurement']}: sum {m['sum']} at {us(m['end_s'])}, "
                     f"trim {m['trim']}, bandwidth {mhz(m['bandwidth_hz'])}")
    lines.append("  states: " + ", ".join(f"{name} {t * 1e6:.3f}" for t, name in
                                          result["states"]) + " (us)")
    error = result["trim_start_error_s"]
    lines += [f"  switch {us(result['switch_s'])}, lock flag {us(result['lock_flag_s'])}, "
              f"cal_error {us(result['cal_error_s'])}",
              f"  lock time {us(result['lock_time_s'])}"
              + (f" ({result['lock_reason']})" if result["lock_reason"] else ""),
              f"  phase error before the first probe "
              + ("none" if error is None else f"{error * 1e12:.2f} ps"),
              f"  slips from closing to switch {result['slips']} (net {result['slips_net']})",
              f"  bandwidth {mhz(result['bandwidth_hz'])}, margin "
              + ("none" if result["phase_margin_deg"] is None
                 else f"{result['phase_margin_deg']:.1f} deg")]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", required=True, help="block figures (JSON)")
    parser.add_argument("--freq", required=True, type=float, help="output frequency, Hz")
    parser.add_argument("--frac", action="store_true", help="fractional mode")
    parser.add_argument("--dither", action="store_true",
                        help="the dithered fractional mode (with --frac)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "coldstart")
    parser.add_argument("--json", action="store_true", help="print the whole result as JSON")
    args = parser.parse_args(argv)

    try:
        k_int, frac = word_for(args.freq, fractional=args.frac)
        suffix = "_dither" if args.dither else "_frac" if args.frac else ""
        job = Job(name=f"{args.freq / 1e9:g}G{suffix}", plant=str(args.plant), k_int=k_int,
                  frac=frac, fractional=args.frac, dither=args.dither)
        result, = run_jobs([job], args.folder)
    except (ValueError, ColdStartError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1) if args.json else describe(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
