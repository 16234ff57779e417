import sys
from pathlib import Path

import numpy as np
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


NETLIST = """.subckt a vdd vss x
Nm1 x x vss vss nmos_rvt l=40n nfin=2 $ diode
* Nm9 commented out
Nm2 x vdd vss vss nmos_rvt l=40n nfin=2
R1 x vdd 1k
.ends a
.subckt b vdd vss x
Nm1 x x vss vss nmos_rvt l=40n nfin=2
.ends b
"""


def test_mismatch_marks_every_device_and_keeps_comments():
    text = spice.mismatch(NETLIST, 3)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 3
    assert all("delvtrand=" in line for line in devices)
    assert devices[0].endswith("$ diode")
    assert "* Nm9 commented out" in text
    assert "R1 x vdd 1k" in text


def test_mismatch_is_fixed_by_seed_and_name():
    first = spice.mismatch(NETLIST, 3)
    assert first == spice.mismatch(NETLIST, 3)
    assert first != spice.mismatch(NETLIST, 4)
    values = [float(line.split("delvtrand=")[1].split()[0]) for line in first.splitlines()
              if "delvtrand=" in line]
    assert values[0] != values[2]  # same device name in another cell
    assert spice.offset_volts(3, "a", "Nm1") == pytest.approx(values[0], abs=1e-6)


def test_mismatch_sigma():
    draws = [spice.offset_volts(seed, "a", "Nm1") for seed in range(2000)]
    assert abs(float(np.std(draws)) - 0.015) < 0.0015
    assert abs(float(np.mean(draws))) < 0.0015


def test_mismatch_refuses_a_netlist_without_devices():
    with pytest.raises(spice.SimError):
        spice.mismatch("R1 a b 1k\n", 1)


def test_mismatch_refuses_a_second_offset():
    with pytest.raises(spice.SimError):
        spice.mismatch(spice.mismatch(NETLIST, 1), 2)


def test_stepping_warnings_alone_pass():
    spice.check("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                "Starting source stepping\nSupplies reduced to   0.0000% Supplies ramped\n"
                "v(out) = 0.35\n")


def test_stepping_warnings_then_failure_fail():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Error: Transient op failed, timestep too small\nrun simulation(s) aborted\n")
    with pytest.raises(spice.SimError):
        spice.check(text)


def test_failed_measure_still_fails():
    with pytest.raises(spice.SimError):
        spice.check("Warning: Dynamic gmin stepping failed\nmeas tran delay failed!\n")
