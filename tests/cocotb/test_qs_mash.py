"""Runs the qs_mash cocotb testbench on Icarus."""

import os
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = Path(os.environ.get("QS_RTL_BUILD", ROOT / "build" / "rtl" / "qs_mash"))
SOURCE = Path(os.environ.get("QS_MASH_SOURCE", ROOT / "rtl" / "qs_mash.sv"))
DITHER_ZERO = ROOT / "tests" / "faults" / "mash_dither_zero.patch"

# the simulator's Python takes its path from ours
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from results import results  # noqa: E402

EXPECTED = {
    "reset_gives_known_word",
    "integer_mode_holds_word",
    "fractional_mean_is_exact",
    "word_ends_and_mode_changes",
    "plain_mode_matches_record",
    "dithered_mode_matches_model",
    "mode_changes_restart_the_sequence",
    "dithered_mean_identity",
}


def run_bench(source: Path, build: Path, testcases: list[str] | None = None) -> Path:
    """Build qs_mash from source and run the testbench; returns the results file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    if not source.is_file():
        pytest.fail(f"no RTL at {source}")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="qs_mash", build_dir=build, always=True,
                 timescale=("1ns", "1ps"))
    xml = build / "results.xml"
    xml.unlink(missing_ok=True)

    # cocotb exits the process on a failed testcase when it sees pytest
    try:
        runner.test(hdl_toplevel="qs_mash", test_module="qs_mash_tb", testcase=testcases,
                    test_dir=build, results_xml=str(xml), seed=1)
    except SystemExit as error:
        if not xml.is_file():
            pytest.fail(f"cocotb run failed with exit code {error.code} and left no results")
    return xml


def test_qs_mash_on_icarus():
    outcomes = results(run_bench(SOURCE, BUILD))
    assert set(outcomes) == EXPECTED
    assert all(outcome == "passed" for outcome in outcomes.values()), outcomes


def test_mean_identity_catches_dither_held_at_zero(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch must be on PATH")
    (tmp_path / "rtl").mkdir()
    copy = tmp_path / "rtl" / "qs_mash.sv"
    shutil.copy(SOURCE, copy)
    applied = subprocess.run(["patch", "-p1", "-i", str(DITHER_ZERO)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert copy.read_text() != SOURCE.read_text()

    xml = run_bench(copy, tmp_path / "build", ["dithered_mean_identity"])
    outcomes = results(xml)
    assert outcomes == {"dithered_mean_identity": "failure"}
    failure = next(ElementTree.parse(xml).getroot().iter("failure"))
    assert "mean identity off by" in (failure.get("message", "") + (failure.text or ""))
