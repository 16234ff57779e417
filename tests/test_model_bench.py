import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT, ROOT / "tests" / "cases" / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import calibrate  # noqa: E402
import coldstart_sweep  # noqa: E402
import model_bench  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from synthetic import linear_blocks  # noqa: E402


# words

@pytest.mark.parametrize("freq, expected", [(4.0e9, (0, 0)), (6.0e9, (4, 0)), (7.0e9, (6, 0))])
def test_integer_words(freq, expected):
    assert model_bench.word(freq, False) == expected


@pytest.mark.parametrize("freq, expected", [
    (5.3e9, (2, 39322)),      # N = 21.2, 0.6 of 65536 rounded
    (4.5e9, (1, 0)),
    (5.25e9, (2, 32768)),
    (7.0e9, (5, 65535)),      # the top of the fractional range is one step short of 7 GHz
])
def test_fractional_words(freq, expected):
    k_int, frac = model_bench.word(freq, True)
    assert (k_int, frac) == expected
    assert abs(500e6 * (8 + k_int + frac / 65536) - freq) < 8e3


@pytest.mark.parametrize("freq, fractional", [(5.3e9, False), (7.5e9, False), (4.2e9, True),
                                              (3.9e9, False)])
def test_words_out_of_range_are_refused(freq, fractional):
    with pytest.raises(ValueError):
        model_bench.word(freq, fractional)


def evenly_spaced_bands(first_hz, step_hz):
    """The linear blocks with band k at first_hz + k step_hz at the preset voltage."""
    d = linear_blocks()
    preset = d["preset"]["voltage_v"]
    for band, entry in enumerate(d["bands"]):
        centre = first_hz + step_hz * band
        entry["freq_hz"] = [centre + 7e9 * (v - preset) for v in entry["vctrl_v"]]
    return d


def test_worst_target_is_the_farthest_from_its_band():
    # bands 5.0, 5.5, 6.0, ... GHz at the preset voltage: targets half way between two bands
    # are the farthest, and the lowest such target is farthest in ratio
    d = evenly_spaced_bands(5.0e9, 0.5e9)
    freq, distance, band = model_bench.worst_target(Blocks.from_dict(d), 4.5e9, 7.0e9, 10e6)
    # 4.5 GHz lies 0.5 GHz below band 0, farther in ratio than 0.25 GHz between two bands
    assert freq == pytest.approx(4.5e9)
    assert band == 0 and distance == pytest.approx(0.1)

    # with the range above the lowest band, the worst is the last target that still trims at
    # 5.0 GHz: its aim, half way to the trim point, keeps band 0, 4.8 % below the target
    freq, distance, band = model_bench.worst_target(Blocks.from_dict(d), 5.0e9, 7.0e9, 10e6)
    assert freq == pytest.approx(5.24e9) and band == 0
    assert distance == pytest.approx(0.048)


def test_worst_target_keeps_the_band_that_holds_the_trim_point():
    # bands 4.7 and 5.7 GHz at the preset voltage: 5.22 GHz is nearer band 1, but it trims at
    # 5.0 GHz, 12 % below band 1, so band search keeps band 0
    d = evenly_spaced_bands(4.7e9, 1.0e9)
    freq, distance, band = model_bench.worst_target(Blocks.from_dict(d), 5.22e9, 5.22e9, 10e6)
    assert freq == pytest.approx(5.22e9) and band == 0
    assert distance == pytest.approx(5.22 / 4.7 - 1)


def test_lock_runs():
    for name in ("integer_4.0", "fractional_5.3", "integer_6.0", "integer_7.0", "worst_5.62"):
        assert model_bench.is_lock_run(name)
    for name in ("integer_4.5", "fractional_7.0", "integer_4.0_sampler_plus_10ps"):
        assert not model_bench.is_lock_run(name)


def result(name, width, margin, lock=None, cal_error=None):
    return {"name": name, "band": 3, "k_trim": 4, "trim": 15, "target_ratio": 24.0,
            "bandwidth_hz": width, "phase_margin_deg": margin, "lock_time_s": lock,
            "cal_error_s": cal_error, "measurements": [], "trim_start_error_s": 1e-12}


def rows(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                if " = " in line)


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_either_way(capsys, order):
    plant = Blocks.from_dict(linear_blocks())
    results = [result("integer_6.0", 4.5e6, 61.0, 7.1e-6), result("integer_4.0", 3.9e6, 58.0, 6.2e-6),
               result("integer_5.0", 4.1e6, 63.0)][::order]
    model_bench.report(plant, results)
    found = rows(capsys)
    assert float(found["bw_min_mhz"]) == pytest.approx(3.9)
    assert float(found["bw_max_mhz"]) == pytest.approx(4.5)
    assert float(found["pm_min_deg"]) == pytest.approx(58.0)
    assert float(found["lock_time_us"]) == pytest.approx(7.1)


def test_report_gives_no_figure_for_a_failed_run(capsys):
    plant = Blocks.from_dict(linear_blocks())
    results = [result("integer_6.0", 4.5e6, 61.0, 7.1e-6),
               result("integer_5.0", 4.1e6, 63.0, cal_error=5e-6),
               result("integer_7.0", 4.2e6, 60.0, None)]
    model_bench.report(plant, results)
    found = rows(capsys)
    assert "bw_min_mhz" not in found and "pm_min_deg" not in found
    assert "lock_time_us" not in found


# calibration

def test_fit_target_of_a_known_power_law():
    widths = [3e6, 4e6, 5e6, 6e6]
    points = [(80 * (w / 4.2e6) ** -0.5, w) for w in widths]
    target, slope = calibrate.fit_target(points)
    assert target == pytest.approx(80, rel=1e-9) and slope == pytest.approx(-0.5)


def test_fit_target_refuses_too_few_or_rising_points():
    with pytest.raises(ValueError):
        calibrate.fit_target([(60, 4e6), (55, 5e6)])
    with pytest.raises(ValueError):
        calibrate.fit_target([(50, 3e6), (55, 4e6), (60, 5e6)])


def test_settling_cycles_of_a_decay():
    k = np.arange(400)
    errors = 100e-12 * np.exp(-k / 40.0)
    # under 5 ps from k = 40 ln 20 = 119.8, so the first window that stays inside starts at 120
    found = calibrate.settling_cycles(errors, 0, 400)
    assert found == 120 + calibrate.WINDOW
    # a sign change does not matter, nor does the offset of the closing edge
    assert calibrate.settling_cycles(np.concatenate([np.zeros(7), -errors]), 7, 407) == found


def test_settling_cycles_judge_against_the_settled_error():
    k = np.arange(400)
    errors = 100e-12 * np.exp(-k / 40.0)
    found = calibrate.settling_cycles(errors, 0, 400)
    # the loop settles 5.09 ps off zero, where the pump's net charge is zero
    assert calibrate.settling_cycles(errors + 5.09e-12, 0, 400) == found
    assert calibrate.settling_cycles(errors - 5.09e-12, 0, 400) == found
    assert calibrate.settling_cycles(np.full(300, 8e-12), 0, 300) == calibrate.WINDOW


def test_settling_cycles_of_a_run_that_never_settles():
    k = np.arange(300)
    assert calibrate.settling_cycles(8e-12 * np.sin(k / 3.0), 0, 300) is None
    errors = np.full(300, 8e-12)
    errors[-5:] = 0.0
    assert calibrate.settling_cycles(errors, 0, 300) is None
    # still within the steady spread at the end, but 6 ps off it five windows earlier
    errors = np.full(300, 1e-12)
    errors[200:216] = 7e-12
    assert calibrate.settling_cycles(errors, 0, 300) == 216 + calibrate.WINDOW
    assert calibrate.settling_cycles(np.full(300, np.nan), 0, 300) is None


# cold start sweep

def sweep_result(**changes):
    base = {"cal_error_s": None, "lock_time_s": 7e-6, "lock_reason": None, "target_ratio": 22.4,
            "k_trim": 3, "switches_s": [6e-6], "switch_s": None}
    base.update(changes)
    return base


def test_sweep_verdicts():
    assert coldstart_sweep.verdict(sweep_result()) == []
    assert coldstart_sweep.verdict(sweep_result(lock_time_s=10.5e-6)) == ["lock at 10.50 us"]
    assert coldstart_sweep.verdict(sweep_result(cal_error_s=9e-6, lock_time_s=None,
                                                lock_reason="x"))[0] == "cal_error"
    # 5.6 GHz trimmed at 5.0 GHz
    assert coldstart_sweep.verdict(sweep_result(k_trim=2)) == ["hop 600 MHz"]
    assert coldstart_sweep.verdict(sweep_result(switches_s=[5e-6, 12e-6])) == ["retried"]


def test_sweep_targets():
    targets = coldstart_sweep.targets()
    assert len(targets) == 51
    assert targets[0] == 4.5e9 and math.isclose(targets[-1], 7.0e9)


# band search

@pytest.mark.parametrize("target, visits", [
    (6.3e9, [4, 2, 3]),       # between bands 2 and 3
    (4.9e9, [4, 2, 1, 0]),    # below band 0's 5.0 GHz
    (9.0e9, [4, 6, 7]),
    (5.0e9, [4, 2, 1, 0]),    # equal counts as reached, so the search goes on down
])
def test_search_visits(target, visits):
    centres = [5.0e9 + 0.5e9 * band for band in range(8)]
    assert model_bench.search_visits(centres, target) == visits


def test_highest_search_frequency():
    d = linear_blocks()
    preset = d["preset"]["voltage_v"]
    for band, entry in enumerate(d["bands"]):
        centre = 3.0e9 + 0.8e9 * band      # 3.0 to 8.6 GHz
        entry["freq_hz"] = [centre + 7e9 * (v - preset) for v in entry["vctrl_v"]]
    # 7.0 GHz lies between bands 5 (7.0) and 6 (7.8): the search visits 4, 6, 5
    found = model_bench.highest_search_frequency(Blocks.from_dict(d), 4.0e9, 7.0e9, 10e6)
    assert found == pytest.approx(7.8e9, rel=1e-6)
