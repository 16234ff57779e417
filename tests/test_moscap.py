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
