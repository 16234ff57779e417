import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

import loopmeasure as lm  # noqa: E402
from model import agreement as ag, smallsignal as ss  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.loop import simulate  # noqa: E402
from synthetic import linear_blocks  # noqa: E402

FIGURES = linear_blocks()
BLOCKS = Blocks.from_dict(FIGURES)
CORNER = {"name": "tt", "vdd": 0.70, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
TREF = 4e-9
PS = 1e-12
BAND, CODE, RATIO = 5, 16, 24
STEP = 2 / (RATIO * 250e6)
VLOCK = ss.operating_point(BLOCKS, BAND, CODE, RATIO).vlock_v


def step(gain=1.0, band=None, **changes):
    """model_step on the synthetic figures of one band and code, started in lock."""
    curve = FIGURES["bands"][BAND]
    points = band or list(zip(curve["vctrl_v"], curve["freq_hz"]))
    pump = FIGURES["pump"]
    options = dict(reset_pulse_s=30e-12, divider_latency_s=40e-12, ratio=RATIO, c1_v=VLOCK,
                   cp_v=VLOCK, vctrl_v=VLOCK, residual=0.0, corner=CORNER)
    options.update(changes)
    return ag.model_step(points, pump["vctrl_v"], [gain * i for i in pump["up_a"][CODE]],
                         [gain * i for i in pump["dn_a"][CODE]], FIGURES["filter"], **options)


def plant_step(cycles=60, ring_scale=1.0, **start):
    start = start or {"vctrl0": VLOCK}
    trace = simulate(BLOCKS, BAND, CODE, RATIO, cycles + 3, phase_step_s=STEP, step_cycle=1,
                     locked_start=True, ring_scale=ring_scale, **start)
    times = np.asarray(trace.ref_time_s[1:cycles + 1])
    return times - times[0], trace.phase_error_s[1:cycles + 1]


# features

KNOWN = (np.arange(9) * TREF, np.array([400, 300, 100, -100, -200, -100, 50, 80, 60]) * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_features_of_a_known_response(sign):
    times, errors = KNOWN
    assert ag.first_zero_crossing(times + 3e-9, sign * errors) == pytest.approx(2.5 * TREF, abs=0)
    assert ag.undershoot(times + 3e-9, sign * errors) == pytest.approx(0.5)


def test_a_response_that_never_crosses_fails():
    times, errors = KNOWN
    with pytest.raises(ValueError, match="never crosses"):
        ag.first_zero_crossing(times[:3], errors[:3])
    with pytest.raises(ValueError, match="never crosses"):
        ag.step_error_pct((times[:3], errors[:3]), KNOWN)
    with pytest.raises(ValueError, match="never crosses"):
        ag.step_error_pct(KNOWN, (times[:3], errors[:3]))


@pytest.mark.parametrize("sign", [1, -1])
def test_undershoot_cycle_of_a_known_response(sign):
    times, errors = KNOWN
    assert ag.undershoot_cycle(times, sign * errors) == 4
    # a second, smaller dip later on is not the undershoot
    assert ag.undershoot_cycle(times, sign * np.r_[errors[:7], -150 * PS, 20 * PS]) == 4
    assert ag.undershoot_cycle(times, sign * np.r_[errors[:7], -250 * PS, 20 * PS]) == 7


def test_undershoot_four_cycles_before_the_end_is_whole():
    times, errors = KNOWN
    assert ag.require_whole_undershoot(times, errors, "run") == 4
    with pytest.raises(ValueError, match="run's undershoot peaks at cycle 4 of 0 to 7"):
        ag.require_whole_undershoot(times[:8], errors[:8], "run")
    with pytest.raises(ValueError, match="cycle 4 of 0 to 4"):
        ag.require_whole_undershoot(times[:5], errors[:5], "run")


def scaled(crossing, undershoot):
    """KNOWN with its crossing time and its undershoot scaled."""
    times, errors = KNOWN
    errors = np.r_[errors[:4], undershoot * errors[4:]]
    return times * crossing, errors


@pytest.mark.parametrize("run, expected", [
    (scaled(1.25, 1.0), 25.0), (scaled(1.0, 0.75), 25.0),
    (scaled(1.1, 0.7), 30.0), (scaled(0.7, 1.1), 30.0),
])
def test_step_error_takes_the_worse_feature(run, expected):
    assert ag.step_error_pct(run, KNOWN) == pytest.approx(expected)


# model step

def test_model_step_is_the_plant_started_in_lock():
    times, errors = step()
    plant_times, plant_errors = plant_step()
    assert len(times) == 60 and times[0] == 0.0
    assert errors[0] == pytest.approx(STEP, rel=1e-3, abs=0)
    assert np.max(np.abs(times - plant_times)) < 1e-18
    assert np.max(np.abs(errors - plant_errors)) < 1e-17


def test_start_voltages_reach_their_own_nodes():
    a, b, c = VLOCK + 0.004, VLOCK - 0.003, VLOCK + 0.001
    _, errors = step(c1_v=a, cp_v=b, vctrl_v=c)
    # the model puts the ring on N fref at the run's vctrl
    scale = RATIO * 250e6 / BLOCKS.band_curve(BAND).at(c)
    _, right = plant_step(ring_scale=scale, start_nodes=(b, a, c))
    _, swapped = plant_step(ring_scale=scale, start_nodes=(a, b, c))
    assert np.max(np.abs(errors - right)) < 1e-17
    assert np.max(np.abs(errors - swapped)) > 1 * PS


@pytest.mark.parametrize("residual", [1e-5, -1e-5])
def test_residual_sets_the_free_divider_period(residual):
    # one free cycle at (1 + residual) T before the step edge moves the first error by
    # residual T (the up pulse then starts at the step edge in both)
    _, errors = step(residual=residual)
    _, locked = step()
    assert errors[0] - locked[0] == pytest.approx(residual * TREF, rel=1e-3, abs=0)


@pytest.mark.parametrize("what", ["run", "model"])
def test_window_ending_at_the_undershoot_fails(what):
    times, errors = step()
    peak = ag.undershoot_cycle(times, errors)
    assert 30 < peak < 55

    def compare(cycles):
        cut = (times[:cycles], errors[:cycles])
        pair = (cut, (times, errors)) if what == "run" else ((times, errors), cut)
        return ag.step_error_pct(*pair)

    # the undershoot in the window's last cycle, then 3 and 4 cycles before it
    with pytest.raises(ValueError, match=f"{what}'s undershoot peaks at cycle {peak}"):
        compare(peak + 1)
    with pytest.raises(ValueError, match="within 3 cycles of the window's end"):
        compare(peak + 4)
    assert compare(peak + 5) == 0.0


def test_own_response_agrees_exactly():
    model = step()
    assert ag.step_error_pct(model, model) == 0.0


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_other_loop_gain_fails(gain):
    # at half the gain the undershoot comes near cycle 89
    assert ag.step_error_pct(step(gain, cycles=100), step(cycles=100)) > 20.0


def test_slow_run_in_a_short_window_fails():
    with pytest.raises(ValueError, match="run's undershoot"):
        ag.step_error_pct(step(0.5), step())


def test_swapped_sign_fails():
    times, errors = step()
    with pytest.raises(ValueError, match="opposite"):
        ag.step_error_pct((times, -errors), (times, errors))
    curve = FIGURES["bands"][BAND]
    falling = list(zip(curve["vctrl_v"], curve["freq_hz"][::-1]))
    with pytest.raises(ValueError):
        ag.step_error_pct(step(band=falling), (times, errors))


def test_run_not_started_in_lock_is_refused():
    free = 2.1e-9 + np.arange(4) * TREF * (1 + 3e-4)
    residual = lm.frequency_residual(free, RATIO, TREF)
    with pytest.raises(ag.NotInLock):
        ag.require_in_lock(residual)
    with pytest.raises(ag.NotInLock):
        step(residual=residual)
    assert ag.require_in_lock(lm.frequency_residual(free[0] + np.arange(4) * TREF * (1 - 1.5e-5),
                                                    RATIO, TREF)) == pytest.approx(-1.5e-5)


@pytest.mark.parametrize("residual, low, high", [(3e-4, 15.0, 100.0), (2e-5, 0.0, 2.0)])
def test_residual_moves_a_perfect_model(residual, low, high):
    drifting = plant_step(ring_scale=1 / (1 + residual))
    assert low < ag.step_error_pct(drifting, step()) < high


# garbled input

@pytest.mark.parametrize("call", [
    lambda: ag.first_zero_crossing([], []),
    lambda: ag.first_zero_crossing(KNOWN[0], KNOWN[1][:-1]),
    lambda: ag.first_zero_crossing(KNOWN[0][::-1], KNOWN[1]),
    lambda: ag.first_zero_crossing(KNOWN[0], np.r_[KNOWN[1][:-1], math.nan]),
    lambda: ag.first_zero_crossing(KNOWN[0], np.r_[0.0, KNOWN[1][1:]]),
    lambda: ag.undershoot(KNOWN[0], np.r_[KNOWN[1][:3], 2000 * PS, KNOWN[1][4:]]),
    lambda: ag.step_error_pct(KNOWN, (KNOWN[0], np.maximum(KNOWN[1], 0))),
    lambda: ag.require_in_lock(math.nan),
    lambda: step(cycles=1),
    lambda: step(band=[(0.1, 5e9), (0.2, 6e9), (0.3, 7e9)]),
    lambda: step(vctrl_v=math.nan),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
