import json
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import planted  # noqa: E402
import wireload  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wireload"
LIMITS = (ROOT / "signoff" / "quollsynth.limits.toml").read_text()
ROWS = {row.name: row for row in wireload.limit_rows(LIMITS)}
FLOOR = ROWS["band_floor"]
CEILING = ROWS["band_ceiling"]
EDGE = ROWS["divider_edge"]


# rows

def test_rows_come_from_the_limits_file():
    assert FLOOR.figure == "vco.low_ghz" and FLOOR.maximum == 4.0 and FLOOR.minimum is None
    assert CEILING.minimum == 7.0 and CEILING.maximum is None
    assert FLOOR.corners == ("tt", "ss", "ff")
    assert ROWS["lock_typical_phase"].corners == ("tt",)
    assert ROWS["jitter_fractional_stretch"].stretch
    assert {row.bench for row in ROWS.values()} == {"loop", "spur", "model", "vco", "divider"}
    assert "logic_bench" not in ROWS and "flow_setup" not in ROWS


def test_rows_refuse_a_row_without_limits_or_with_an_unknown_corner():
    corners = '[[corner]]\nname = "tt"\n'
    with pytest.raises(wireload.StudyError):
        wireload.limit_rows(corners + '[[spec]]\nname = "a"\nfigure = "vco.x"\n')
    with pytest.raises(wireload.StudyError):
        wireload.limit_rows(corners + '[[spec]]\nname = "a"\nfigure = "vco.x"\nmax = 1\n'
                            'corners = ["nokit"]\n')


# margins

def test_margin_of_a_max_row_shrinks_as_the_figure_rises():
    # 0.074 ps to 0.174 ps against at most 2 ps: margin 1.926 to 1.826
    move, percent = wireload.margin_move(EDGE, 0.074, 0.174)
    assert move == pytest.approx(-0.1)
    assert percent == pytest.approx(-100 * 0.1 / 1.926)
    assert wireload.margin_move(EDGE, 0.174, 0.074)[0] == pytest.approx(0.1)


def test_margin_of_a_min_row_shrinks_as_the_figure_falls():
    # 7.351 GHz to 7.2 GHz against at least 7.0 GHz: margin 0.351 to 0.2
    move, percent = wireload.margin_move(CEILING, 7.351, 7.2)
    assert move == pytest.approx(-0.151)
    assert percent == pytest.approx(-100 * 0.151 / 0.351)
    assert wireload.margin_move(CEILING, 7.2, 7.351)[0] == pytest.approx(0.151)
    assert wireload.margin(CEILING, 6.9) == pytest.approx(-0.1)
    assert wireload.margin(FLOOR, 4.1) == pytest.approx(-0.1)


def test_margin_without_room_has_no_percent():
    count = ROWS["divide_ratio"]
    assert wireload.margin_move(count, 0.0, 0.0) == (0.0, None)
    assert wireload.margin_move(count, 0.0, 2.0) == (-2.0, None)


def test_margin_of_a_row_with_both_limits_takes_the_nearer():
    both = wireload.Row("both", "vco.x", "V", 1.0, 3.0, ("tt",))
    assert wireload.margin(both, 1.5) == pytest.approx(0.5)
    assert wireload.margin(both, 2.8) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        wireload.margin(both, math.nan)


def test_worst_in_both_orders():
    assert wireload.worst(FLOOR, [3.2, 3.9]) == 3.9
    assert wireload.worst(FLOOR, [3.9, 3.2]) == 3.9
    assert wireload.worst(CEILING, [7.4, 7.1]) == 7.1
    assert wireload.worst(CEILING, [7.1, 7.4]) == 7.1
    with pytest.raises(ValueError):
        wireload.worst(FLOOR, [])


def test_table_judges_the_doubled_figure_and_shows_a_failure():
    base = {("band_ceiling", "ss"): 7.351, ("band_ceiling", "tt"): 10.3}
    doubled = {("band_ceiling", "ss"): 6.95, ("band_ceiling", "tt"): "run failed: timed out"}
    table = wireload.study_table([CEILING], ("tt", "ss"), base, doubled)
    by_corner = {entry["corner"]: entry for entry in table}
    assert by_corner["ss"]["verdict"] == "missed"
    assert by_corner["ss"]["move"] == pytest.approx(-0.401)
    assert by_corner["tt"]["verdict"] == "failed: run failed: timed out"
    assert by_corner["tt"]["move"] is None
    assert [entry["corner"] for entry in table] == ["tt", "ss"]


# signoff sim output

def sim_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return (folder / "stdout.txt").read_text(), folder


def test_figures_of_a_bench_log():
    text = "start\nerrors = 0\nedge_pp_ps=0.074\nearly periods [16, 24], expected [16, 24]\n" \
           "edge_pp_ps = 1.5e-1\n"
    assert wireload.bench_figures(text) == {"errors": [0.0], "edge_pp_ps": [0.074, 0.15]}


@pytest.mark.parametrize("line", ["edge_pp_ps = nan", "edge_pp_ps = 0.0.7", "errors = none",
                                  "edge_pp_ps = 1e999", "edge_pp_ps ="])
def test_a_garbled_figure_line_fails(line):
    with pytest.raises(wireload.StudyError):
        wireload.bench_figures(f"errors = 0\n{line}\n")


def test_sim_outcome_of_a_doubled_divider_run(tmp_path):
    stdout, folder = sim_case(tmp_path, "sim_divider_tt")
    outcome = wireload.sim_outcome(stdout, folder, "divider", "tt", 0.3e-15)
    assert outcome["rows"]["divider_edge"]["status"].startswith("met")
    value = wireload.row_value(EDGE, outcome)
    assert value == outcome["figures"]["edge_pp_ps"][-1]
    assert wireload.row_value(ROWS["divide_ratio"], outcome) == 0.0


def test_sim_outcome_refuses_another_point(tmp_path):
    stdout, folder = sim_case(tmp_path, "sim_divider_tt")
    with pytest.raises(wireload.StudyError):
        wireload.sim_outcome(stdout, folder, "divider", "ss", 0.3e-15)
    with pytest.raises(wireload.StudyError):
        wireload.sim_outcome(stdout, folder, "divider", "tt", None)
    with pytest.raises(wireload.StudyError):
        wireload.sim_outcome(stdout, folder, "divider", "tt", 0.15e-15)


def test_a_missing_or_misread_figure_fails(tmp_path):
    stdout, folder = sim_case(tmp_path, "sim_divider_tt")
    log = next(folder.glob("spec/divider/*/command.log"))
    text = log.read_text()
    log.write_text("\n".join(line for line in text.splitlines()
                             if not line.startswith("edge_pp_ps")) + "\n")
    outcome = wireload.sim_outcome(stdout, folder, "divider", "tt", 0.3e-15)
    with pytest.raises(wireload.StudyError):
        wireload.row_value(EDGE, outcome)

    # a log that disagrees with the figure that signoff judged
    log.write_text(text.replace("edge_pp_ps = ", "edge_pp_ps = 1"))
    outcome = wireload.sim_outcome(stdout, folder, "divider", "tt", 0.3e-15)
    with pytest.raises(wireload.StudyError):
        wireload.row_value(EDGE, outcome)

    log.write_text(text + "edge_pp_ps = garbled\n")
    with pytest.raises(wireload.StudyError):
        wireload.sim_outcome(stdout, folder, "divider", "tt", 0.3e-15)

    log.unlink()
    with pytest.raises(wireload.StudyError):
        wireload.sim_outcome(stdout, folder, "divider", "tt", 0.3e-15)


def test_a_failed_run_is_a_failure_of_every_row(tmp_path):
    stdout = ("divider tt cwire=3e-16: the command of bench divider had not finished after "
              "10 minutes; see build/x/command.log\n"
              "row divide_ratio, not measured: 1 of 1 runs gave no value: timed out\n")
    outcome = wireload.sim_outcome(stdout, tmp_path, "divider", "tt", 0.3e-15)
    assert "had not finished" in outcome["failed"]
    with pytest.raises(wireload.StudyError, match="run failed"):
        wireload.row_value(EDGE, outcome)
    table = wireload.study_table([EDGE], ("tt",), {("divider_edge", "tt"): 0.074},
                                 wireload.study_values([EDGE], [dict(outcome, bench="divider",
                                                       corner="tt", cwire=0.3e-15)], 0.3e-15))
    assert table[0]["verdict"].startswith("failed: run failed")
    error = wireload.sim_outcome("SIGNOFF ERROR: there is no bench x\n", tmp_path, "x", "tt",
                                 None)
    assert error["failed"].startswith("SIGNOFF ERROR")


def test_sim_command_doubles_cwire_as_given():
    command = wireload.sim_command("vco", "ss", 0.3e-15, Path("build/h5/x"))
    assert command[:4] == ["signoff", "sim", "signoff/quollsynth.toml", "vco"]
    assert command[command.index("--at") + 1] == "cwire=0.3e-15"
    assert "--at" not in wireload.sim_command("vco", "ss", None, Path("build/h5/x"))


# baseline from a whole run's report

def report_case(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASES / "report", folder)
    root = tmp_path / "root"
    for path in ("circuits/qs_vco.sp", "signoff/quollsynth.toml"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text("* fixture circuit\n")
    return folder / "report.json", root


REPORT_ROWS = [ROWS[name] for name in ("band_floor", "band_ceiling", "divider_edge", "power",
                                       "jitter_integer")]


def test_report_gives_each_corner(tmp_path):
    report, root = report_case(tmp_path)
    found = wireload.report_baseline(report, REPORT_ROWS, wireload.CORNERS, root)
    assert found[("band_floor", "ff")] == 3.8264
    assert found[("band_floor", "ss")] == 1.5223
    assert found[("band_ceiling", "ss")] == 7.351
    assert found[("divider_edge", "tt")] == 0.074
    assert found[("power", "tt")] == 1.655 and ("power", "ss") not in found
    assert "no line 'jitter_integer_ps" in found[("jitter_integer", "ss")]


def test_report_of_other_circuits_fails(tmp_path):
    report, root = report_case(tmp_path)
    (root / "circuits" / "qs_vco.sp").write_text("* another circuit\n")
    with pytest.raises(wireload.StudyError, match="qs_vco"):
        wireload.report_baseline(report, REPORT_ROWS, wireload.CORNERS, root)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("divider_edge,ss,0.122", "divider_edge,ss,0.1x2"),
    lambda text: text.replace("band_floor,ss,1.5223,GHz,schematic\n", ""),
    lambda text: text.replace("band_floor,ss,", "band_floor,ss cwire=3e-16,"),
    lambda text: text.replace("row,where", "row;where"),
    lambda text: text.replace("3.8264", "3.9264"),
])
def test_a_garbled_or_incomplete_values_table_fails(tmp_path, change):
    report, root = report_case(tmp_path)
    table = report.parent / "spec" / "values.csv"
    table.write_text(change(table.read_text()))
    with pytest.raises(wireload.StudyError):
        wireload.report_baseline(report, REPORT_ROWS, wireload.CORNERS, root)


def test_a_report_without_the_row_or_its_table_fails(tmp_path):
    report, root = report_case(tmp_path)
    with pytest.raises(wireload.StudyError, match="no row phase_margin"):
        wireload.report_baseline(report, REPORT_ROWS + [ROWS["phase_margin"]],
                                 wireload.CORNERS, root)
    data = json.loads(report.read_text())
    data["not_run"] = ["spec"]
    report.write_text(json.dumps(data))
    with pytest.raises(wireload.StudyError):
        wireload.report_baseline(report, REPORT_ROWS, wireload.CORNERS, root)
    (report.parent / "spec" / "values.csv").unlink()
    with pytest.raises(wireload.StudyError):
        wireload.report_baseline(report, REPORT_ROWS, wireload.CORNERS, None)


# layout tolerance

def synthetic_ring(capacitance, delay_per_farad=1.0e-3 / 1e-15 * 1e-12):
    """A three-stage ring whose stage delay goes as its node capacitance."""
    return 1 / (2 * 3 * delay_per_farad * capacitance)


def test_node_capacitance_of_a_synthetic_ring():
    node, added = 180e-15, 5e-15
    found = wireload.node_capacitance(synthetic_ring(node), synthetic_ring(node + added), added)
    assert found == pytest.approx(node, rel=1e-9)
    twice = wireload.node_capacitance(synthetic_ring(2 * node), synthetic_ring(2 * node + added),
                                      added)
    assert twice / found == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ValueError):
        wireload.node_capacitance(synthetic_ring(node + added), synthetic_ring(node), added)
    with pytest.raises(ValueError):
        wireload.node_capacitance(6e9, math.nan, added)


def test_loaded_ring_adds_a_capacitor_on_each_node_inside_the_ring():
    text = ".subckt qs_buffer vdd vss in out\nR1 in out 1k\n.ends qs_buffer\n" \
           ".subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc\nC1 n1 vss 1f\nC2 n2 vss 1f\n" \
           "C3 osc vss 1f\n.ends qs_vco\n"
    loaded = wireload.loaded_ring(text, 12e-15)
    lines = loaded.splitlines()
    inside = lines[lines.index(".subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc"):
                   lines.index(".ends qs_vco")]
    assert "Clayout_osc osc vss 1.200000e-14" in inside
    assert sum(line.startswith("Clayout_") for line in inside) == 3
    assert sum(line.startswith("Clayout_") for line in lines) == 3
    assert wireload.loaded_ring(text, 0.0) == text
    with pytest.raises(ValueError):
        wireload.loaded_ring(text.replace("qs_vco", "qs_other"), 12e-15)
    with pytest.raises(ValueError):
        wireload.loaded_ring(text.replace("C2 n2", "C2 n9"), 12e-15)


RING = (".subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc\nCfix1 n1 vss 36f\n"
        "Cfix2 n2 vss 36f\nCfix3 osc vss 36f\n.ends qs_vco\n")


def reserve_error(module, monkeypatch, folder):
    """Largest error of the added capacitance against its share of a ring node of 27 fF of
    devices and 36 fF of deck capacitor, as a fraction of the right figure."""
    node = 63e-15

    def run_band(folder, band, voltages, name, text=None, **options):
        layout = sum(float(value) for value in
                     re.findall(r"^Clayout_osc osc vss (\S+)$", text, re.MULTILINE))
        return [synthetic_ring(node + layout)] * len(voltages), [1e-3] * len(voltages)

    monkeypatch.setattr(module.vco, "run_band", run_band)
    added = module.reserve(module.measured_node(folder, RING, {}, 0.3, 0.4446))
    return max(abs(added[pct] / (pct / 100 * node) - 1) for pct in module.LOADS_PCT if pct)


def test_reserve_is_a_share_of_the_node_with_its_devices(monkeypatch, tmp_path):
    assert reserve_error(wireload, monkeypatch, tmp_path) < 1e-6
    added = wireload.reserve(62e-15, (0.0, 30.0, 50.0))
    assert added == pytest.approx({0.0: 0.0, 30.0: 18.6e-15, 50.0: 31e-15})
    with pytest.raises(ValueError):
        wireload.reserve(math.nan)
    with pytest.raises(ValueError):
        wireload.reserve(62e-15, (30.0, -10.0))


def test_reserve_on_the_deck_capacitors_alone_fails(monkeypatch, tmp_path):
    module = planted.patched_module("benches/wireload.py", "tolerance_deck_base.patch", tmp_path,
                                    "wireload_copy")
    # 36 fF of 63 fF: every load comes out 43 % short
    assert reserve_error(module, monkeypatch, tmp_path) == pytest.approx(27 / 63, rel=1e-3)


def test_first_failure_is_interpolated():
    loads = [0, 10, 25, 50]
    assert wireload.first_failure(loads, [1.0, 0.5, -0.25, -1.0]) == pytest.approx(20.0)
    assert wireload.first_failure(loads, [1.0, 0.8, 0.5, 0.1]) is None
    assert wireload.first_failure(loads, [-0.1, -0.2, -0.3, -0.4]) == 0.0
    with pytest.raises(ValueError):
        wireload.first_failure([0, 10], [1.0])


# coupling

def test_spur_of_a_known_ripple():
    # 30 GHz/V and 22.26 uV: 667.8 kHz of deviation, beta = 2.671e-3 at 250 MHz, each
    # sideband beta / 2
    assert wireload.fm_spur_dbc(30e9, 22.26e-6) == pytest.approx(
        20 * math.log10(30e9 * 22.26e-6 / 500e6), abs=1e-9)
    assert wireload.fm_spur_dbc(30e9, 22.26e-6) == pytest.approx(-57.49, abs=0.01)
    assert wireload.fm_spur_dbc(30e9, 44.52e-6) - wireload.fm_spur_dbc(30e9, 22.26e-6) == \
        pytest.approx(20 * math.log10(2), abs=1e-9)
    assert wireload.fm_spur_dbc(-1.3e9, 1e-3) == pytest.approx(wireload.fm_spur_dbc(1.3e9, 1e-3))
    with pytest.raises(ValueError):
        wireload.fm_spur_dbc(30e9, 0.0)


def test_ring_bias_filter_is_read_from_the_cell():
    text = ".subckt qs_ringbias vdd vss pd preset pbias rbias\nRfilt diode rbias {500k*rscale}\n" \
           "Cfilt rbias vss {2p*cscale} $ corner\nNx a b c d nmos_rvt\n.ends qs_ringbias\n"
    assert wireload.ring_bias_filter(text) == ["Rfilt {500k*rscale}", "Cfilt {2p*cscale}"]
    with pytest.raises(wireload.StudyError):
        wireload.ring_bias_filter(text.replace("rbias vss", "other vss").replace(
            "diode rbias", "diode other"))


# circuits

def test_snapshot_holds_every_cell_and_says_where_each_came_from(tmp_path):
    file, circuits = wireload.snapshot(tmp_path, "HEAD", ["qs_filter"])
    text = file.read_text().lower()
    for cell in wireload.spice.LEAF_CELLS:
        assert text.count(f".subckt {cell} ") == 1
    assert circuits["cells"]["qs_vco"]["from"] == f"commit {circuits['commit']}"
    assert circuits["cells"]["qs_filter"]["from"].startswith("working tree")
    assert wireload.circuits_text(circuits).startswith(f"circuits of commit {circuits['commit']}")
    with pytest.raises(wireload.StudyError):
        wireload.snapshot(tmp_path, "HEAD", ["qs_nokit"])


# page

def test_page_needs_every_part_and_its_run(tmp_path):
    with pytest.raises(wireload.StudyError, match="study"):
        wireload.page(tmp_path)
    wireload.save(tmp_path, "study", {"part": "study", "run": {"command": "x", "date": "y"}})
    with pytest.raises(wireload.StudyError, match="does not name its run"):
        wireload.load(tmp_path, "study")


def test_page_lists_a_failed_run_and_the_tolerated_load(tmp_path):
    run = {"command": "python3 benches/wireload.py x", "commit": "abc1234", "date": "today"}
    circuits = {"commit": "abc1234",
                "cells": {"qs_vco": {"from": "commit abc1234", "sha256": "1" * 64},
                          "qs_ringbias": {"from": "working tree, uncommitted", "sha256": "2" * 64}}}
    table = wireload.study_table([EDGE], ("tt",), {("divider_edge", "tt"): 0.074},
                                 {("divider_edge", "tt"): "run failed: timed out"})
    wireload.save(tmp_path, "study", {
        "part": "study", "run": run, "changed": [], "baseline": "runs", "benches": ["divider"],
        "corners": ["tt"], "table": table,
        "runs": [{"bench": "divider", "corner": "tt", "cwire": 0.3e-15, "failed": "timed out",
                  "cpu_s": 600.0}]})
    rows = [FLOOR, CEILING, ROWS["band_overlap"]]
    figures = {str(pct): {"low_ghz": 1.5 / (1 + pct / 100), "high_ghz": 7.4 / (1 + pct / 100),
                          "overlap_pct": 41.0, "low_nominal_ghz": 1.4 / (1 + pct / 100),
                          "high_nominal_ghz": 7.8 / (1 + pct / 100),
                          "added_ff": pct / 100 * 62.0}
               for pct in wireload.LOADS_PCT}
    wireload.save(tmp_path, "tolerance", {
        "part": "tolerance", "run": run, "circuits": circuits,
        "rows": [row.__dict__ for row in rows],
        "results": [{"corner": "ss", "figures": figures, "node_ff": 62.0,
                     "pump_window_v": [0.199, 0.445], "window_v": [0.20, 0.445],
                     "cpu_s": 60.0}],
        "limits": [{"corner": "ss", "row": "band_floor", "fails_at_pct": None},
                   {"corner": "ss", "row": "band_ceiling", "fails_at_pct": 5.7},
                   {"corner": "ss", "row": "band_overlap", "fails_at_pct": None}]})
    wireload.save(tmp_path, "coupling", {
        "part": "coupling", "run": run, "circuits": circuits, "ring_bias": ["Cfilt {2p*cscale}"],
        "results": [{"corner": "tt", "failed": "no operating point"}]})
    text = wireload.page(tmp_path)
    assert text.startswith(".. Generated by benches/wireload.py")
    assert "failed: run failed: timed out" in text
    assert "- divider at tt, 0.30 fF: timed out" in text
    assert "fails at +5.7 %" in text and "about 5.7 % more capacitance" in text
    assert "failed: no operating point" in text
    assert "circuits of commit abc1234, except qs_ringbias (working tree, uncommitted" in text
    assert "At ss the band ends are read at 0.200 and 0.445 V." in text
    assert "This run covers ss only. ``make wireload`` also runs ff" in text
    assert "     - 0.199 to 0.445\n     - 0.200 to 0.445" in text

    tolerance = wireload.load(tmp_path, "tolerance")
    del tolerance["results"][0]["window_v"]
    with pytest.raises(wireload.StudyError, match="band window"):
        wireload.tolerance_section(tolerance)


PAGE = """.. Generated

Wire-load study
===============

Intro.

Wire load doubled
-----------------

Old study.

Layout tolerance of the ring
----------------------------

Old tolerance.

Coupling and supply ripple
--------------------------

Old coupling.
"""


def test_replace_section_keeps_the_other_sections():
    new = ["Layout tolerance of the ring", "----------------------------", "", "New.", ""]
    text = wireload.replace_section(PAGE, new)
    assert text == PAGE.replace("Old tolerance.", "New.")
    last = ["Coupling and supply ripple", "--------------------------", "", "Newer.", ""]
    assert wireload.replace_section(PAGE, last) == PAGE.replace("Old coupling.", "Newer.")
    with pytest.raises(wireload.StudyError):
        wireload.replace_section(PAGE.replace("Layout tolerance", "Tolerance"), new)


def test_tolerance_seeds_run_at_the_band_window_ends(monkeypatch, tmp_path):
    points = []
    monkeypatch.setattr(wireload.vco, "single_point", lambda folder, band, volts, name, text,
                        *rest: points.append((band, volts, text.count("Clayout_"))) or 1e9)
    text = ".subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc\nNa n1 osc vss vss nmos_rvt\n" \
           "Nb n2 n1 vss vss nmos_rvt\nNc osc n2 vss vss nmos_rvt\n.ends qs_vco\n"
    wireload.seed_ends(tmp_path / "load10", 2, text, {}, 1.4e9, lambda band: 1e-15,
                       (0.20, 0.445))
    assert points == [(0, 0.20, 3), (wireload.vco.BANDS - 1, 0.445, 3)]


def test_merged_study_takes_the_second_run_of_a_bench():
    first = {"part": "study", "run": {"command": "a", "commit": "c", "date": "d"},
             "changed": [], "baseline": "b", "benches": ["loop", "model"],
             "corners": ["tt"],
             "runs": [{"bench": "loop", "corner": "tt"}, {"bench": "model", "corner": "tt",
                                                           "failed": "garbled"}],
             "table": [{"row": "lock_phase", "verdict": "met"},
                       {"row": "phase_margin", "verdict": "failed: garbled"}]}
    second = {"part": "study", "run": {"command": "again", "commit": "e", "date": "f"},
              "changed": [], "benches": ["model"], "corners": ["tt"],
              "runs": [{"bench": "model", "corner": "tt"}],
              "table": [{"row": "phase_margin", "verdict": "met"}]}
    merged = wireload.merged_study(first, second)
    assert [entry["verdict"] for entry in merged["table"]] == ["met", "met"]
    assert [run.get("failed") for run in merged["runs"]] == [None, None]
    assert merged["rerun"]["run"]["command"] == "again"
    with pytest.raises(wireload.StudyError):
        wireload.merged_study(first, dict(second, corners=["ss"]))
    with pytest.raises(wireload.StudyError):
        wireload.merged_study(first, dict(second, benches=["spur"]))
