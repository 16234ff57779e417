"""Tests of the loop bench's own steps: core copies, operating points, start search, settling."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import spice  # noqa: E402
from model import agreement  # noqa: E402

T = loop.T_REF
PS = 1e-12

CORE = """\
* test core
.subckt qs_core vdd vss ref pd en preset t0 t1 t2 t3 t4 b0 b1 b2 k0 k1 k2 div early clk_out
Xbias vdd vss pd nbias pbias qs_bias
Xpfd vdd vss ref div up upb dn dnb qs_pfd
Xpump vdd vss up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset cp c1 qs_pump
Xvco vdd vss vctrl b0 b1 b2 rbias osc qs_vco
.ends qs_core
"""


@pytest.fixture
def core(tmp_path, monkeypatch):
    path = tmp_path / "qs_core.sp"
    path.write_text(CORE)
    monkeypatch.setattr(loop, "CORE", path)
    return path


# core copies

def test_core_copy_drops_cells_and_keeps_names(core):
    text = loop.core_copy("qs_core_op", {"qs_vco", "qs_pfd"}, "Vhold cp vss 0.3")
    lines = text.splitlines()
    assert lines[0] == ".subckt qs_core_op " + loop.CORE_PORTS
    assert lines[-1] == ".ends qs_core_op"
    assert "Xbias vdd vss pd nbias pbias qs_bias" in lines
    assert not any("qs_vco" in line or "qs_pfd" in line for line in lines)
    assert lines[-2] == "Vhold cp vss 0.3"


def test_core_cells_lists_what_the_core_places(core):
    assert loop.core_cells() == {"qs_bias", "qs_pfd", "qs_pump", "qs_vco"}


def test_node_lines_split_long_cards():
    nodes = {f"n{k}": 0.25 for k in range(13)}
    lines = loop.node_lines(".nodeset", nodes).splitlines()
    assert len(lines) == 3
    assert all(line.startswith(".nodeset v(") for line in lines)
    assert sum(line.count("=0.250000") for line in lines) == 13


def test_core_copy_of_a_missing_cell_fails(core):
    with pytest.raises(spice.SimError, match="qs_sampler"):
        loop.core_copy("qs_core_op", {"qs_sampler"})


def test_core_copy_with_changed_ports_fails(core):
    core.write_text(CORE.replace(" early clk_out", " clk_out"))
    with pytest.raises(spice.SimError, match="ports"):
        loop.core_copy("qs_core_op", set())


def test_the_real_core_has_every_cell_the_bench_drops():
    for drop in (loop.RING_AND_DIVIDER, loop.DETECTOR_CELLS):
        loop.core_copy("qs_core_check", drop)


# rawfiles

RAW = """\
Title: test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(xcore.cp)\tvoltage
\t1\tv(xcore.xpump.n1#di)\tvoltage
\t2\tvdd\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t3.7e-01
\t2.0e-01
\t7.0e-01
\t-1.0e-05
"""


def test_raw_gives_node_voltages_only(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert loop.read_raw(path) == {"xcore.cp": pytest.approx(0.37), "vdd": pytest.approx(0.7)}


def test_raw_takes_the_last_point(tmp_path):
    text = RAW.replace("No. Points: 1", "No. Points: 2") + " 1\t3.8e-01\n\t0\n\t0.7\n\t0\n"
    path = tmp_path / "tran.raw"
    path.write_text(text)
    assert loop.read_raw(path)["xcore.cp"] == pytest.approx(0.38)


@pytest.mark.parametrize("text", [
    RAW.replace("\t-1.0e-05\n", ""),
    RAW.replace("No. Variables: 4\n", ""),
    RAW.replace("3.7e-01", "nan"),
    RAW.replace(" 0\t3.7e-01", " 5\t3.7e-01"),
    "",
])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(spice.SimError):
        loop.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SimError):
        loop.read_raw(tmp_path / "none.raw")


def binary_raw(rows, variables=("time\ttime", "v(xcore.cp)\tvoltage",
                                   "v(xcore.xpump.n1#di)\tvoltage", "vdd\tvoltage",
                                   "i(vdd)\tcurrent"), flags="real", points=None):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", f"No. Points: {points or len(rows)}",
             "Variables:"] + [f"\t{k}\t{text}" for k, text in enumerate(variables)]
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    return header + np.array(rows, dtype="<f8").tobytes()


def test_binary_raw_gives_the_last_point(tmp_path):
    path = tmp_path / "end.raw"
    path.write_bytes(binary_raw([[0, 0.37, 0.2, 0.7, -1e-5], [1e-9, 0.38, 0.2, 0.7, -1e-5]]))
    assert loop.read_binary_end(path) == {"xcore.cp": pytest.approx(0.38),
                                          "vdd": pytest.approx(0.7)}


@pytest.mark.parametrize("data", [
    binary_raw([[0, 0.37, 0.2, 0.7, -1e-5]], points=2),
    binary_raw([[0, 0.37, 0.2, 0.7, -1e-5]], flags="complex"),
    binary_raw([[0, np.nan, 0.2, 0.7, -1e-5]]),
    binary_raw([[0, 0.37, 0.2, 0.7, -1e-5]])[:-4],
    b"Title: test\n",
])
def test_garbled_binary_raw_fails(tmp_path, data):
    path = tmp_path / "bad.raw"
    path.write_bytes(data)
    with pytest.raises(spice.SimError):
        loop.read_binary_end(path)


# start conditions

def test_detector_nodes_win_and_sources_drop():
    op = {"xcore.up": 0.0, "xcore.cp": 0.37, "t0_src": 0.7, "xcore.xpump.ns": 0.34, "vdd": 0.7,
          "vbench": 0.7, "div": 0.0, "k2": 0.0}
    detector = {"xcore.up": 0.01, "xcore.xpfd.qu": 0.7, "xcore.cp": 0.0, "early": 0.0}
    nodes = loop.start_nodes(op, detector)
    assert nodes == {"xcore.up": 0.01, "xcore.cp": 0.37, "xcore.xpump.ns": 0.34,
                     "xcore.xpfd.qu": 0.7, "early": 0.0}


def test_initial_conditions_name_every_node():
    nodes = {f"n{k}": 0.1 * k for k in range(8)}
    lines = loop.initial_conditions(nodes).splitlines()
    assert all(line.startswith(".ic ") for line in lines)
    assert " ".join(lines).count("v(") == 8
    assert "v(n3)=0.300000" in lines[0]


def test_warm_start_moves_the_filter_and_drops_sources():
    state = {"xcore.c1": 0.36, "xcore.cp": 0.361, "xcore.vctrl": 0.362, "xcore.osc": 0.2,
             "ref_src": 0.0, "vdd": 0.7, "div": 0.7, "k0": 0.0}
    assert loop.warm_nodes(state, 0.37) == {"xcore.c1": 0.37, "xcore.cp": 0.37,
                                            "xcore.vctrl": 0.37, "xcore.osc": 0.2}


def test_warm_start_without_the_filter_fails():
    with pytest.raises(spice.SimError):
        loop.warm_nodes({"xcore.c1": 0.36, "xcore.osc": 0.2}, 0.37)


# start search

# band search

class Pool:
    """A pool that runs each job when it is submitted and logs submissions and reads."""

    def __init__(self):
        self.log = []

    def submit(self, function, *args):
        self.log.append(("submit", args[2]))
        result, index = function(*args), args[2]
        pool = self

        class Job:
            def result(self):
                pool.log.append(("read", index))
                return result
        return Job()


@pytest.mark.parametrize("target", [3.1e9, 4.0e9, 4.6e9, 5.24e9, 6.0e9, 6.95e9, 8.0e9, 9.9e9])
def test_band_search_keeps_the_band_of_the_plain_search(monkeypatch, target, capsys):
    centres = [3.5e9, 4.2e9, 4.9e9, 5.6e9, 6.3e9, 7.0e9, 7.7e9, 8.4e9]
    bias = {"nbias": 0.4, "pbias": 0.25, "rbias": 0.36}
    held = []

    def ring_frequencies(folder, band, voltages, name, start=None):
        held.append(start)
        return [(voltages[0], centres[band])]

    monkeypatch.setattr(loop.ring, "ring_frequencies", ring_frequencies)
    monkeypatch.setattr(loop.ring, "bias_point", lambda folder: bias)
    plain = loop.ring.choose_band(Path("unused"), target)
    plain_lines = capsys.readouterr().out
    pool = Pool()
    band, _ = loop.choose_band(pool, Path("unused"), target,
                               loop.first_bands(pool, "unused", bias), bias)
    assert band == plain
    assert capsys.readouterr().out == plain_lines
    assert [entry for entry in pool.log if entry[0] == "submit"][:3] == [
        ("submit", 4), ("submit", 6), ("submit", 2)]
    assert all(start is bias for start in held)


def fake_ring(monkeypatch, failing):
    """Sweeps that give 6 GHz/V and fall back, making their fallback folder, at the voltages
    in failing; single-point runs that give 1 MHz more."""
    def ring_frequencies(folder, band, voltages, name, start):
        assert start == {"rbias": 0.36}
        (volts,) = voltages
        if any(abs(volts - bad) < 1e-9 for bad in failing):
            (Path(folder) / f"ring_{name}_points").mkdir(parents=True)
            return [(volts, 6e9 * volts + 1e6)]
        return [(volts, 6e9 * volts)]

    monkeypatch.setattr(loop.ring, "ring_frequencies", ring_frequencies)
    monkeypatch.setattr(loop.ring, "points_one_by_one",
                        lambda folder, band, voltages: [6e9 * v + 1e6 for v in voltages])


def test_fit_takes_each_point_from_its_own_sweep(tmp_path, monkeypatch):
    fake_ring(monkeypatch, [])
    table, _ = loop.fit_band(Pool(), tmp_path, 3, {"rbias": 0.36})
    assert [v for v, _ in table] == pytest.approx(list(loop.FIT_VOLTAGES))
    assert [f for _, f in table] == pytest.approx([6e9 * v for v in loop.FIT_VOLTAGES])


def test_one_point_without_an_operating_point_sends_every_point_alone(tmp_path, monkeypatch):
    fake_ring(monkeypatch, [0.4])
    pool = Pool()
    table, _ = loop.fit_band(pool, tmp_path, 3, {"rbias": 0.36})
    assert [f for _, f in table] == pytest.approx([6e9 * v + 1e6 for v in loop.FIT_VOLTAGES])
    # six sweeps, then the five points that had not fallen back
    assert len([entry for entry in pool.log if entry[0] == "submit"]) == 11


def straight(volts, root=0.3762):
    """Residual of a ring that gains 1.27 per volt (7.6 GHz/V at 6 GHz)."""
    return -1.27 * (volts - root)


def test_newton_step_finds_the_root_of_a_straight_line():
    starts = [0.375, 0.376]
    found = loop.next_start(starts, [straight(v) for v in starts])
    assert found == pytest.approx(0.3762, abs=1e-9)
    # the same root from the two passes in the other order
    assert loop.next_start(starts[::-1], [straight(v) for v in starts[::-1]]) == pytest.approx(
        0.3762, abs=1e-9)


def test_later_steps_keep_the_slope_of_the_first_two_passes():
    starts = [0.375, 0.376, 0.3763]
    # the third pass reads 25 ppm of scatter on top of its residual
    residuals = [straight(0.375), straight(0.376), straight(0.3763) + 25e-6]
    found = loop.next_start(starts, residuals)
    assert found == pytest.approx(0.3763 + residuals[2] / 1.27, abs=1e-9)


def test_newton_step_needs_the_first_two_passes():
    with pytest.raises(ValueError):
        loop.next_start([0.375], [1e-3])
    with pytest.raises(ValueError):
        loop.next_start([0.375, 0.376], [1e-3])
    with pytest.raises(ValueError):
        loop.next_start([0.375, 0.376], [1e-4, 1e-4])


def test_warm_state_comes_from_the_nearest_start():
    assert loop.warm_source([0.375, 0.376, 0.3762], 0.37605) == 1
    assert loop.warm_source([0.376, 0.375, 0.3762], 0.37605) == 0
    assert loop.warm_source([0.375, 0.376, 0.3762], 0.3761) == 2
    assert loop.warm_source([0.375, 0.376], 0.3749) == 0
    with pytest.raises(ValueError):
        loop.warm_source([], 0.375)


def test_warm_state_on_a_tie_comes_from_the_later_pass():
    assert loop.warm_source([0.375, 0.376], 0.3755) == 1
    assert loop.warm_source([0.376, 0.375], 0.3755) == 1


def search(monkeypatch, scatter):
    """find_start on a ring of straight() with scatter[k] added to pass k's residual."""
    calls = []

    def free_pass(folder, index, band, code, start, ratio, vdd, so_path, detector, state):
        calls.append((index, start, state))
        edges = np.arange(3) * T
        return edges, straight(start) + scatter[index], {"start": start}, f"end{index}"

    monkeypatch.setattr(loop, "free_pass", free_pass)
    pool = Pool()
    found = loop.find_start(pool, Path("unused"), 4, 14, 0.375, 24, 0.7, None, {})
    return found, calls, pool.log


def test_first_two_passes_run_at_once(monkeypatch):
    found, calls, log = search(monkeypatch, [0.0, 0.0, 5e-6])
    assert log == [("submit", 0), ("submit", 1), ("read", 0), ("read", 1), ("submit", 2),
                   ("read", 2)]
    assert [(index, state) for index, _, state in calls] == [(0, None), (1, None), (2, "end1")]
    assert calls[0][1] == 0.375
    assert calls[1][1] == pytest.approx(0.375 + loop.SECOND_START_OFFSET)
    assert found["start"] == pytest.approx(0.3762, abs=1e-9)
    assert found["residual"] == pytest.approx(5e-6)
    assert found["passes"] == 3
    assert found["nodes"] == {"start": found["start"]}


def test_later_pass_starts_from_the_nearest_earlier_one(monkeypatch):
    # the third pass reads -190 ppm, so the fourth starts near 0.37605 V, nearest the second
    found, calls, _ = search(monkeypatch, [0.0, 0.0, -190e-6, -185e-6])
    assert calls[3][1] == pytest.approx(0.3762 - 190e-6 / 1.27, abs=1e-9)
    assert calls[3][2] == "end1"
    assert found["passes"] == 4 and found["residual"] == pytest.approx(5e-6, abs=1e-7)


def test_first_pass_in_lock_ends_the_search(monkeypatch):
    found, calls, _ = search(monkeypatch, [straight(0.3762) - straight(0.375) + 3e-6, 0.0])
    assert len(calls) == 2 and found["passes"] == 2
    assert found["start"] == 0.375 and found["residual"] == pytest.approx(3e-6)


def test_search_without_lock_fails(monkeypatch):
    with pytest.raises(agreement.NotInLock):
        search(monkeypatch, [0.0, 0.0] + [100e-6 * (-1) ** k for k in range(4)])


# step run figures

def test_first_crossing_index():
    assert loop.first_crossing_index([3, 2, 1, -1, -2]) == 3
    assert loop.first_crossing_index([-3, -2, 1]) == 2
    assert loop.first_crossing_index([3, 2, 1]) == 3


def test_enable_step_reads_across_the_enable():
    t = np.linspace(0, 3e-9, 301)
    vctrl = np.where(t < 1.2e-9, 0.300, 0.302)
    assert loop.enable_step(t, vctrl, 1.0e-9, 2.0e-9) == pytest.approx(0.002)
    assert loop.enable_step(t, vctrl[::-1], 1.0e-9, 2.0e-9) == pytest.approx(-0.002)
    with pytest.raises(ValueError):
        loop.enable_step(t, vctrl, 2.0e-9, 1.0e-9)
    with pytest.raises(ValueError):
        loop.enable_step(t, vctrl, 1.0e-9, 4.0e-9)


def test_divider_latency_from_the_ring_edge_before_each_prescaler_edge():
    ring = 1 / 6e9
    osc = np.arange(200) * ring
    prescaler = osc[::2] + 10 * PS
    ends = osc[4::24][:6]
    div = ends + 10 * PS + 30 * PS
    latency, spread = loop.divider_latency(osc, prescaler, div, 24)
    assert latency == pytest.approx(40 * PS, abs=1e-15)
    assert spread == pytest.approx(0, abs=1e-15)
    with pytest.raises(ValueError):
        loop.divider_latency(osc, prescaler, div, 22)


# settling

def settling_edges(errors):
    ref = (np.arange(len(errors)) + 1) * T
    return ref, ref + np.asarray(errors)


def test_settled_run_passes_with_its_figures():
    errors = 10 * PS + 0.2 * PS * np.cos(np.arange(60))
    ref, div = settling_edges(errors)
    t = np.array([0, ref[-1] + T / 2])
    result = loop.judge_settling(t, ref, div)
    assert result["settled"]
    assert result["phase"] == pytest.approx(0.4 * PS, rel=0.05)
    assert result["ppm"] < 1


def test_ramping_run_is_not_settled():
    # 0.1 ps a cycle moves the window mean by 1.6 ps
    errors = 10 * PS + 0.1 * PS * np.arange(60)
    ref, div = settling_edges(errors)
    result = loop.judge_settling(np.array([0, ref[-1] + T / 2]), ref, div)
    assert not result["settled"]
    assert result["shift"] == pytest.approx(1.6 * PS, rel=1e-6)
    assert result["ppm"] == pytest.approx(0.1 * PS / T * 1e6, rel=1e-3)


def test_reference_edge_too_close_to_the_end_is_left_out():
    errors = np.full(60, 50 * PS)
    ref, div = settling_edges(errors)
    t = np.array([0, ref[-1] + 0.1 * T])
    result = loop.judge_settling(t, ref, div[:-1])
    assert result["settled"]


def test_missing_divider_edge_in_the_window_fails():
    ref, div = settling_edges(np.full(60, 20 * PS))
    with pytest.raises(ValueError):
        loop.judge_settling(np.array([0, ref[-1] + T / 2]), ref, np.delete(div, 50))


def test_settle_control_nests_each_lengthening():
    text = loop.settle_control(1e-9, 0.35, "v(div)")
    assert text.count("stop when") == loop.SETTLE_LENGTHENINGS
    assert text.count("resume") == loop.SETTLE_LENGTHENINGS
    opened = sum(line.split()[0] in ("if", "while") for line in text.splitlines() if line.split())
    closed = sum(line.strip() == "end" for line in text.splitlines())
    assert opened == closed
    total = loop.SETTLE_NS + loop.SETTLE_LENGTHENINGS * loop.SETTLE_MORE_NS
    assert f"tran 5p {total}n" in text


SOURCES = """\
Vref ref 0 pulse(0 0.7 {first} 20p 20p 1.98n 4n)
Vdiv div 0 pulse(0 0.7 {delay} 20p 20p 1.98n {period})
Rref ref 0 1k
Rdiv div 0 1k
"""


def run_settling(tmp_path, monkeypatch, period):
    monkeypatch.setattr(loop, "SETTLE_NS", 200)
    monkeypatch.setattr(loop, "SETTLE_MORE_NS", 40)
    monkeypatch.setattr(loop, "SETTLE_LENGTHENINGS", 2)
    first = 1e-9
    body = SOURCES.format(first=first, delay=first + 50e-12 - 10e-12, period=period)
    log = loop.run_paused(body + loop.settle_control(first, 0.35, "v(ref) v(div)"), tmp_path,
                          "settle", [], loop.SETTLE_LENGTHENINGS)
    return [(float(a), float(b)) for a, b in
            (line.split()[1:] for line in log.splitlines() if line.startswith("settle_check"))]


def test_steady_divider_stops_at_the_first_check(tmp_path, monkeypatch):
    checks = run_settling(tmp_path, monkeypatch, 4e-9)
    assert len(checks) == 1
    assert checks[0][0] == pytest.approx(200e-9, rel=1e-3)
    assert checks[0][1] < 1e-15


def test_drifting_divider_runs_every_lengthening(tmp_path, monkeypatch):
    # the divider period 0.1 ps long moves the window mean by 1.6 ps
    checks = run_settling(tmp_path, monkeypatch, 4e-9 + 0.1e-12)
    assert [round(a * 1e9) for a, _ in checks] == [200, 240, 280]
    assert all(shift == pytest.approx(1.6e-12, rel=0.02, abs=0) for _, shift in checks)


def test_unknown_argument_fails_before_any_run():
    with pytest.raises(ValueError, match="settle"):
        loop.main(["transistor"])


def step_report(run_errors):
    times = 4e-9 * np.arange(len(run_errors))
    model_errors = 300e-12 * np.exp(-times / 40e-9) * np.cos(times / 40e-9)
    return {"start": 0.35, "residual": 1e-6, "passes": 1, "first_error": 0.0,
            "enable_step": 0.0, "count": 0, "counts": [24] * 3, "wrong": 0, "judged": 10,
            "icp": 50e-6, "power": 1.6e-3, "reset": 40e-12, "latency": 60e-12,
            "latency_spread": 0.0, "run": (times, np.asarray(run_errors)),
            "model": (times, model_errors), "error_pct": None,
            "missing": "the phase error never crosses zero", "cpu_start": 1, "cpu_step": 1}


def test_step_report_without_a_crossing_prints_no_error_figure(capsys):
    # a run that decays to an offset and never crosses zero: the other rows are printed,
    # step_error_pct is not, so sign-off fails model_agreement on the missing line
    loop.report_step(step_report(300e-12 * np.exp(-np.arange(60) / 10) + 13e-12))
    out = capsys.readouterr()
    assert "count_errors = 0" in out.out and "power_mw = 1.600" in out.out
    assert "step_error_pct =" not in out.out
    assert "step_error_pct not measured: the phase error never crosses zero" in out.out
    assert "run: no zero crossing" in out.out and "model_zero_crossing_ns = " in out.out
    assert "model_undershoot_cycle = " in out.out
    assert "step_error_pct not measured" in out.err
