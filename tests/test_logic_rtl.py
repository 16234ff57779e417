"""Lint, synthesis, cocotb testbenches and the reset test of qs_logic."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "cocotb"
BUILD = Path(os.environ.get("QS_LOGIC_BUILD", ROOT / "build" / "rtl"))
RESET_SCRIPT = ROOT / "benches" / "logic_reset.py"

# the simulator's Python takes its path from ours
for folder in (BENCHES, ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from logic_reset import logic_sources  # noqa: E402
from results import results  # noqa: E402

TESTBENCHES = {
    "qs_logic_regs_tb": {"reset_values_and_writes", "refused_writes_change_nothing",
                         "write_restarts_band_search", "other_writes_do_not_restart",
                         "dithered_mode_reaches_the_modulator"},
    "qs_logic_search_tb": {"search_picks_nearest_band", "search_steps_in_time"},
    "qs_logic_trim_tb": {"probe_changes_one_divide_cycle", "trim_codes_from_counts",
                         "count_waits_for_own_sign", "count_ignores_early_blips",
                         "probe_time_out"},
    "qs_logic_lock_tb": {"lock_after_steady_count", "lock_after_slips", "no_lock_when_off",
                         "loss_of_lock", "retry_once", "dead_ring_ends_in_cal_error"},
}



def rtl_defaults() -> dict[str, int]:
    """The top's parameter defaults, read from its source, so the product build uses them."""
    text = (ROOT / "rtl" / "qs_logic.sv").read_text()
    values = {}
    for name in ("FIXED_UNITS", "TRIM_TARGET_RESET", "SETTLE_RESET"):
        found = re.search(rf"parameter\b[^;=]*\b{name}\s*=\s*(?:\d+'([hd]))?([0-9a-fA-F_]+)", text)
        if found is None:
            raise ValueError(f"no default for {name} in qs_logic.sv")
        base = 16 if found.group(1) == "h" else 10
        values[name] = int(found.group(2).replace("_", ""), base)
    return values


DEFAULTS = rtl_defaults()

# parameters away from their defaults, with the testcases that see them
VARIANT = {"FIXED_UNITS": 24, "TRIM_TARGET_RESET": 0x2A30, "SETTLE_RESET": 321}
VARIANT_TESTS = {"qs_logic_regs_tb": ["reset_values_and_writes"],
                 "qs_logic_trim_tb": ["trim_codes_from_counts"]}


def need(*tools: str) -> None:
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} must be on PATH")


# lint and synthesis

def test_lint_clean():
    need("verilator")
    sources = [str(path) for path in logic_sources()]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "qs_logic",
                          *sources], capture_output=True, text=True, timeout=300)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report
    assert "%Warning" not in report and "%Error" not in report, report


def test_no_initial_blocks():
    for path in logic_sources():
        code = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
        assert not re.search(r"\binitial\b", code), f"initial block in {path.name}"


def test_synthesis_without_latches():
    need("yosys")
    folder = BUILD / "synthesis"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "qs_logic_yosys.log"
    stat = folder / "qs_logic_stat.txt"
    for old in (log, stat):
        old.unlink(missing_ok=True)
    sources = " ".join(str(path) for path in logic_sources())
    script = (f"read_slang {sources} --top qs_logic; hierarchy -check -top qs_logic; "
              f"synth -top qs_logic; check -assert; "
              f"select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              f"tee -o {stat} stat")
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    text = log.read_text()
    assert "Build succeeded: 0 errors, 0 warnings" in text, "slang reported errors or warnings"
    assert "ERROR:" not in text
    assert not re.search(r"latch inferred", text, flags=re.IGNORECASE)
    assert "Found and reported 0 problems" in text

    report = stat.read_text()
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", report, flags=re.MULTILINE)
    assert cells, f"no cell count in\n{report}"
    assert "DLATCH" not in report
    flops = sum(int(count) for count, _ in re.findall(r"^\s*(\d+)\s+\$_(DFF\w*)", report,
                                                      flags=re.MULTILINE))
    assert 200 < flops < int(cells.group(1)), report
    print(f"qs_logic: {cells.group(1)} cells, {flops} flops")


# cocotb testbenches

def build(name: str, parameters: dict[str, int]):
    """An Icarus image of qs_logic; returns the runner that built it and its folder."""
    need("iverilog", "vvp")
    from cocotb_tools.runner import get_runner

    folder = BUILD / name
    runner = get_runner("icarus")
    runner.build(sources=logic_sources(), hdl_toplevel="qs_logic", build_dir=folder,
                 parameters=parameters, always=True, timescale=("1ns", "1ps"))
    return runner, folder


@pytest.fixture(scope="module")
def product_build():
    return build("qs_logic", DEFAULTS)


@pytest.fixture(scope="module")
def variant_build():
    return build("qs_logic_variant", VARIANT)


def run_bench(image, module: str, parameters: dict[str, int],
              testcases: list[str] | None = None) -> dict[str, str]:
    runner, folder = image
    environment = {"QS_FIXED_UNITS": str(parameters["FIXED_UNITS"]),
                   "QS_TRIM_TARGET_RESET": hex(parameters["TRIM_TARGET_RESET"]),
                   "QS_SETTLE_RESET": str(parameters["SETTLE_RESET"])}
    xml = folder / f"{module}.xml"
    xml.unlink(missing_ok=True)

    # cocotb exits the process on a failed testcase when it sees pytest
    try:
        runner.test(hdl_toplevel="qs_logic", test_module=module, testcase=testcases,
                    build_dir=folder, test_dir=folder, results_xml=str(xml), extra_env=environment,
                    seed=1)
    except SystemExit as error:
        pytest.fail(f"cocotb run of {module} failed with exit code {error.code}")
    return results(xml)


@pytest.mark.parametrize("module", sorted(TESTBENCHES))
def test_cocotb_bench(product_build, module):
    outcomes = run_bench(product_build, module, DEFAULTS)
    assert set(outcomes) == TESTBENCHES[module]
    assert all(outcome == "passed" for outcome in outcomes.values()), outcomes


@pytest.mark.parametrize("module", sorted(VARIANT_TESTS))
def test_cocotb_parameters(variant_build, module):
    outcomes = run_bench(variant_build, module, VARIANT, VARIANT_TESTS[module])
    assert set(outcomes) == set(VARIANT_TESTS[module])
    assert all(outcome == "passed" for outcome in outcomes.values()), outcomes


# reset test

def reset_run(rtl: Path, build_folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(RESET_SCRIPT), "--rtl", str(rtl), "--build",
                           str(build_folder)], capture_output=True, text=True, timeout=600)


def unknown_outputs(run: subprocess.CompletedProcess) -> int:
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, flags=re.MULTILINE)
    assert len(found) == 1, run.stdout
    return int(found[0])


def test_reset_leaves_no_unknown_output():
    need("iverilog", "vvp")
    assert unknown_outputs(reset_run(ROOT / "rtl", BUILD / "reset" / "product")) == 0


def copy_rtl(folder: Path) -> Path:
    rtl = folder / "rtl"
    rtl.mkdir(parents=True)
    for path in logic_sources():
        shutil.copy(path, rtl / path.name)
    return rtl


def planted_copy(folder: Path, module: str, line: str) -> Path:
    """Copy of the RTL with one line of one module removed."""
    rtl = copy_rtl(folder)
    target = rtl / f"{module}.sv"
    text = target.read_text()
    assert text.count(line) == 1, f"{line!r} is not in {module} exactly once"
    target.write_text(text.replace(line, "", 1))
    return rtl


@pytest.mark.parametrize("module, line", [
    ("qs_sequencer", "            pd           <= 1'b1;\n"),
    ("qs_regs", "            settle      <= SETTLE_RESET;\n"),
], ids=["pd", "settle_register"])
def test_reset_catches_unreset_flop(tmp_path, module, line):
    need("iverilog", "vvp")
    rtl = planted_copy(tmp_path, module, line)
    assert unknown_outputs(reset_run(rtl, tmp_path / "build")) > 0


def test_reset_run_that_cannot_run_fails(tmp_path):
    need("iverilog", "vvp")
    missing = copy_rtl(tmp_path / "missing")
    (missing / "qs_lockdet.sv").unlink()
    run = reset_run(missing, tmp_path / "build_missing")
    assert run.returncode != 0 and "unknown_outputs" not in run.stdout

    broken = planted_copy(tmp_path / "broken", "qs_trim", "endmodule\n")
    run = reset_run(broken, tmp_path / "build_broken")
    assert run.returncode != 0 and "unknown_outputs" not in run.stdout
