"""Runs the qs_mash cocotb testbench on Icarus."""

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = Path(os.environ.get("QS_RTL_BUILD", ROOT / "build" / "rtl" / "qs_mash"))
SOURCE = Path(os.environ.get("QS_MASH_SOURCE", ROOT / "rtl" / "qs_mash.sv"))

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
}


def test_qs_mash_on_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    if not SOURCE.is_file():
        pytest.fail(f"no RTL at {SOURCE}")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=[SOURCE],
        hdl_toplevel="qs_mash",
        build_dir=BUILD,
        always=True,
        timescale=("1ns", "1ps"),
    )

    # cocotb exits the process on a failed testcase when it sees pytest
    try:
        xml = runner.test(
            hdl_toplevel="qs_mash",
            test_module="qs_mash_tb",
            test_dir=BUILD,
            seed=1,
        )
    except SystemExit as error:
        pytest.fail(f"cocotb run failed with exit code {error.code}")

    outcomes = results(Path(xml))
    assert set(outcomes) == EXPECTED
    assert all(outcome == "passed" for outcome in outcomes.values()), outcomes
