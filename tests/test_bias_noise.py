import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_noise  # noqa: E402
import spice  # noqa: E402

FREQS = np.logspace(3, 9, 61)


def write(path, freqs, density):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(freqs, density)))
    return path


def one_over_f(freqs):
    # 100 nV/rtHz at 1 kHz, falling as 1/f
    return 100e-9 * 1e3 / np.asarray(freqs)


# reading the spectrum

def test_spectrum_is_squared_density(tmp_path):
    path = write(tmp_path / "n.txt", FREQS, one_over_f(FREQS))
    spectrum = bias_noise.read_spectrum(path, per_decade=10)
    assert spectrum["f_hz"] == pytest.approx(list(FREQS), rel=1e-9)
    assert spectrum["rbias_v2_hz"][0] == pytest.approx(1e-14, rel=1e-6, abs=0)
    assert spectrum["rbias_v2_hz"][-1] == pytest.approx(1e-26, rel=1e-6)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(spice.SimError):
        bias_noise.read_spectrum(tmp_path / "none.txt")


def test_empty_spectrum_fails(tmp_path):
    (tmp_path / "n.txt").write_text("")
    with pytest.raises(spice.SimError):
        bias_noise.read_spectrum(tmp_path / "n.txt")


@pytest.mark.parametrize("garble", ["nan", "word", "negative", "falling", "short", "columns"])
def test_garbled_spectrum_fails(tmp_path, garble):
    freqs, density = list(FREQS), list(one_over_f(FREQS))
    path = tmp_path / "n.txt"
    if garble == "nan":
        density[7] = float("nan")
    elif garble == "negative":
        density[7] = -density[7]
    elif garble == "falling":
        freqs[7], freqs[8] = freqs[8], freqs[7]
    elif garble == "short":
        freqs, density = freqs[:-1], density[:-1]
    write(path, freqs, density)
    if garble == "word":
        lines = path.read_text().splitlines()
        lines[7] = " 1.0e4  onoise"
        path.write_text("\n".join(lines) + "\n")
    elif garble == "columns":
        path.write_text("".join(f"{f:.6e} {d:.6e} 0\n" for f, d in zip(freqs, density)))
    with pytest.raises(spice.SimError):
        bias_noise.read_spectrum(path, per_decade=10)


def test_spectrum_over_the_wrong_span_fails(tmp_path):
    freqs = np.logspace(3, 8, 51)
    path = write(tmp_path / "n.txt", freqs, one_over_f(freqs))
    with pytest.raises(spice.SimError):
        bias_noise.read_spectrum(path, per_decade=10)


# density between points

def test_density_between_points_follows_the_slope():
    spectrum = {"f_hz": list(FREQS), "rbias_v2_hz": list(one_over_f(FREQS) ** 2)}
    # 200 kHz is not a grid point; a 1/f density gives 0.5 nV/rtHz there
    assert bias_noise.density_at(spectrum, 200e3) == pytest.approx(0.5e-9, rel=1e-6)
    assert bias_noise.density_at(spectrum, 1e6) == pytest.approx(0.1e-9, rel=1e-6)


def test_density_outside_the_spectrum_fails():
    spectrum = {"f_hz": list(FREQS), "rbias_v2_hz": list(one_over_f(FREQS) ** 2)}
    with pytest.raises(ValueError):
        bias_noise.density_at(spectrum, 2e9)


# operating point

def test_operating_point_is_read():
    log = "Circuit: x\nnoise_op 0.359741 0.411525\nNo. of Data Rows : 61\n"
    assert bias_noise.operating_point(log) == pytest.approx((0.359741, 0.411525))


@pytest.mark.parametrize("log", [
    "Circuit: x\n",
    "noise_op 0.36 0.41\nnoise_op 0.36 0.41\n",
    "noise_op 0.36 nan\n",
    "noise_op 0.36 oops\n",
    # line left near 0 V while the core runs
    "noise_op 0.0046 0.391574\n",
    # core in its zero-current state
    "noise_op 0.36 0.002\n",
    "Note: Transient op started\nNote: Transient op finished successfully\nnoise_op 0.36 0.41\n",
])
def test_a_doubtful_operating_point_fails(log):
    with pytest.raises(spice.SimError):
        bias_noise.operating_point(log)


# deck and names

def test_deck_runs_noise_with_pd_and_preset_low():
    text = bias_noise.deck(0.7, "Nload1 load rbias 0 0 nmos_slvt l=40n nfin=2")
    assert "Vpd pd 0 0\n" in text and "Vpreset preset 0 0\n" in text
    assert "noise v(rbias) Vinput dec 10 1e+03 1e+09" in text
    options = [line for line in text.lower().splitlines() if line.startswith(".options")]
    assert options == [".options sparse"]
    assert ".nodeset" not in text


def test_deck_takes_a_guess_and_options():
    text = bias_noise.deck(0.7, "", {"rbias": 0.36, "xrb.diode": 0.3601}, "trial", " rshunt=1e12")
    assert ".nodeset v(rbias)=0.36000 v(xrb.diode)=0.36010" in text
    assert ".options sparse rshunt=1e12" in text
    assert "wrdata trial.txt onoise_spectrum" in text


@pytest.mark.parametrize("freq, name", [(100e3, "100khz"), (1e6, "1mhz"), (5e6, "5mhz")])
def test_figure_names(freq, name):
    assert bias_noise.label(freq) == name


def test_odd_frequency_has_no_name():
    with pytest.raises(ValueError):
        bias_noise.label(1.5e3)

