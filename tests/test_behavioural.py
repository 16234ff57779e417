import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "behavioural"))
import ring_divider  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

TABLE = [(0.1, 5.0e9), (0.3, 6.0e9), (0.5, 7.2e9)]


def test_divided_period_follows_the_table(tmp_path):
    body = ring_divider.subckt(TABLE, 24, 0.7) + """
Vc vctrl 0 pwl(0 0.3 200n 0.3 200.1n 0.4)
Vdd vdd 0 0.7
xring vctrl div vdd 0 bring_div
.options method=trap
.control
tran 5p 400n 0 100p
wrdata div.txt v(div)
.endc
"""
    spice.run(body, tmp_path, "ring", include_cells=False)
    t, v = spice.read(tmp_path / "div.txt")
    edges = waveform.crossings(t, v, 0.35)
    before = np.diff(edges[edges < 190e-9])
    after = np.diff(edges[edges > 210e-9])
    assert before.mean() == pytest.approx(24 / 6.0e9, rel=1e-6)
    assert np.ptp(before) < 0.1e-12
    # 0.4 V lies halfway between 6.0 and 7.2 GHz
    assert after.mean() == pytest.approx(24 / 6.6e9, rel=1e-6)


@pytest.mark.parametrize("table", [[(0.3, 6e9)], [(0.3, 6e9), (0.3, 7e9)], [(0.3, 6e9), (0.5, -1)]])
def test_bad_table_fails(table):
    with pytest.raises(ValueError):
        ring_divider.subckt(table, 24, 0.7)


def test_phase_zero_starts_low_and_rises_half_a_period_in(tmp_path):
    body = ring_divider.subckt(TABLE, 24, 0.7, phase_deg=0) + """
Vc vctrl 0 0.3
Vdd vdd 0 0.7
xring vctrl div vdd 0 bring_div
.options method=trap
.control
tran 5p 12n 0 10p uic
wrdata div.txt v(div)
.endc
"""
    spice.run(body, tmp_path, "ring", include_cells=False)
    t, v = spice.read(tmp_path / "div.txt")
    edges = waveform.crossings(t, v, 0.35)
    assert v[0] < 0.1
    period = 24 / 6.0e9
    assert edges[0] == pytest.approx(period / 2, abs=30e-12)
    assert np.diff(edges) == pytest.approx([period] * (len(edges) - 1), rel=1e-6)
