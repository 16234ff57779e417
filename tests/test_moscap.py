"""The MOS capacitor's leakage figures, on made-up simulator output."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import moscap  # noqa: E402

LOG = """
i(vcap) = -8.500000000e-11
i(vempty) = -3.500000000e-11
imag(i(vcap)) = -3.141592654e-07
imag(i(vempty)) = 0.0000000000e+00
"""


def test_leakage_per_ff_of_a_known_device():
    result = moscap.figures(moscap.parse(LOG))
    # 50 pA of the device's own, 50 fF at 1 MHz
    assert result["leakage_a"] == pytest.approx(50e-12)
    assert result["capacitance_f"] == pytest.approx(3.141592654e-07 / (2 * math.pi * 1e6))
    assert result["capacitance_f"] == pytest.approx(50e-15, rel=1e-6)
    assert result["leakage_pa_per_ff"] == pytest.approx(1.0, rel=1e-6)


def test_missing_or_garbled_lines_fail():
    with pytest.raises(moscap.spice.SimError, match="imag"):
        moscap.parse(LOG.replace("imag(i(vcap))", "imag(i(vx))"))
    with pytest.raises(moscap.spice.SimError):
        moscap.parse(LOG.replace("-8.5", "eight"))
    with pytest.raises(ValueError, match="not positive"):
        moscap.figures(moscap.parse(LOG.replace("-3.141592654e-07", "3.141592654e-07")))


def test_filter_elements_from_the_cells():
    assert moscap.element("qs_filter", "C1") == pytest.approx(240e-12)
    assert moscap.element("qs_ringbias", "Cfilt") == pytest.approx(12e-12)
    assert moscap.element("qs_ringbias", "Rfilt") == pytest.approx(10e6)
    with pytest.raises(ValueError):
        moscap.element("qs_filter", "C9")


def test_effects_take_the_worst_flavour():
    results = [{"corner": corner, "flavour": flavour, "leakage_pa_per_ff": value}
               for corner in moscap.CORNERS
               for flavour, value in (("low", 0.5), ("high", 2.0))]
    rows = moscap.effects(results)["worst"]
    assert [row["flavour"] for row in rows] == ["high"] * 3
    # 2 pA/fF on 12 pF is 24 nA, 0.24 V across 10 Mohm; on 240 pF 0.48 uA
    assert rows[0]["rfilt_drop_v"] == pytest.approx(0.24)
    assert rows[0]["c1_leakage_a"] == pytest.approx(0.48e-6)
    results.reverse()
    assert moscap.effects(results)["worst"][0]["flavour"] == "high"
