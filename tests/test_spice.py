import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_measures_takes_the_last_value():
    text = "tpd = 1.5e-12\nother = 3\ntpd = 2.5e-12\n"
    assert spice.measures(text, ["tpd"]) == {"tpd": 2.5e-12}


def test_missing_measure_fails():
    with pytest.raises(spice.SimError):
        spice.measures("tpd = 1\n", ["tpr"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tpd                 =  failed",
    "Simulation interrupted due to error!",
])
def test_fatal_lines_void_a_run(line):
    with pytest.raises(spice.SimError):
        spice.check(f"Circuit: x\n{line}\n")


def test_clean_log_passes():
    spice.check("Circuit: x\ntpd = 1.2e-12\n")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.read(tmp_path / "none.txt")


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(spice.SimError):
        spice.read(path)


def test_corner_from_limits(monkeypatch):
    for key in list(spice.os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    monkeypatch.setenv("QS_CORNER", "ss")
    entry = spice.corner()
    assert entry["vdd"] == pytest.approx(0.665)
    assert entry["rscale"] == pytest.approx(1.2)
    monkeypatch.setenv("QS_CORNER", "nokit")
    with pytest.raises(spice.SimError):
        spice.corner()
