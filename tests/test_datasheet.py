import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402
import rst  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def judged(values_path=CASES / "values.csv"):
    corners, rows = datasheet.read_limits(CASES / "limits.toml")
    values = datasheet.read_values(values_path)
    return {row["name"]: row for row in datasheet.judge_rows(rows, values, corners)}


def write(tmp_path, lines):
    path = tmp_path / "ci_0000000.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def known_lines(drop=()):
    lines = (CASES / "values.csv").read_text().splitlines()[1:]
    return [line for line in lines if not any(line.startswith(prefix) for prefix in drop)]


def test_known_figures_and_margins():
    rows = judged()
    ceiling = rows["band_ceiling"]
    assert ceiling["margins"]["ss"] == pytest.approx(0.449)
    assert ceiling["margins"]["tt"] == pytest.approx(3.5786)
    assert ceiling["least"] == "ss" and ceiling["verdict"] == "met"
    phase = rows["lock_phase"]
    assert phase["margins"]["ss"] == pytest.approx(4.354)
    assert phase["least"] == "ss"
    assert rows["power"]["figures"] == {"tt": 2.4}
    assert rows["power"]["margins"]["tt"] == pytest.approx(9.6)
    spur = rows["fractional_spur"]
    assert spur["verdict"] == "not met at tt, ss, ff"
    assert spur["least"] == "ff" and spur["margins"]["ff"] == pytest.approx(-12.94)


def test_known_table():
    rows = judged()
    lines = datasheet.row_table([rows["band_ceiling"], rows["power"]], ["tt", "ss", "ff"])
    header, body = rst.read_list_tables(lines)[0]
    assert header[-3:] == ["least margin", "judged", "from"]
    assert body[0] == ["``band_ceiling``", "highest frequency of the 8 bands", "at least 7 GHz",
                       "10.5786", "7.449", "14.9528", "0.449 (ss)", "met",
                       "vco bench, schematic"]
    assert body[1][3:8] == ["2.4", "", "", "9.6 (tt)", "met"]


@pytest.mark.parametrize("values, worst", [((7.2, 7.9), "tt"), ((7.9, 7.2), "ss")])
def test_least_margin_in_both_orders(tmp_path, values, worst):
    lines = known_lines(["band_ceiling,tt", "band_ceiling,ss"])
    lines += [f"band_ceiling,tt,{values[0]},GHz,configured",
              f"band_ceiling,ss,{values[1]},GHz,configured"]
    row = judged(write(tmp_path, lines))["band_ceiling"]
    assert row["least"] == worst
    assert row["margins"][worst] == pytest.approx(0.2)


def test_missing_corner_is_not_met(tmp_path):
    rows = judged(write(tmp_path, known_lines(["lock_phase,ff"])))
    assert rows["lock_phase"]["verdict"] == "not in this run at ff"
    table = datasheet.row_table([rows["lock_phase"]], ["tt", "ss", "ff"])
    assert "not in this run" in rst.read_list_tables(table)[0][1][0][5]


def test_missing_row_is_not_met(tmp_path):
    rows = judged(write(tmp_path, known_lines(["power,"])))
    assert rows["power"]["verdict"] == "not in this run"
    assert rows["power"]["least"] is None


def test_value_outside_the_limit(tmp_path):
    lines = known_lines(["lock_phase,tt"]) + ["lock_phase,tt,5.2,ps,configured"]
    row = judged(write(tmp_path, lines))["lock_phase"]
    assert row["verdict"] == "not met at tt"
    assert row["margins"]["tt"] == pytest.approx(-0.2)


@pytest.mark.parametrize("lines", [
    ["lock_phase,tt,fast,ps,configured"],
    ["lock_phase,tt,0.5,ps,configured", "lock_phase,tt,0.6,ps,configured"],
    ["lock_phase,tt,nan,ps,configured"],
])
def test_garbled_csv_fails(tmp_path, lines):
    with pytest.raises(datasheet.DatasheetError):
        judged(write(tmp_path, lines))


def test_csv_without_columns_fails(tmp_path):
    path = tmp_path / "ci_0000000.csv"
    path.write_text("row;where;value\nlock_phase;tt;0.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


@pytest.mark.parametrize("line", ["lock_speed,tt,1,ps,configured",
                                  "power,ss,2.0,mW,configured"])
def test_row_or_corner_outside_the_specification_fails(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        judged(write(tmp_path, known_lines() + [line]))


def test_run_named_by_its_file():
    assert "7f80e25" in datasheet.run_name(Path("doc/runs/ci_7f80e25.csv"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_name(Path("values.csv"))


def test_missing_table_fails(tmp_path):
    page = tmp_path / "wireload.rst"
    text = (ROOT / "doc" / "wireload.rst").read_text()
    start = text.index("Layout tolerance of the ring")
    page.write_text(text[:start] + "Layout tolerance of the ring\n"
                    + "-" * 28 + "\n\nNo table.\n" + text[text.index("Coupling and supply"):])
    with pytest.raises(datasheet.DatasheetError, match="band_floor"):
        datasheet.wireload(page)


def test_garbled_list_table_fails():
    with pytest.raises(ValueError):
        rst.read_list_tables([".. list-table::", "   :header-rows: 1", "", "   * - a",
                              "     - b", "   * - c", ""])


def test_power_section_without_a_split_says_so():
    rows = judged()
    text = "\n".join(datasheet.power(list(rows.values()), "a run", None))
    assert "not measured" in text and "qs_pump" in text


def test_committed_datasheet_is_current():
    makefile = (ROOT / "Makefile").read_text()
    found = re.search(r"^DATASHEET_RUN \?= (\S+)$", makefile, re.MULTILINE)
    assert found, "the Makefile names no DATASHEET_RUN"
    built = datasheet.build(ROOT / found.group(1))
    assert (ROOT / "doc" / "datasheet.rst").read_text() == built


def test_mos_capacitor_leakage_from_the_cells(tmp_path):
    leakage = tmp_path / "moscap.json"
    leakage.write_text(json.dumps({"run": "made up", "corners": [
        {"corner": "tt", "flavour": "rvt", "leakage_pa_per_ff": 0.93, "bias_v": 0.35},
        {"corner": "ss", "flavour": "rvt", "leakage_pa_per_ff": 2.65, "bias_v": 0.35}]}))
    lines = datasheet.exclusions(ROOT / "doc" / "wireload.rst", ROOT / "circuits" / "qs_filter.sp",
                                 ROOT / "circuits" / "qs_ringbias.sp", {}, leakage)
    tables = rst.read_list_tables(lines)
    header, rows = next(table for table in tables if table[0][0] == "corner")
    # 12 pF at 0.93 pA/fF through 10 Mohm, and 240 pF against 60 uA over 4 ns
    assert rows[0] == ["tt", "0.93 to 0.93", "rvt", "11", "112", "0.22", "15"]
    assert rows[1][0] == "ss" and rows[1][4] == "318"


def test_no_html_without_docutils(tmp_path, monkeypatch):
    page = tmp_path / "datasheet.rst"
    page.write_text("Title\n=====\n\nText.\n")
    monkeypatch.setitem(sys.modules, "docutils", None)
    monkeypatch.setitem(sys.modules, "docutils.core", None)
    assert datasheet.html(page, tmp_path / "html") is False
    assert not (tmp_path / "html").exists()


def test_mos_leakage_takes_each_corner_worst_flavour(tmp_path):
    entries = [{"corner": corner, "flavour": flavour, "leakage_pa_per_ff": value, "bias_v": 0.35}
               for corner, values in (("tt", (0.3, 1.2)), ("ss", (3.3, 1.0)))
               for flavour, value in zip(("rvt", "slvt"), values)]
    path = tmp_path / "moscap.json"
    path.write_text(json.dumps({"run": "made up", "corners": entries}))
    leakage = datasheet.read_moscap(path)
    assert [(c["corner"], c["flavour"], c["worst"], c["least"]) for c in leakage["corners"]] \
        == [("tt", "slvt", 1.2, 0.3), ("ss", "rvt", 3.3, 1.0)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_moscap(tmp_path / "none.json")
