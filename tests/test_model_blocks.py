"""Tests of the block figures file and its curves."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from model.blocks import Blocks, BandCurve  # noqa: E402
from synthetic import FIXED_UNITS, UNIT_A, linear_blocks  # noqa: E402


# file

def test_round_trip_through_a_file(tmp_path):
    blocks = Blocks.from_dict(linear_blocks(drift={"low": -0.013, "high": 0.025}))
    path = tmp_path / "plant.json"
    blocks.save(path)
    again = Blocks.load(path)
    assert again == blocks
    assert again.to_dict() == blocks.to_dict()
    assert json.loads(path.read_text())["generator"] == blocks.generator


def test_committed_case_matches_its_generator():
    assert Blocks.load(CASES / "linear.json") == Blocks.from_dict(linear_blocks())


def test_drift_is_optional():
    assert Blocks.from_dict(linear_blocks()).drift is None
    assert "drift" not in Blocks.from_dict(linear_blocks()).to_dict()


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"generator": "x", "corner": ')
    with pytest.raises(ValueError, match="not JSON"):
        Blocks.load(path)



def test_figures_of_one_band_and_code():
    d = linear_blocks()
    pump = {"vctrl_v": d["pump"]["vctrl_v"], "up_a": d["pump"]["up_a"][9],
            "dn_a": [0.9 * i for i in d["pump"]["dn_a"][9]]}
    corner = {"name": "ss", "vdd": 0.665, "temp": 125.0, "rscale": 1.2, "cscale": 1.2}
    run = Blocks.from_run("tests", corner, 250e6, d["filter"], d["bands"][5], pump, 31e-12,
                          42e-12, 0.33)
    full = Blocks.from_dict(d)
    for band in (0, 7):
        assert run.band_curve(band).at(0.33) == full.band_curve(5).at(0.33)
    for code in (0, 31):
        assert run.up_current(code, 0.3) == full.up_current(9, 0.3)
        assert run.dn_current(code, 0.3) == pytest.approx(0.9 * full.dn_current(9, 0.3))
    assert run.filter == full.filter and run.preset is None
    assert (run.corner, run.vdd_v, run.temp_c) == ("ss", 0.665, 125.0)
    assert (run.reset_pulse_s, run.divider_latency_s, run.sampler_vctrl_v) == (31e-12, 42e-12,
                                                                                0.33)


# bad input

def _broken(change):
    d = linear_blocks()
    change(d)
    return d


def _set(path, value):
    def change(d):
        node = d
        for key in path[:-1]:
            node = node[key]
        node[path[-1]] = value
    return change


def _drop(path):
    def change(d):
        node = d
        for key in path[:-1]:
            node = node[key]
        del node[path[-1]]
    return change


BAD = {
    "missing top key": ("lacks reset_pulse_s", _drop(["reset_pulse_s"])),
    "missing filter value": ("lacks c3_f", _drop(["filter", "c3_f"])),
    "missing band freq": ("lacks freq_hz", _drop(["bands", 3, "freq_hz"])),
    "missing preset": ("lacks preset", _drop(["preset"])),
    "missing pump side": ("lacks dn_a", _drop(["pump", "dn_a"])),
    "unknown key": ("unknown keys divider_delay_s", _set(["divider_delay_s"], 1e-12)),
    "seven bands": ("7 entries", lambda d: d["bands"].pop()),
    "band of three points": ("at least 4",
        _set(["bands", 2], {"vctrl_v": [0.1, 0.3, 0.6], "freq_hz": [4e9, 5e9, 6e9]})),
    "band lengths differ": ("5 entries, 6", lambda d: d["bands"][1]["freq_hz"].pop()),
    "band voltage falls": ("increase",
        _set(["bands", 0, "vctrl_v"], [0.1, 0.2, 0.4, 0.3, 0.5, 0.6])),
    "band voltage repeats": ("increase",
        _set(["bands", 0, "vctrl_v"], [0.1, 0.2, 0.3, 0.3, 0.5, 0.6])),
    "band narrower than window": ("span the pump window",
        _set(["bands", 5, "vctrl_v"], [0.25, 0.3, 0.35, 0.4, 0.5, 0.6])),
    "negative frequency": ("positive",
        _set(["bands", 0, "freq_hz"], [-1e9, 2e9, 3e9, 4e9, 5e9, 6e9])),
    "nan frequency": ("not finite",
        _set(["bands", 4, "freq_hz"], [1e9, 2e9, math.nan, 4e9, 5e9, 6e9])),
    "infinite resistor": ("not finite", _set(["filter", "r1_ohm"], math.inf)),
    "zero capacitor": ("positive", _set(["filter", "c2_f"], 0.0)),
    "text for a number": ("number", _set(["fref_hz"], "250e6")),
    "bool for a number": ("number", _set(["vdd_v"], True)),
    "31 pump codes": ("31 codes", lambda d: d["pump"]["up_a"].pop()),
    "short pump row": ("12 entries", lambda d: d["pump"]["dn_a"][7].pop()),
    "pump grid falls": ("increase",
        _set(["pump", "vctrl_v"], list(reversed(linear_blocks()["pump"]["vctrl_v"])))),
    "nan pump current": ("not finite", lambda d: d["pump"]["up_a"][3].__setitem__(4, math.nan)),
    "window upside down": ("increase", _set(["window_v"], [0.5, 0.2])),
    "window of three": ("3 entries", _set(["window_v"], [0.2, 0.35, 0.5])),
    "sampler code 32": ("outside", _set(["sampler_code"], 32)),
    "sampler code float": ("integer", _set(["sampler_code"], 16.0)),
    "negative reset pulse": ("negative", _set(["reset_pulse_s"], -1e-12)),
    "negative latency": ("negative", _set(["divider_latency_s"], -1e-12)),
    "zero preset resistance": ("positive", _set(["preset", "resistance_ohm"], 0.0)),
    "nan sampler offset": ("not finite", _set(["sampler_offset_s"], math.nan)),
    "empty generator": ("non-empty", _set(["generator"], " ")),
    "drift upside down": ("lies above", _set(["drift"], {"low": 0.02, "high": -0.01})),
    "drift incomplete": ("lacks high", _set(["drift"], {"low": -0.01})),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_is_refused(name):
    reason, change = BAD[name]
    with pytest.raises(ValueError, match=reason):
        Blocks.from_dict(_broken(change))


def test_bad_file_names_the_file(tmp_path):
    path = tmp_path / "plant_tt.json"
    path.write_text(json.dumps(_broken(_drop(["corner"]))))
    with pytest.raises(ValueError, match="plant_tt.json.*corner"):
        Blocks.load(path)


def test_input_dict_is_not_changed():
    d = linear_blocks()
    before = copy.deepcopy(d)
    Blocks.from_dict(d)
    assert d == before


# curves

def test_band_curve_passes_through_its_points():
    d = linear_blocks()
    d["bands"][2] = {"vctrl_v": [0.1, 0.2, 0.35, 0.5, 0.6],
                     "freq_hz": [2e9, 3e9, 5e9, 6.5e9, 7e9]}
    curve = Blocks.from_dict(d).band_curve(2)
    for v, f in zip(d["bands"][2]["vctrl_v"], d["bands"][2]["freq_hz"]):
        assert curve.at(v) == pytest.approx(f, rel=1e-12)
        assert curve(v) == pytest.approx(f, rel=1e-12)


def test_band_curve_is_monotone_between_points():
    curve = BandCurve([0.1, 0.2, 0.3, 0.6], [2e9, 2.1e9, 6e9, 6.1e9])
    v = np.linspace(0.1, 0.6, 2001)
    assert np.all(np.diff(curve(v)) >= 0)
    assert np.allclose([curve.at(x) for x in v], curve(v), rtol=1e-12)


def test_band_curve_extrapolates_with_end_slopes():
    curve = BandCurve([0.1, 0.2, 0.3, 0.4], [2e9, 3e9, 4e9, 5e9])
    assert curve.low_slope == pytest.approx(1e10)
    assert curve.high_slope == pytest.approx(1e10)
    assert curve.at(0.5) == pytest.approx(6e9)
    assert curve(0.05) == pytest.approx(1.5e9)
    assert curve.slope(0.7) == pytest.approx(1e10)


def test_band_curve_never_falls_below_one_megahertz():
    curve = BandCurve([0.1, 0.2, 0.3, 0.4], [2e9, 3e9, 4e9, 5e9])
    assert curve.at(-1.0) == 1e6
    assert curve(np.array([-1.0, 0.3]))[0] == 1e6
    assert curve.slope(-1.0) == 0.0


def test_band_curve_inverse():
    curve = BandCurve([0.1, 0.2, 0.3, 0.6], [2e9, 3e9, 4e9, 8e9])
    for f in (1.5e9, 2.2e9, 3e9, 7e9, 9e9):
        assert curve.at(curve.voltage(f)) == pytest.approx(f, rel=1e-12)


def test_band_curve_flat_end_cannot_be_inverted():
    # the monotone cubic's end slope is zero for this convex start
    curve = BandCurve([0.1, 0.2, 0.3, 0.6], [2e9, 2.5e9, 4e9, 8e9])
    assert curve.low_slope == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError, match="below the band"):
        curve.voltage(1.5e9)


def test_band_index_is_checked():
    blocks = Blocks.from_dict(linear_blocks())
    with pytest.raises(ValueError):
        blocks.band_curve(8)
    with pytest.raises(ValueError):
        blocks.up_current(32, 0.3)


def test_pump_currents_interpolate_and_clamp():
    d = linear_blocks()
    grid = d["pump"]["vctrl_v"]
    d["pump"]["up_a"][5] = [1e-6 * v for v in grid]
    d["pump"]["dn_a"][5] = [2e-6 - 1e-6 * v for v in grid]
    blocks = Blocks.from_dict(d)
    assert blocks.up_current(5, 0.333) == pytest.approx(0.333e-6)
    assert blocks.dn_current(5, 0.333) == pytest.approx(2e-6 - 0.333e-6)
    assert blocks.up_current(5, 0.0) == pytest.approx(0.05e-6)
    assert blocks.dn_current(5, 0.0) == 0.0
    assert blocks.dn_current(5, 0.025) == pytest.approx(0.5 * (2e-6 - 0.05e-6))
    assert blocks.dn_current(5, 1.0) == pytest.approx(2e-6 - 0.65e-6)
    # the source loses its headroom between the grid's end and the supply
    vdd = blocks.vdd_v
    assert blocks.up_current(5, vdd) == 0.0
    middle = 0.5 * (0.65 + vdd)
    assert blocks.up_current(5, middle) == pytest.approx(0.5 * 0.65e-6)
    assert blocks.up_current(5, np.array([0.0, 0.333]))[1] == pytest.approx(0.333e-6)
    assert blocks.up_current(6, 0.3) == pytest.approx(UNIT_A * (FIXED_UNITS + 6))
