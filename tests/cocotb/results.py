"""Outcomes of the testcases in a cocotb results file."""

from pathlib import Path
from xml.etree import ElementTree

import pytest


def results(path: Path) -> dict[str, str]:
    """Outcome of each testcase in a cocotb results file."""
    if not path.is_file():
        pytest.fail(f"no results file at {path}, the simulation did not finish")
    outcomes = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        outcome = "passed"
        for tag in ("failure", "error", "skipped"):
            if case.find(tag) is not None:
                outcome = tag
        outcomes[case.get("name")] = outcome
    return outcomes
