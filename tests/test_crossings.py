import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

LIMITS = (ROOT / "signoff" / "quollsynth.limits.toml").read_text()
RING = next(block for block in crossings.BLOCKS if block.name == "ring")
LOOP = next(block for block in crossings.BLOCKS if block.name == "loop")
BIAS = next(block for block in crossings.BLOCKS if block.name == "bias")
COLD = crossings.CROSSINGS[0]


# bias start-up

def test_settle_time_of_an_exponential():
    t = np.arange(0, 400e-9, 0.1e-9)
    v = 0.36 * (1 - np.exp(-t / 20e-9))
    # within 1 % once exp(-t / tau) < 0.01
    assert crossings.settle_time(t, v, 0.36, 0.0036, 0.0) == \
        pytest.approx(20e-9 * math.log(100), abs=0.2e-9)
    later = np.where(t < 100e-9, 0.0, 0.36 * (1 - np.exp(-(t - 100e-9) / 40e-9)))
    assert crossings.settle_time(t, later, 0.36, 0.0036, 100e-9) == \
        pytest.approx(40e-9 * math.log(100), abs=0.2e-9)


def test_settle_time_from_above_and_when_already_there():
    t = np.arange(0, 200e-9, 0.1e-9)
    v = 0.5 + 0.2 * np.exp(-t / 10e-9)
    assert crossings.settle_time(t, v, 0.5, 0.005, 0.0) == \
        pytest.approx(10e-9 * math.log(40), abs=0.2e-9)
    assert crossings.settle_time(t, np.full_like(t, 0.5), 0.5, 0.005, 0.0) == 0.0


def test_settle_time_refuses_a_node_that_never_settles():
    t = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(ValueError):
        crossings.settle_time(t, np.zeros_like(t), 0.36, 0.0036, 0.0)
    with pytest.raises(ValueError):
        crossings.settle_time(t, 0.36 * (1 - np.exp(-t / 100e-9)), 0.36, 0.0036, 0.0)


@pytest.mark.parametrize("change", [
    lambda t, v: (t[::-1], v),
    lambda t, v: (t, v[:-1]),
    lambda t, v: (t, np.where(t > 50e-9, np.nan, v)),
    lambda t, v: (t[:1], v[:1]),
])
def test_settle_time_refuses_garbled_runs(change):
    t = np.arange(0, 200e-9, 0.1e-9)
    t, v = change(t, 0.36 * (1 - np.exp(-t / 10e-9)))
    with pytest.raises(ValueError):
        crossings.settle_time(t, v, 0.36, 0.0036, 0.0)
    with pytest.raises(ValueError):
        crossings.settle_time(np.arange(0, 1e-9, 0.1e-9), np.zeros(10), 0.0, 0.01, 2e-9)


def test_bias_deck_ramps_the_supply_and_powers_down_once():
    deck = crossings.bias_deck()
    assert "Xbias vdd 0 pd nbias pbias qs_bias" in deck
    assert f"pwl(0 0 {crossings.BIAS_RAMP:.3e} {{vdd}})" in deck
    assert f"{crossings.BIAS_DOWN + 1e-9:.3e} {{vdd}}" in deck
    assert f"{crossings.BIAS_UP + 1e-9:.3e} 0)" in deck
    assert deck.count("tran ") == 1 and f"{crossings.BIAS_STOP:.3e}" in deck


# bench output

def test_figures_of_a_bench_log():
    text = ("start\nlow_ghz = 3.812\nhigh_ghz=7.25\n  overlap_pct = 2.5e1 \n"
            "run integer_6.0: band 3, trim 16\nlow_ghz = 3.9\ncpu_s = 12\nnote = fast\n")
    assert crossings.figures(text) == {"low_ghz": 3.9, "high_ghz": 7.25, "overlap_pct": 25.0,
                                       "cpu_s": 12.0}
    assert crossings.figures("vco bench failed: no edges\n") == {}


def test_signoff_outcome_reads_the_command_log(tmp_path):
    folder = tmp_path / "spec" / "vco" / "ss_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("low_ghz = 3.7915\nhigh_ghz = 7.4\n")
    stdout = ("vco ss temp=-40.0: low_ghz=3.79, high_ghz=7.4\n"
              "Not a sign-off. Schematic of qs_bias; runs in somewhere\n")
    assert crossings.signoff_outcome(stdout, "vco", tmp_path, COLD) == {"low_ghz": 3.7915,
                                                                         "high_ghz": 7.4}
    # a long list of figures ends in "and N more"
    longer = "vco ss temp=-40.0: low_ghz=3.79, high_ghz=7.4 and 72 more\n"
    assert crossings.signoff_outcome(longer, "vco", tmp_path, COLD) == {"low_ghz": 3.7915,
                                                                         "high_ghz": 7.4}
    # a run at another corner or temperature is refused
    for other in ("vco ss temp=25.0: low_ghz=3.79", "vco ff temp=-40.0: low_ghz=3.79",
                  "vco ss: low_ghz=3.79"):
        with pytest.raises(crossings.CrossingError):
            crossings.signoff_outcome(other + "\n", "vco", tmp_path, COLD)


def test_signoff_outcome_gives_the_failure(tmp_path):
    stdout = ("vco ss temp=-40.0: the command of bench vco exited with 1: vco bench failed: "
              "band 3 gave no edges; see x/command.log\n")
    with pytest.raises(crossings.CrossingError, match="band 3 gave no edges"):
        crossings.signoff_outcome(stdout, "vco", tmp_path, COLD)
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_outcome("Not a sign-off.\n", "vco", tmp_path, COLD)
    twice = "vco ss temp=-40.0: low_ghz=3.7\n" * 2
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_outcome(twice, "vco", tmp_path, COLD)
    # figures printed, but no command log to read them from
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_outcome("vco ss temp=-40.0: low_ghz=3.79\n", "vco", tmp_path, COLD)


# limits

def test_limit_rows_of_the_specification():
    rows = crossings.limit_rows(LIMITS)
    assert rows["vco.low_ghz"][:2] == ("max", 4.0)
    assert rows["vco.high_ghz"][:2] == ("min", 7.0)
    assert rows["loop.phase_pp_ps"] == ("max", 5.0, "ps", "lock_phase")
    # rows held at one corner, and stretch goals, judge no crossing
    assert "loop.power_mw" not in rows
    assert "logic.failures" not in rows
    assert rows["model.jitter_fractional_ps"][:2] == ("max", 30.0)


def test_judge_both_ways():
    assert crossings.judge(3.9, ("max", 4.0)) == "met"
    assert crossings.judge(4.1, ("max", 4.0)) == "missed"
    assert crossings.judge(4.0, ("max", 4.0)) == "met"
    assert crossings.judge(7.1, ("min", 7.0)) == "met"
    assert crossings.judge(6.9, ("min", 7.0)) == "missed"


def test_table_rows_judge_print_and_miss():
    rows = crossings.limit_rows(LIMITS)
    table = crossings.table_rows(RING, {"figures": {"low_ghz": 4.2, "high_ghz": 7.3,
                                                    "band3_ghz": 5.0, "cpu_s": 200}}, rows)
    verdicts = {row[2]: row[-1] for row in table}
    assert verdicts == {"low_ghz": "missed", "high_ghz": "met", "band3_ghz": "",
                        "overlap_pct": "missing"}
    low = next(row for row in table if row[2] == "low_ghz")
    assert low[3] == "4.2" and low[4] == "at most 4 GHz (band_floor)"


def test_loop_and_bias_need_only_their_own_figures():
    rows = crossings.limit_rows(LIMITS)
    table = crossings.table_rows(LOOP, {"figures": {"phase_pp_ps": 6.0,
                                                    "freq_error_ppm": 20.0}}, rows)
    assert {row[2]: row[-1] for row in table} == {"phase_pp_ps": "missed",
                                                  "freq_error_ppm": "met"}
    table = crossings.table_rows(BIAS, {"figures": {"nbias_v": 0.36, "startup_ns": 250.0}},
                                 rows)
    assert {row[2]: row[-1] for row in table} == {"nbias_v": "", "startup_ns": "missed",
                                                  "restart_ns": "missing"}


def test_failed_bench_is_one_row_with_its_message():
    table = crossings.table_rows(RING, {"failed": "exit 1: band 3 gave no edges"}, {})
    assert table == [["ring", "vco bench", "", "", "", "failed: exit 1: band 3 gave no edges"]]


def test_render_names_the_run_and_every_block():
    import tomllib
    corners = tomllib.loads(LIMITS)["corner"]
    rows = crossings.limit_rows(LIMITS)
    results = [(COLD, [(RING, {"figures": {"low_ghz": 3.8, "high_ghz": 7.2,
                                           "overlap_pct": 30.0}}),
                       (BIAS, {"failed": "exit 1: no operating point"})])]
    text = crossings.render(results, "python3 benches/crossings.py", "2026-01-01 00:00 UTC",
                            corners, rows)
    assert text.startswith(".. Generated by benches/crossings.py (python3 benches/crossings.py)"
                           " on 2026-01-01 00:00 UTC.")
    assert "ss models, 0.665 V, -40 C, rscale 1.2, cscale 1.2" in text
    assert "failed: exit 1: no operating point" in text
    assert "   * - ring (vco bench)\n     - ``low_ghz``\n     - 3.8\n" \
        "     - at most 4 GHz (``band_floor``)\n     - met\n" in text
    assert text.count("     - met") == 3
    assert text.count("* - ring") == 1


# environment

def test_environment_of_a_crossing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    env = crossings.make_environment(crossings.CROSSINGS[1])
    assert not any(key.startswith("SIGNOFF_") for key in env)
    assert env["QS_CORNER"] == "ff"
    assert float(env["QS_TEMP"]) == 125.0 and float(env["QS_VDD"]) == 0.665


@pytest.mark.parametrize("crossing", crossings.CROSSINGS, ids=lambda c: c.name)
def test_corner_check_accepts_every_crossing(crossing):
    crossings.check_corner(crossing, crossings.make_environment(crossing))


def test_corner_check_refuses_an_unknown_corner_or_setting():
    wrong = crossings.Crossing("x", "x", "nokit", {"temp": -40.0})
    with pytest.raises(crossings.CrossingError):
        crossings.check_corner(wrong, crossings.make_environment(wrong))
    env = crossings.make_environment(COLD)
    del env["QS_TEMP"]
    with pytest.raises(crossings.CrossingError):
        crossings.check_corner(COLD, env)
