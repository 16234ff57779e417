"""The budget's sources and page, on made-up figures."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import budget  # noqa: E402
from model import noise  # noqa: E402

F = [1e3, 1e6, 1e9]


def ring(white=1e5):
    return {"f_hz": F, "ring_white_rad2_s2_hz": white,
            "vctrl_equivalent_v2_hz": {"bias_line": [1e-16] * 3, "mirrors": [4e-16] * 3,
                                       "tails": [1e-17] * 3}}


def loop():
    return {"f_hz": F, "pump_a2_hz_average": [1e-24] * 3, "filter_vctrl_v2_hz": [2e-17] * 3,
            "detector_edge_s": 0.5e-12, "divider_edge_s": 0.3e-12}


def test_word_of_5_3_ghz():
    assert budget.word(5.3e9) == (2, 39322)
    assert budget.word(6.0e9) == (4, 0)


def test_ring_sources_go_where_they_live():
    sources = {source.name: source for source in budget.ring_sources(ring())}
    assert sources["ring control mirrors"].kind == noise.VCTRL
    assert sources["ring control mirrors"].share == "oscillator"
    devices = sources["ring devices (impulse sensitivity)"]
    assert devices.kind == noise.OSCILLATOR
    # S_phi = white / (2 pi f)^2, so a factor of 2 pi lost would show here
    assert devices.psd[1] == pytest.approx(1e5 / (2 * math.pi * 1e6) ** 2, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        budget.ring_sources(ring(white=-1.0))
    broken = ring()
    del broken["vctrl_equivalent_v2_hz"]["tails"]
    with pytest.raises(KeyError):
        budget.ring_sources(broken)


def test_loop_sources_and_their_shares():
    sources = {source.name: source for source in budget.loop_sources(loop())}
    assert sources["pump"].kind == noise.CURRENT
    assert sources["detector"].share == sources["pump"].share == "pump and detector"
    assert sources["divider and resync"].psd[0] == pytest.approx(2 * (0.3e-12) ** 2 / 250e6,
                                                                 rel=1e-12, abs=0)
    assert sources["reference"].psd[0] == pytest.approx(2e-15, rel=1e-12, abs=0)


def summary(corner, oscillator):
    shares = {"oscillator": oscillator, "pump and detector": 0.2, "filter": 0.9,
              "divider": 0.1, "reference": 0.07}
    return {"corner": corner, "run": f"QS_CORNER={corner} made up", "points":
            {"integer": [4, 14, 24], "fractional": [4, 13, 21.2]},
            "integer": {"total_ps": 3.0, "by_source_ps": {"ring control mirrors": 2.0},
                        "by_share_ps": shares},
            "fractional": {"total_ps": 5.0, "by_source_ps": {"ring control mirrors": 2.1},
                           "by_share_ps": shares},
            "folding_ps": 0.4,
            "spurs": [{"word": "5.3_GHz", "dbc": -50.0, "offset_hz": 6e6, "band": 4,
                       "trim": 11}]}


def test_page_says_which_share_is_above_its_budget():
    text = budget.page({"tt": summary("tt", 2.4), "ss": summary("ss", 3.9)})
    assert "above at ss" in text
    assert "above at tt" not in text
    assert "estimate" in text
    assert "QS_CORNER=tt made up" in text and "QS_CORNER=ss made up" in text
