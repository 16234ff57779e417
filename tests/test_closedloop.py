"""Tests of the closed-loop harness, the cold-start runner and the logic bench's count."""

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the simulator's Python takes its path from ours
for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import closedloop  # noqa: E402
import coldstart  # noqa: E402
import logic_cases  # noqa: E402
from closedloop import (ACQUIRE, FRAC, FREQ, SEARCH, TRIM, Mark, StatusChange,  # noqa: E402
                        freq_word, measurements, phase_error_before, slips, start_writes,
                        word_for)
from logic_reset import logic_sources  # noqa: E402
from model.mash import k_sequence  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "model" / "linear.json"
LOGIC_BENCH = ROOT / "benches" / "logic.py"
DITHER_ZERO = ROOT / "tests" / "faults" / "mash_dither_zero.patch"
TREF = 4e-9


def need_simulator():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} must be on PATH")


def copy_rtl(folder: Path) -> Path:
    rtl = folder / "rtl"
    rtl.mkdir(parents=True)
    for path in logic_sources():
        shutil.copy(path, rtl / path.name)
    return rtl


# figures of a trace, on edges with known answers

def edges(count, offsets):
    """Reference edges 4 ns apart, and divider edge i at reference edge i plus its offset."""
    ref = [TREF * (i + 1) for i in range(count)]
    div = [TREF * (i + 1) + offsets(i) for i in range(count + 4)]
    return SimpleNamespace(ref_time_s=ref, div_time_s=div, period_s=TREF,
                           end_s=ref[-1] + TREF, div_ratio=[24] * len(div))


def test_slips_counts_lost_and_gained_cycles():
    steady = edges(100, lambda i: 0.3e-9)
    assert slips(steady, 0.0) == (0, 0)

    # a divider that runs slow, then fast, for 20 cycles, so it loses or gains one cycle
    def drift(sign):
        return lambda i: 0.3e-9 + sign * 4e-9 * min(max((i - 40) / 20, 0.0), 1.0)
    assert slips(edges(100, drift(1)), 0.0) == (1, -1)
    assert slips(edges(100, drift(-1)), 0.0) == (1, 1)

    # two behind, then one back: three single slips, one net
    wander = edges(100, lambda i: [0.1e-9, 4.1e-9, 8.1e-9, 4.1e-9][min(i // 20, 3)])
    assert slips(wander, 0.0) == (3, -1)

    # a phase near half a period counts nothing while it stays on one side
    near = edges(100, lambda i: 1.9e-9)
    assert slips(near, 0.0) == (0, 0)

    # counting starts at start_s and ends at end_s
    behind = edges(100, drift(1))
    assert slips(behind, 70 * TREF) == (0, 0)
    assert slips(behind, 0.0, 35 * TREF) == (0, 0)


def test_phase_error_before_takes_the_largest_of_sixteen():
    errors = np.zeros(60)
    errors[20] = -3e-12
    errors[25] = 2e-12
    errors[26] = 9e-12
    trace = SimpleNamespace(phase_error_s=errors)
    assert phase_error_before(trace, 25) == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert phase_error_before(trace, 26) == pytest.approx(9e-12, rel=1e-9, abs=0)
    assert phase_error_before(trace, 41) == pytest.approx(9e-12, rel=1e-9, abs=0)
    assert phase_error_before(trace, 42) == 0.0

    # too few cycles, or a missing divider edge, gives no figure
    assert phase_error_before(trace, 10) is None
    errors[50] = np.nan
    assert phase_error_before(trace, 52) is None


def test_status_word_fields():
    word = (6 << 12) | (25 << 7) | (5 << 4) | (1 << 3) | (1 << 2) | 1
    status = StatusChange.decode(1e-6, 250, word)
    assert (status.state, status.trim, status.band) == (6, 25, 5)
    assert (status.lock, status.loss, status.cal_error, status.refused) == (1, 0, 1, 1)
    status = StatusChange.decode(0.0, 0, (3 << 12) | (1 << 1))
    assert (status.state, status.loss, status.lock, status.trim, status.band) == (3, 1, 0, 0, 0)


def test_words_of_frequencies():
    assert word_for(5.3e9, fractional=True) == (2, 39322)
    assert word_for(5.6e9, fractional=True) == (3, 13107)
    assert word_for(7.0e9) == (6, 0)
    assert word_for(4.0e9) == (0, 0)
    assert closedloop.ratio_of(2, 39322, True) == pytest.approx(21.2, abs=1e-4)
    with pytest.raises(ValueError):
        word_for(5.3e9)


def test_measurements_take_each_pair_and_the_code_it_gave(monkeypatch):
    def word(ref, state, trim, band=5):
        return StatusChange(ref * TREF, ref, state, band, trim, 0, 0, 0, 0)

    # an earlier pass left 0x2020, the last one gives S1 = 30 + 27 and S2 = 26 + 21
    status = [word(0, SEARCH, 16), word(100, TRIM, 16), word(400, ACQUIRE, 20),
              word(500, SEARCH, 16), word(600, TRIM, 16), word(770, TRIM, 23),
              word(1070, TRIM, 24), word(1215, ACQUIRE, 24)]
    counts = [Mark(600 * TREF, 600, 0x2020), Mark(601 * TREF, 601, 0),
              Mark(634 * TREF, 634, 30), Mark(778 * TREF, 778, 57),
              Mark(934 * TREF, 934, 26 << 8 | 57), Mark(1078 * TREF, 1078, 47 << 8 | 57)]
    requests = [Mark(r * TREF, r, 0) for r in (601, 751, 901, 1051)]
    blocks = SimpleNamespace()
    loop = SimpleNamespace(status=status, counts=counts, requests=requests)
    monkeypatch.setattr(closedloop, "small_signal",
                        lambda blocks, band, trim, ratio, scale: (1e6 * trim, 60.0, None))
    found = measurements(loop, blocks, 24, 1.0)
    assert [m["sum"] for m in found] == [57, 47]
    assert [m["trim"] for m in found] == [23, 24]
    assert [m["ref"] for m in found] == [778, 1078]
    assert [m["bandwidth_hz"] for m in found] == [23e6, 24e6]


# register words of a cold start

def test_freq_word_gives_each_mode():
    assert freq_word(4) == 0x0004
    assert freq_word(2, fractional=True) == 0x000A
    assert freq_word(2, fractional=True, dither=True) == 0x0012
    assert start_writes(2, 39322, True) == [(FRAC, 39322), (FREQ, 0x000A)]
    assert start_writes(2, 39322, True, dither=True) == [(FRAC, 39322), (FREQ, 0x0012)]
    assert start_writes(6, 0, False, 0x4042, 675) == [(FRAC, 0), (FREQ, 6), (3, 0x4042),
                                                      (4, 675)]
    with pytest.raises(ValueError):
        freq_word(4, fractional=False, dither=True)


def test_runner_refuses_dither_without_fractional(tmp_path):
    job = coldstart.Job(name="integer_dither", plant=str(SYNTHETIC), k_int=4, dither=True)
    with pytest.raises(ValueError, match="dithered"):
        coldstart.run_jobs([job], tmp_path / "run")


# one cold start on the synthetic plant

@pytest.fixture(scope="module")
def cold_start(tmp_path_factory):
    need_simulator()
    folder = tmp_path_factory.mktemp("coldstart")
    job = coldstart.Job(name="integer_6g0", plant=str(SYNTHETIC), k_int=4, after_lock_s=2.2e-6)
    result, = coldstart.run_jobs([job], folder)
    return result


def test_cold_start_result_is_complete_and_sane(cold_start):
    r = cold_start
    assert r["name"] == "integer_6g0"
    assert r["target_ratio"] == 24 and r["k_trim"] == 4
    assert 0 <= r["band"] <= 7 and 1 <= r["trim"] <= 30
    assert [name for _, name in r["states"]] == ["reset", "bias", "search", "settle", "trim",
                                                 "acquire", "locked"]
    times = [t for t, _ in r["states"]]
    assert times == sorted(times)

    # the sequence's own timing, in reference cycles from reset
    cycles = {name: round(t / TREF) for t, name in r["states"]}
    assert cycles["bias"] == 7 and cycles["search"] - cycles["bias"] == 50
    assert round((r["lock_flag_s"] - r["switch_s"]) / TREF) == 257
    assert r["switch_s"] == pytest.approx(cycles["acquire"] * TREF) and r["cal_error_s"] is None

    # four probes at k_trim + 1 and - 1, two sums, and the code each gave
    assert [k for _, k in r["probes"]] == [5, 3, 5, 3]
    assert [m["measurement"] for m in r["measurements"]] == [1, 2]
    assert r["s1"] == r["measurements"][0]["sum"] and r["s2"] == r["measurements"][1]["sum"]
    assert 20 < r["s1"] < 200 and 20 < r["s2"] < 200
    assert r["measurements"][1]["trim"] == r["trim"]
    assert abs(r["measurements"][1]["trim"] - r["measurements"][0]["trim"]) <= 1
    assert all(m["bandwidth_hz"] > 1e6 for m in r["measurements"])

    assert r["trim_start_error_s"] is not None and 0 <= r["trim_start_error_s"] < 50e-12
    assert r["lock_time_s"] is not None and r["lock_reason"] is None
    assert r["lock_time_s"] < r["lock_flag_s"]
    assert r["slips"] is not None and r["slips"] >= abs(r["slips_net"])
    assert 1e6 < r["bandwidth_hz"] < 20e6 and 30 < r["phase_margin_deg"] < 90
    # the stop follows the flag by the status read, at most two reference cycles, counted whole
    assert 0 <= round((r["end_s"] - r["lock_flag_s"] - 2.2e-6) / TREF) <= 2

    trace = np.load(Path(r["folder"]) / "trace.npz")
    ratios = trace["div_ratio"]
    assert set(np.unique(ratios)) == {16, 22, 24, 26}
    assert math.isclose(float(trace["ref_time_s"][0]), TREF)


def test_dithered_cold_start_runs_mode_2(tmp_path):
    need_simulator()
    job = coldstart.Job(name="dithered_5g3", plant=str(SYNTHETIC), k_int=2, frac=39322,
                        fractional=True, dither=True, after_lock_s=2.2e-6)
    result, = coldstart.run_jobs([job], tmp_path)
    assert result["lock_flag_s"] is not None and result["cal_error_s"] is None
    record = json.loads((Path(result["folder"]) / "record.json").read_text())
    assert [write[2:] for write in record["writes"]] == [[FRAC, 39322], [FREQ, 0x0012]]

    # from the acquire on, the trim ratio and then the reference's dithered words
    trace = np.load(Path(result["folder"]) / "trace.npz")
    run = SimpleNamespace(trace=SimpleNamespace(div_time_s=trace["div_time_s"],
                                                div_ratio=trace["div_ratio"]))
    words = logic_cases.words_between(run, result["switch_s"])
    seen, lead = logic_cases.modulator_words(words, result["k_trim"])
    assert seen is not None and 0 < lead <= logic_cases.WORD_EDGES
    assert seen == k_sequence(2, 39322, len(seen), dither=True)


# failures of the runner

def test_runner_fails_on_missing_plant(tmp_path):
    job = coldstart.Job(name="missing", plant=str(tmp_path / "nowhere.json"), k_int=4)
    with pytest.raises(coldstart.ColdStartError, match="no plant file"):
        coldstart.run_jobs([job], tmp_path / "run")


def test_runner_fails_on_garbled_plant_with_the_log(tmp_path):
    need_simulator()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(SYNTHETIC.read_text()[:-200])
    job = coldstart.Job(name="garbled", plant=str(garbled), k_int=4)
    with pytest.raises(coldstart.ColdStartError, match="not JSON"):
        coldstart.run_jobs([job], tmp_path / "run")


def test_runner_fails_on_broken_build(tmp_path):
    need_simulator()
    rtl = copy_rtl(tmp_path)
    source = rtl / "qs_trim.sv"
    source.write_text(source.read_text().replace("endmodule", "", 1))
    job = coldstart.Job(name="broken", plant=str(SYNTHETIC), k_int=4)
    with pytest.raises(coldstart.ColdStartError, match="build failed"):
        coldstart.run_jobs([job], tmp_path / "run", rtl=rtl)

    (rtl / "qs_lockdet.sv").unlink()
    with pytest.raises(coldstart.ColdStartError, match="missing RTL"):
        coldstart.run_jobs([job], tmp_path / "run", rtl=rtl)


# the logic bench's count of failures

def test_logic_bench_counts_a_failed_case(tmp_path):
    need_simulator()

    # a band search that starts its first count after 40 cycles instead of 48
    rtl = copy_rtl(tmp_path)
    source = rtl / "qs_bandsearch.sv"
    text = source.read_text()
    line = "localparam logic [5:0] FIRST_WAIT = 6'd48;"
    assert text.count(line) == 1
    source.write_text(text.replace(line, "localparam logic [5:0] FIRST_WAIT = 6'd40;"))

    run = subprocess.run([sys.executable, str(LOGIC_BENCH), "--rtl", str(rtl), "--build",
                          str(tmp_path / "bench"), "--cases", "r12_preset", "r9_one_cycle"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert "unknown_outputs = 0" in lines
    assert "case r12_preset failed: first count 41 cycles after bias wait" in lines
    assert "case r9_one_cycle passed" in lines
    assert re.findall(r"^failures = (\d+)$", run.stdout, flags=re.MULTILINE) == ["1"]


def test_logic_bench_case_that_cannot_run_fails(tmp_path):
    need_simulator()
    import logic

    image = coldstart.build(tmp_path / "image")
    ok, reason, figures = logic.run_case(image, tmp_path / "cases", "no_such_case")
    assert not ok and reason.startswith("could not run") and figures == {}


def test_logic_bench_without_rtl_does_not_run(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "qs_regs.sv").unlink()
    run = subprocess.run([sys.executable, str(LOGIC_BENCH), "--rtl", str(rtl), "--build",
                          str(tmp_path / "bench"), "--cases", "r12_preset"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "failures =" not in run.stdout and "unknown_outputs" not in run.stdout


# the logic bench's dithered cases

def test_words_between_and_modulator_words():
    run = SimpleNamespace(trace=SimpleNamespace(div_time_s=[1.0, 2.0, 3.0, 4.0, 5.0, 6.0],
                                                div_ratio=[22, 22, 20, 22, 24, 22]))
    assert logic_cases.words_between(run, 2.0, 6.0) == [3, 2, 3, 4]
    assert logic_cases.words_between(run, 0.0) == [3, 3, 2, 3, 4, 3]
    assert logic_cases.modulator_words([3, 3, 2, 3, 4], 3) == ([2, 3, 4], 2)
    late = [3] * (logic_cases.WORD_EDGES + 1) + [2, 3]
    assert logic_cases.modulator_words(late, 3) == (None, logic_cases.WORD_EDGES + 1)
    assert logic_cases.modulator_words([3, 3, 3], 3) == (None, None)
    assert logic_cases.first_difference([2, 3, 3], [2, 3, 3, 2]) is None
    assert logic_cases.first_difference([2, 3, 2], [2, 3, 3]) == 2
    assert logic_cases.first_difference([3, 3], [2, 3]) == 0


def test_ratio_error_ppm_has_sign_and_size():
    period = 4e-9
    count = round(logic_cases.TAIL_S / period)
    ratio = 21.2
    for error_ppm in (50.0, -200.0):
        cycles = np.arange(count + 10) * ratio * (1 + error_ppm * 1e-6)
        run = SimpleNamespace(trace=SimpleNamespace(output_cycles=list(cycles),
                                                    period_s=period))
        assert logic_cases.ratio_error_ppm(run, ratio) == pytest.approx(error_ppm, abs=1e-6)
    short = SimpleNamespace(trace=SimpleNamespace(output_cycles=[0.0, 21.2], period_s=period))
    with pytest.raises(ValueError):
        logic_cases.ratio_error_ppm(short, ratio)


def test_mode1_record_is_checked(tmp_path, monkeypatch):
    words = logic_cases.mode1_record(2, 39322)
    assert len(words) == 100000 and words[:8] == [2, 3, 3, 3, 2, 2, 3, 3]
    with pytest.raises(ValueError, match="no record"):
        logic_cases.mode1_record(3, 39322)

    record = json.loads(logic_cases.MODE1_RECORD.read_text())
    record["words"][5]["sha256"] = "0" * 64
    garbled = tmp_path / "mode1_record.json"
    garbled.write_text(json.dumps(record))
    shutil.copy(logic_cases.MODE1_RECORD.with_suffix(".py"), tmp_path / "mode1_record.py")
    monkeypatch.setattr(logic_cases, "MODE1_RECORD", garbled)
    with pytest.raises(ValueError, match="no longer gives"):
        logic_cases.mode1_record(2, 39322)


def test_dithered_cases_catch_dither_held_at_zero(tmp_path):
    need_simulator()
    rtl = copy_rtl(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(DITHER_ZERO)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    run = subprocess.run([sys.executable, str(LOGIC_BENCH), "--rtl", str(rtl), "--build",
                          str(tmp_path / "bench"), "--cases", "dithered_5g3", "mode_switches"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    failed = [line for line in lines if line.startswith("case ")]
    assert len(failed) == 2, run.stdout
    assert failed[0].startswith("case dithered_5g3 failed: dithered: k leaves the expected "
                                "sequence at edge ")
    assert failed[1].startswith("case mode_switches failed: leg1_dithered: k leaves the "
                                "expected sequence at edge ")
    assert re.findall(r"^failures = (\d+)$", run.stdout, flags=re.MULTILINE) == ["2"]
