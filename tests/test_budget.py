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


def spur(name, dither, dbc, lines=0, line_dbc=math.nan):
    return {"name": name, "k_int": 2, "frac": 4096, "band": 3, "trim": 15, "dbc": dbc,
            "offset_hz": 7.8125e6, "analysed_cycles": 4096, "settle_cycles": 2000, "cpu_s": 1.0,
            "dither": dither, "lines": lines, "line_dbc": line_dbc, "floor_dbc": dbc,
            "floor_offset_hz": 7.8125e6}


def summary(corner, oscillator):
    shares = {"oscillator": oscillator, "pump and detector": 0.2, "filter": 0.9,
              "divider": 0.1, "reference": 0.07}
    frac = {"total_ps": 5.0, "by_source_ps": {"ring control mirrors": 2.1},
            "by_share_ps": shares}
    return {"corner": corner, "run": f"QS_CORNER={corner} made up", "points":
            {"integer": [4, 14, 24], "fractional": [4, 13, 21.2]},
            "integer": {"total_ps": 3.0, "by_source_ps": {"ring control mirrors": 2.0},
                        "by_share_ps": shares},
            "fractional": frac, "fractional_dithered": dict(frac, total_ps=5.5),
            "folding_ps": 0.4,
            "prescan": {"scanned": 2439, "cpu_s": 10.0,
                        "words": [{"word": "3+3/8", "k_int": 3, "frac": 24576, "dbc": -19.3,
                                   "offset_hz": 15.625e6}]},
            "spurs": [spur("2+1/16", False, -22.3), spur("2+1/16", True, -41.0)]}


def long_records(dbc=-44.0):
    return {"cycles": 1 << 20, "low_hz": 1907.3, "run": "make spur-long made up",
            "corners": [{"corner": "tt", "spurs": [spur("2+1/65536", False, -53.5),
                                                   spur("2+1/65536", True, dbc)]}]}


def test_page_says_which_share_is_above_its_budget():
    text = budget.page({"tt": summary("tt", 2.4), "ss": summary("ss", 3.9)}, long_records())
    assert "above at ss" in text
    assert "above at tt" not in text
    assert "estimate" in text
    assert "QS_CORNER=tt made up" in text and "QS_CORNER=ss made up" in text
    assert "make spur-long made up" in text


def test_page_gives_both_modes_and_the_long_records():
    text = budget.page({"tt": summary("tt", 2.4)}, long_records(-30.0))
    assert "-22.3 at 7.812" in text
    assert "-41.0 at 7.812 (floor)" in text
    assert "3+3/8 (-19.3 dBc at 15.625 MHz)" in text
    assert budget.long_record_rows(long_records(-30.0))[0][-1] == "missed"
    assert budget.long_record_rows(long_records(-44.0))[0][-1] == "met"


def test_long_records_must_pair_the_modes():
    broken = long_records()
    broken["corners"][0]["spurs"].reverse()
    with pytest.raises(ValueError, match="pairs"):
        budget.long_record_rows(broken)


def test_worse_mode_in_both_orders():
    from types import SimpleNamespace
    low, high = SimpleNamespace(total_s=4e-12), SimpleNamespace(total_s=5e-12)
    assert budget.worse_mode({"fractional": low, "fractional_dithered": high}) == \
        ("dithered", high)
    assert budget.worse_mode({"fractional": high, "fractional_dithered": low}) == \
        ("plain", high)


# control path lines

def control_run(nbias=4e-16, npsum=1e-16):
    grid = len(budget.ring_noise.F_GRID)
    devices = {"n.xvco.nbias": [nbias] * grid, "n.xvco.npsum": [npsum] * grid,
               "r.xrb.rfilt": [9e-16] * grid, "n.xvco.nptail1": [9e-16] * grid}
    return {"vctrl": {"bias_line": [1e-16] * grid, "mirrors": [nbias + npsum] * grid,
                      "tails": [1e-17] * grid},
            "devices": devices}


def loop_gain():
    from model.smallsignal import LoopGain
    return LoopGain(icp_a=60e-6, kvco_hz_per_v=7.8e9, ratio=24, r1_ohm=1e3, c1_f=240e-12,
                    c2_f=8e-12, r3_ohm=1e3, c3_f=2.4e-12)


def test_control_lines_split_the_mirrors_by_device():
    lines, devices = budget.control_lines(loop_gain(), control_run())
    assert sorted(lines) == ["ring bias line", "ring control mirrors", "ring tails"]
    # only the mirrors' own devices, and four times the density is twice the jitter
    assert sorted(devices) == ["n.xvco.nbias", "n.xvco.npsum"]
    assert devices["n.xvco.nbias"] == pytest.approx(2 * devices["n.xvco.npsum"], rel=1e-9)
    total = math.hypot(devices["n.xvco.nbias"], devices["n.xvco.npsum"])
    assert lines["ring control mirrors"] == pytest.approx(total, rel=1e-9)
    assert lines["ring control mirrors"] == pytest.approx(
        math.sqrt(5) * lines["ring bias line"], rel=1e-9)
    # in the other order the larger device is still found
    _, swapped = budget.control_lines(loop_gain(), control_run(nbias=1e-16, npsum=4e-16))
    assert swapped["n.xvco.npsum"] == pytest.approx(2 * swapped["n.xvco.nbias"], rel=1e-9)


def test_control_lines_need_the_mirrors_and_every_group():
    run = control_run()
    del run["devices"]["n.xvco.nbias"], run["devices"]["n.xvco.npsum"]
    with pytest.raises(ValueError):
        budget.control_lines(loop_gain(), run)
    run = control_run()
    del run["vctrl"]["tails"]
    with pytest.raises(KeyError):
        budget.control_lines(loop_gain(), run)
    run = control_run()
    run["devices"]["n.xvco.nbias"] = [1e-16] * 3
    with pytest.raises(ValueError):
        budget.control_lines(loop_gain(), run)
