"""Reset test of qs_logic in Icarus: counts output bits that are X or Z around a reset."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "logic" / "qs_logic_reset_tb.sv"
TOP = "qs_logic_reset_tb"

LOGIC_MODULES = [
    "qs_logic",
    "qs_sync",
    "qs_reset_sync",
    "qs_regs",
    "qs_sequencer",
    "qs_bandsearch",
    "qs_trim",
    "qs_rounddiv",
    "qs_lockdet",
    "qs_edgecount",
    "qs_wordsend",
    "qs_divdomain",
    "qs_mash",
]

RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
COMPLETE = "reset run complete"


class ResetRunError(RuntimeError):
    """The simulation could not be built or did not run to its end."""


def logic_sources(rtl: Path = ROOT / "rtl") -> list[Path]:
    """The SystemVerilog files of qs_logic and everything under it."""
    sources = [Path(rtl) / f"{name}.sv" for name in LOGIC_MODULES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ResetRunError(f"missing RTL: {', '.join(missing)}")
    return sources


def run(rtl: Path, build: Path) -> tuple[int, str]:
    """Build and run the testbench; returns the unknown bit count and the log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetRunError(f"{tool} is not on PATH")
    sources = logic_sources(rtl)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "qs_logic_reset.vvp"
    image.unlink(missing_ok=True)

    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
                       str(TESTBENCH), *map(str, sources)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetRunError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               timeout=600, cwd=build)
    log = simulated.stdout + simulated.stderr
    (build / "qs_logic_reset.log").write_text(log)
    if simulated.returncode != 0:
        raise ResetRunError(f"vvp exited with {simulated.returncode}:\n{log}")

    results = RESULT.findall(log)
    if len(results) != 1 or COMPLETE not in log:
        raise ResetRunError(f"the run did not complete:\n{log}")
    return int(results[0]), log


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic_reset",
                        help="folder for the simulation image and log")
    args = parser.parse_args(argv)

    try:
        count, log = run(args.rtl, args.build)
    except (ResetRunError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
