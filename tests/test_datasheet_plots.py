import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_plots as plots  # noqa: E402


def test_plant_bands_read():
    bands, window, _ = plots.plant_bands(ROOT / "tests" / "cases" / "plant_tt.json")
    assert len(bands) == 8 and window[0] < window[1]
    assert all(np.all(np.diff(freqs) > 0) for _, freqs in bands)


def test_plant_with_a_band_missing_fails(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "plant_tt.json").read_text())
    data["bands"] = data["bands"][:7]
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(plots.PlotError):
        plots.plant_bands(path)


def test_window_from_the_bench_log(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("preset_v = 0.3346\nwindow_low_v = 0.1677\nwindow_high_v = 0.5224\n")
    assert plots.bench_window(log) == (0.1677, 0.5224)
    log.write_text("window_low_v = 0.1677\n")
    with pytest.raises(plots.PlotError):
        plots.bench_window(log)


def test_deck_points():
    deck = ROOT / "tests" / "cases" / "datasheet" / "band3.sp"
    volts, stop = plots.deck_points(deck)
    assert volts == [0.2, 0.275, 0.35, 0.425, 0.5] and stop == pytest.approx(2e-9)


def square(t, period, delay, vdd=0.7):
    return np.where(((t - delay) % period) < period / 2, vdd, 0.0)


@pytest.mark.parametrize("late", [12e-12, -12e-12])
def test_settling_phase_error_sign(tmp_path, late):
    t = np.arange(0, 60e-9, 1e-12)
    ref = square(t, 4e-9, 1e-9)
    div = square(t, 4e-9, 1e-9 + late)
    vctrl = np.full_like(t, 0.38)
    columns = [t, ref, t, div, t, vctrl, t, np.zeros_like(t)]
    np.savetxt(tmp_path / "settle.txt", np.column_stack(columns))
    _, _, times, errors = plots.settling(tmp_path, 0.7)
    assert len(times) >= 13
    assert np.allclose(errors, late, atol=1.5e-12)


def test_settling_without_its_file_fails(tmp_path):
    with pytest.raises(Exception):
        plots.settling(tmp_path, 0.7)
