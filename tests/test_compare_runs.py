import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import compare_runs  # noqa: E402

ROWS = [
    {"name": "lock_phase", "min": None, "max": 5, "unit": "ps", "stretch": False},
    {"name": "power", "min": None, "max": 12, "unit": "mW", "stretch": False},
    {"name": "band_floor", "min": None, "max": 4.0, "unit": "GHz", "stretch": False},
    {"name": "lock_count", "min": None, "max": 0, "unit": "periods", "stretch": False},
]


def write(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{r},{w},{v},{u},configured\n" for r, w, v, u in rows))
    return path


def judged(lines):
    return {(line["row"], line["corner"]): line["judged"] for line in lines}


@pytest.mark.parametrize("unit, before, after, same", [
    ("mW", 1.655, 1.663, True),     # 0.48 %
    ("mW", 1.655, 1.665, False),    # 0.60 %
    ("mW", 1.665, 1.655, False),    # the other order
    ("ps", 0.531, 0.630, True),     # 0.099 ps
    ("ps", 0.531, 0.641, False),    # 0.11 ps, 21 %
    ("dBc", -107.42, -107.0, True),
    ("dBc", -107.42, -106.8, False),
    ("%", 12.56, 12.98, True),      # 0.42 points, 3.3 %
    ("%", 6.64, 7.20, False),
    ("periods", 0, 0, True),
    ("periods", 0, 1, False),
])
def test_agreement_by_unit(unit, before, after, same):
    assert compare_runs.agrees(unit, before, after) is same


def test_seed_rows_are_judged_by_the_limit(tmp_path):
    before = write(tmp_path, "a.csv", [("band_floor", "ff", 3.78, "GHz"),
                                       ("power", "tt", 1.655, "mW")])
    after = write(tmp_path, "b.csv", [("band_floor", "ff", 3.50, "GHz"),
                                      ("power", "tt", 1.70, "mW")])
    lines = compare_runs.compare(ROWS, compare_runs.read_values(before),
                                 compare_runs.read_values(after))
    assert judged(lines) == {("band_floor", "ff"): "new seeds, met", ("power", "tt"): "moved"}
    after = write(tmp_path, "c.csv", [("band_floor", "ff", 4.01, "GHz"),
                                      ("power", "tt", 1.655, "mW")])
    lines = compare_runs.compare(ROWS, compare_runs.read_values(before),
                                 compare_runs.read_values(after))
    assert judged(lines) == {("band_floor", "ff"): "new seeds, not met", ("power", "tt"): "agrees"}


def test_a_row_missing_from_one_run_is_said(tmp_path):
    before = write(tmp_path, "a.csv", [("lock_phase", "tt", 0.5, "ps"),
                                       ("lock_phase", "ss", 0.6, "ps")])
    after = write(tmp_path, "b.csv", [("lock_phase", "tt", 0.5, "ps")])
    lines = compare_runs.compare(ROWS, compare_runs.read_values(before),
                                 compare_runs.read_values(after))
    assert judged(lines)[("lock_phase", "ss")] == "not in both runs"
    text = compare_runs.page(lines, "run A", "run B", "cmd")
    assert "lock_phase at ss" in text and "Every row agrees" not in text


def test_page_lists_every_line(tmp_path):
    before = write(tmp_path, "a.csv", [("lock_phase", "tt", 0.531, "ps"),
                                       ("lock_count", "tt", 0, "periods")])
    lines = compare_runs.compare(ROWS, compare_runs.read_values(before),
                                 compare_runs.read_values(before))
    text = compare_runs.page(lines, "run A", "run B", "cmd")
    assert text.count("   * - lock_") == 2 and "Every row agrees or is met." in text


@pytest.mark.parametrize("content", [
    "", "row,where,value\nlock_phase,tt,0.5\n", "row,where,value,unit\nlock_phase,tt,x,ps\n",
    "row,where,value,unit\nlock_phase,tt,nan,ps\n",
    "row,where,value,unit\nlock_phase,tt,0.5,ps\nlock_phase,tt,0.6,ps\n",
])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "v.csv"
    path.write_text(content)
    with pytest.raises(ValueError):
        compare_runs.read_values(path)
    with pytest.raises(ValueError):
        compare_runs.read_values(tmp_path / "missing.csv")


def test_limits_file_gives_every_row():
    names = [row["name"] for row in compare_runs.read_limits()]
    assert names[0] == "lock_count" and "reference_spur" in names and len(names) == len(set(names))
