"""Tests of the fractional jitter and spur figures."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

import vco  # noqa: E402
from model import mash, smallsignal  # noqa: E402
from model import quantization as q  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from synthetic import linear_blocks  # noqa: E402

FS = 250e6
CASES = ROOT / "tests" / "cases"
SYNTHETIC = Blocks.from_dict(linear_blocks())
BAND, TRIM = 3, 16


def tone(amplitude, cycles_per_record, length, drift=0.0, phase=0.3):
    n = np.arange(length)
    return amplitude * np.cos(2 * np.pi * cycles_per_record * n / length + phase) + drift * n


def plant(corner):
    return Blocks.from_dict(json.loads((CASES / f"plant_{corner}.json").read_text()))


# tone levels

@pytest.mark.parametrize("amplitude", [0.01, 0.2])
def test_coherent_tone_reads_exactly(amplitude):
    length = 4096
    f, s, enbw = q.phase_psd(tone(amplitude, 37, length), FS, period=length)
    dbc, offset = q.spur_dbc(f, s, enbw)
    assert enbw == 1.0
    assert dbc == pytest.approx(20 * math.log10(amplitude / 2), abs=0.01)
    assert offset == pytest.approx(37 * FS / length)


@pytest.mark.parametrize("bins", [123.0, 123.25, 123.5, 123.81])
def test_flat_top_tone_between_bins(bins):
    amplitude = 0.05
    f, s, enbw = q.phase_psd(tone(amplitude, bins, 8000, drift=1e-4), FS)
    dbc, offset = q.spur_dbc(f, s, enbw)
    expected = 20 * math.log10(amplitude / 2)
    assert enbw == pytest.approx(3.77, abs=0.05)
    assert dbc == pytest.approx(expected, abs=0.5)
    assert abs(offset - bins * FS / 8000) <= FS / 8000


def test_tone_level_doubles_by_six_db():
    length = 2048
    f, s, enbw = q.phase_psd(tone(0.01, 11, length), FS, period=length)
    low, _ = q.spur_dbc(f, s, enbw)
    f, s, enbw = q.phase_psd(tone(0.02, 11, length), FS, period=length)
    high, _ = q.spur_dbc(f, s, enbw)
    assert high - low == pytest.approx(6.02, abs=0.05)
    assert abs(low - 20 * math.log10(0.02 / 2)) > 5


def test_largest_of_two_tones():
    length = 4096
    for first, second in ((0.01, 0.03), (0.03, 0.01)):
        phase = tone(first, 50, length) + tone(second, 400, length)
        f, s, enbw = q.phase_psd(phase, FS, period=length)
        dbc, offset = q.spur_dbc(f, s, enbw)
        assert dbc == pytest.approx(20 * math.log10(0.03 / 2), abs=0.01)
        assert offset == pytest.approx((50 if first > second else 400) * FS / length)


def test_spur_band_limits():
    length = 4096
    phase = tone(0.03, 50, length) + tone(0.01, 400, length)
    f, s, enbw = q.phase_psd(phase, FS, period=length)
    dbc, offset = q.spur_dbc(f, s, enbw, f_lo_hz=10e6)
    assert offset == pytest.approx(400 * FS / length)
    assert dbc == pytest.approx(20 * math.log10(0.01 / 2), abs=0.01)


# integrated jitter

def white(sigma, length, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, length)


@pytest.mark.parametrize("period", [1 << 16, None])
def test_white_phase_integrates_to_its_share(period):
    sigma = 0.01
    f, s, _ = q.phase_psd(white(sigma, 1 << 16), FS, period=period)
    total, _ = q.integrated_phase_rad2(f, s, 10e3, 100e6)
    assert total == pytest.approx(2 * sigma ** 2 * (100e6 - 10e3) / FS, rel=0.03)


def test_jitter_of_white_phase():
    sigma, f_out = 0.01, 5.3e9
    f, s, _ = q.phase_psd(white(sigma, 1 << 16), FS, period=1 << 16)
    jitter = q.quantization_jitter_s(f, s, f_out, 10e3, 100e6)
    expected = sigma * math.sqrt(2 * (100e6 - 10e3) / FS) / (2 * math.pi * f_out)
    assert jitter.rms_s == pytest.approx(expected, rel=0.02)
    assert jitter.lines_s < 0.1 * jitter.rms_s
    assert jitter.rest_s ** 2 + jitter.lines_s ** 2 == pytest.approx(jitter.rms_s ** 2)


def test_jitter_band_halves_with_half_the_band():
    f, s, _ = q.phase_psd(white(0.01, 1 << 16), FS, period=1 << 16)
    full = q.quantization_jitter_s(f, s, 5e9, 10e3, 120e6).rms_s
    half = q.quantization_jitter_s(f, s, 5e9, 10e3, 60e6).rms_s
    assert (half / full) ** 2 == pytest.approx(0.5, rel=0.03)


def test_lines_are_counted_apart():
    length = 1 << 15
    phase = white(1e-4, length) + tone(0.01, 300, length)
    f, s, _ = q.phase_psd(phase, FS, period=length)
    jitter = q.quantization_jitter_s(f, s, 5e9)
    line = 0.01 / math.sqrt(2) / (2 * math.pi * 5e9)
    assert jitter.lines_s == pytest.approx(line, rel=0.01)
    assert jitter.rest_s < 0.1 * line


def test_lines_outside_the_band_are_left_out():
    length = 1 << 17
    df = FS / length
    below, inside, above = round(5e3 / df), round(1e6 / df), round(110e6 / df)
    phase = tone(0.1, below, length) + tone(0.001, inside, length) + tone(0.1, above, length)
    f, s, _ = q.phase_psd(phase, FS, period=length)
    jitter = q.quantization_jitter_s(f, s, 5e9, 10e3, 100e6)
    assert jitter.rms_s == pytest.approx(0.001 / math.sqrt(2) / (2 * math.pi * 5e9), rel=1e-3)


def test_swapped_limits_fail():
    f, s, _ = q.phase_psd(white(0.01, 1 << 16), FS, period=1 << 16)
    with pytest.raises(ValueError, match="not a band"):
        q.quantization_jitter_s(f, s, 5e9, 100e6, 10e3)


def test_band_above_nyquist_fails():
    f, s, _ = q.phase_psd(white(0.01, 1 << 16), FS, period=1 << 16)
    with pytest.raises(ValueError, match="above"):
        q.quantization_jitter_s(f, s, 5e9, 10e3, 200e6)


def test_short_record_cannot_reach_ten_kilohertz():
    f, s, _ = q.phase_psd(white(0.01, 20000), FS, period=20000)
    with pytest.raises(ValueError, match="resolution"):
        q.quantization_jitter_s(f, s, 5e9)


# garbled input

def test_nan_phase_fails():
    phase = white(0.01, 4096)
    phase[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        q.phase_psd(phase, FS)


def test_too_short_a_record_fails():
    with pytest.raises(ValueError, match="too short"):
        q.phase_psd(white(0.01, 8), FS)


@pytest.mark.parametrize("garble", ["nan", "negative", "uneven", "no_dc", "length"])
def test_garbled_psd_fails(garble):
    f, s, enbw = q.phase_psd(white(0.01, 1 << 15), FS, period=1 << 15)
    if garble == "nan":
        s[10] = np.nan
    elif garble == "negative":
        s[10] = -1.0
    elif garble == "uneven":
        f[10] += 0.3 * (f[1] - f[0])
    elif garble == "no_dc":
        f = f + f[1]
    else:
        s = s[:-1]
    with pytest.raises(ValueError):
        q.quantization_jitter_s(f, s, 5e9)
    with pytest.raises(ValueError):
        q.spur_dbc(f, s, enbw)


def test_spur_needs_a_noise_bandwidth():
    f, s, _ = q.phase_psd(tone(0.01, 5, 256), FS, period=256)
    with pytest.raises(ValueError, match="noise bandwidth"):
        q.spur_dbc(f, s, 0.5)


def test_empty_spectrum_has_no_spur():
    f = np.arange(129) * FS / 256
    with pytest.raises(ValueError, match="no line"):
        q.spur_dbc(f, np.zeros(129), 1.0)


# worst over words

def spur(name, dbc):
    return q.Spur(name, 2, 1, BAND, TRIM, dbc, 1e6, 4096, 2000, 0.1)


def test_worst_in_both_orders():
    low, high = spur("low", -40.0), spur("high", -25.0)
    assert q.worst([low, high]) is high
    assert q.worst([high, low]) is high


def test_worst_refuses_an_undecided_level():
    with pytest.raises(ValueError, match="not finite"):
        q.worst([spur("one", -30.0), spur("two", math.nan)])
    with pytest.raises(ValueError):
        q.worst([])


def test_worst_fractional_spur_in_both_orders():
    words = [q.Word("half", 3, 32768), q.Word("sixteenth", 3, 4096)]
    top, spurs = q.worst_fractional_spur(SYNTHETIC, BAND, TRIM, words)
    again, spurs_reversed = q.worst_fractional_spur(SYNTHETIC, BAND, TRIM, words[::-1])
    assert top.name == again.name == "sixteenth"
    assert top.dbc == again.dbc
    assert [s.name for s in spurs] == ["half", "sixteenth"]
    assert {s.name: s.dbc for s in spurs} == {s.name: s.dbc for s in spurs_reversed}
    half = spurs[0]
    assert half.offset_hz == pytest.approx(FS / 4)
    assert top.offset_hz == pytest.approx(FS / 32)
    assert top.dbc > half.dbc


# model runs

def predicted_lines(blocks, band, trim, k_int, frac, length):
    """Output phase lines of a linear loop: the divider's phase sum_i (N_i - N) through H."""
    ratio = mash.ratio(k_int, frac)
    ratios = 16 + 2 * np.array(mash.k_sequence(k_int, frac, length))
    divider = np.concatenate(([0.0], np.cumsum(ratios - ratio)))[:length]
    amplitude = 2 * np.abs(np.fft.rfft(divider - divider.mean())) / length
    f = np.fft.rfftfreq(length, 1 / blocks.fref_hz)
    gain = smallsignal.open_loop(blocks, band, trim, ratio)
    return f[1:], 2 * np.pi * amplitude[1:] * smallsignal.closed_loop(gain, f[1:])


def test_output_phase_of_a_linear_loop():
    f, s, figures = q.output_phase(SYNTHETIC, BAND, TRIM, 3, 256, cycles=2048)
    assert figures["period_cycles"] == 512
    assert figures["analysed_cycles"] == 2048
    assert figures["window"].startswith("rectangular")
    assert abs(figures["period_slip_rad"]) < q.PERIODIC_TOL_RAD

    dbc, offset = q.spur_dbc(f, s, figures["enbw_bins"])
    f_lines, lines = predicted_lines(SYNTHETIC, BAND, TRIM, 3, 256, 2048)
    peak = int(np.argmax(lines))
    assert offset == pytest.approx(f_lines[peak])
    assert dbc == pytest.approx(20 * math.log10(lines[peak] / 2), abs=0.5)


def test_record_rounds_up_to_whole_periods():
    _, _, figures = q.output_phase(SYNTHETIC, BAND, TRIM, 3, 4096, cycles=100, settle=1000)
    assert figures["period_cycles"] == 32
    assert figures["analysed_cycles"] == 128
    assert figures["resolution_hz"] == pytest.approx(FS / 128)


def test_unsettled_run_fails():
    with pytest.raises(ValueError, match="not settled"):
        q.output_phase(SYNTHETIC, BAND, TRIM, 3, 256, cycles=512, settle=0)


def test_integer_word_has_no_fractional_spur():
    with pytest.raises(ValueError, match="integer word"):
        q.output_phase(SYNTHETIC, BAND, TRIM, 3, 0)


def test_bad_cycle_counts_fail():
    with pytest.raises(ValueError, match="cycles"):
        q.output_phase(SYNTHETIC, BAND, TRIM, 3, 256, cycles=8)
    with pytest.raises(ValueError, match="settle"):
        q.output_phase(SYNTHETIC, BAND, TRIM, 3, 256, settle=-1)


# words, bands and pump

@pytest.mark.parametrize("frac, period", [(32768, 4), (4096, 32), (256, 512), (39322, 65536),
                                          (1, 131072)])
def test_modulator_period(frac, period):
    assert q.modulator_period(2, frac) == period
    words = mash.k_sequence(2, frac, 2 * period)
    assert words[:period] == words[period:]


@pytest.mark.parametrize("corner, band", [("tt", 4), ("ss", 6), ("ff", 1)])
def test_kept_band_of_five_point_three(corner, band):
    assert q.kept_band(plant(corner), 2, 39322) == band


@pytest.mark.parametrize("word", q.DEFAULT_WORDS + (q.Word("near_6.0", 4, 3),))
def test_kept_band_as_the_bench_finds_it(word):
    blocks = plant("ss")
    target = mash.ratio(word.k_int, word.frac) * blocks.fref_hz
    centres = {band: blocks.band_curve(band).at(blocks.preset.voltage_v) for band in range(8)}
    assert q.kept_band(blocks, word.k_int, word.frac) == vco.kept_band(centres, target)
    assert q.trim_ratio(word.k_int, word.frac) * blocks.fref_hz == vco.trim_point(target)


def test_matched_pump_takes_the_mean():
    blocks = plant("tt")
    before = blocks.up_current(11, 0.2)
    matched = q.matched_pump(blocks)
    for v in (0.2, 0.3, 0.45):
        up, dn = blocks.up_current(11, v), blocks.dn_current(11, v)
        assert up != pytest.approx(dn, rel=1e-3)
        assert matched.up_current(11, v) == pytest.approx(0.5 * (up + dn))
        assert matched.dn_current(11, v) == pytest.approx(0.5 * (up + dn))
    assert blocks.up_current(11, 0.2) == before


# line detector

def dithered_floor(length, seed=5, level=1e-4):
    """Phase of white noise through a first-order high-pass, like shaped quantization."""
    generator = np.random.default_rng(seed)
    white = generator.normal(0.0, level, length + 1)
    return np.diff(white)


def detector_record(amplitude, bins, length=32768, seed=5):
    phase = dithered_floor(length, seed)
    if amplitude:
        phase = phase + tone(amplitude, bins, length)
    return q.phase_psd(phase, FS)


@pytest.mark.parametrize("where", ["lowest", "top"])
def test_detector_reads_a_tone_in_a_dithered_floor(where):
    length = 32768
    df = FS / length
    bins = math.ceil(q.DITHER_LOW_HZ / df) + 0.3 if where == "lowest" else length / 2 - 1.6
    amplitude = 2e-3
    f, s, enbw = detector_record(amplitude, bins, length)
    found = q.find_lines(f, s, enbw)
    assert len(found.lines) == 1
    dbc, offset = found.lines[0]
    assert dbc == pytest.approx(20 * math.log10(amplitude / 2), abs=0.5)
    assert abs(offset - bins * df) <= 1.5 * df
    assert found.floor_dbc < dbc - q.DITHER_LINE_DB


def test_detector_finds_no_line_in_the_floor_alone():
    for seed in (1, 2, 3):
        f, s, enbw = detector_record(0.0, 0, seed=seed)
        found = q.find_lines(f, s, enbw)
        assert found.lines == ()
        assert math.isfinite(found.floor_dbc)


def margin_amplitude(bins, margin_db, length=32768):
    """Amplitude of a tone whose peak bin stands margin_db over the floor's median there."""
    f, s, enbw = detector_record(0.0, 0, length)
    from scipy.ndimage import median_filter
    median = median_filter(s, size=2 * q.LINE_HALF_WIDTH + 1, mode="reflect")
    index = int(round(bins))
    df = f[1] - f[0]
    power = median[index] * 10 ** (margin_db / 10) * df * enbw
    return math.sqrt(2 * power)


def test_tone_under_the_margin_is_not_a_line():
    bins = 5000.0
    below = margin_amplitude(bins, q.DITHER_LINE_DB - 3)
    f, s, enbw = detector_record(below, bins)
    assert q.find_lines(f, s, enbw).lines == ()

    above = margin_amplitude(bins, q.DITHER_LINE_DB + 3)
    f, s, enbw = detector_record(above, bins)
    found = q.find_lines(f, s, enbw)
    # 18 dB over the floor, the noise in its bin can move the reading by a dB or so
    assert len(found.lines) == 1
    assert found.lines[0][0] == pytest.approx(20 * math.log10(above / 2), abs=2.0)


def test_detector_level_scale():
    # twice the amplitude reads 6 dB up, so a factor of two in the scale can't pass
    levels = []
    for amplitude in (1e-3, 2e-3):
        f, s, enbw = detector_record(amplitude, 3000.4)
        levels.append(q.find_lines(f, s, enbw).lines[0][0])
    assert levels[1] - levels[0] == pytest.approx(6.02, abs=0.1)
    assert levels[0] == pytest.approx(20 * math.log10(1e-3 / 2), abs=0.5)


def test_detector_orders_lines_and_refuses_bad_input():
    phase = dithered_floor(32768) + tone(1e-3, 3000.4, 32768) + tone(4e-3, 9000.2, 32768)
    f, s, enbw = q.phase_psd(phase, FS)
    found = q.find_lines(f, s, enbw)
    assert [round(line[1] / (FS / 32768)) for line in found.lines] == [9000, 3000]
    phase = dithered_floor(32768) + tone(4e-3, 3000.4, 32768) + tone(1e-3, 9000.2, 32768)
    f, s, enbw = q.phase_psd(phase, FS)
    assert [round(line[1] / (FS / 32768)) for line in q.find_lines(f, s, enbw).lines] \
        == [3000, 9000]
    with pytest.raises(ValueError):
        q.find_lines(f, s, 0.5)
    with pytest.raises(ValueError):
        q.find_lines(f, s[:-1], enbw)
    with pytest.raises(ValueError):
        q.find_lines(f, s, enbw, f_lo_hz=2e8, f_hi_hz=1e8)


# dithered mode in the model

@pytest.mark.parametrize("frac", [0x6000, 0x1000])
def test_dithered_model_has_no_line_above_the_plan_budget(frac):
    blocks = plant("tt")
    band = q.kept_band(blocks, 2, frac)
    trim = q.calibrated_trim(blocks, band, 2, frac)
    spur = q._spur_of(blocks, band, trim, q.Word("short", 2, frac, q.DITHER_CYCLES, True),
                      1000)
    assert spur.dither
    assert spur.lines == 0 or spur.line_dbc <= -50.0
    plain = q._spur_of(blocks, band, trim, q.Word("short", 2, frac), 1000)
    assert plain.dbc > -25.0


def test_dithered_record_is_fixed_length_with_flat_top():
    _, _, figures = q.output_phase(SYNTHETIC, BAND, TRIM, 3, 4096, cycles=1000, settle=500,
                                   dither=True)
    assert figures["analysed_cycles"] == 1000
    assert figures["window"] == "flat-top"
    assert figures["period_cycles"] is None


# pre-scan

@pytest.mark.parametrize("frac", [1, 0x6000, 39322, 0xFFFF, 12345])
def test_plain_offsets_match_the_modulator(frac):
    offsets = q.plain_offsets(frac)
    assert len(offsets) == q.modulator_period(2, frac)
    _, expected, _ = mash.run(2, frac, len(offsets))
    assert list(offsets) == expected


def test_linear_line_agrees_with_the_model():
    blocks = plant("tt")
    band = q.kept_band(blocks, 2, 0x6000)
    trim = q.calibrated_trim(blocks, band, 2, 0x6000)
    linear, offset = q.linear_worst_line(blocks, band, trim, 2, 0x6000)
    model = q._spur_of(blocks, band, trim, q.Word("3/8", 2, 0x6000), 2000)
    assert offset == pytest.approx(model.offset_hz)
    assert linear == pytest.approx(model.dbc, abs=0.5)


def test_prescan_takes_each_fraction_once_worst_first():
    blocks = plant("tt")
    words, levels, scanned, _ = q.prescan(blocks, k_ints=(1, 3), denominator=8, count=3)
    assert scanned == 2 * 21
    assert len({word.frac for word in words}) == 3
    assert [level[0] for level in levels] == sorted((level[0] for level in levels),
                                                    reverse=True)
    assert words[0].frac == 0x6000
    # a fraction of period 8 still gets a record that the model can take
    assert all(word.cycles >= max(q.SPUR_CYCLES, q.modulator_period(word.k_int, word.frac))
               for word in words)
    assert 0x4000 in {word.frac for word in words}
    excluded, _, _, _ = q.prescan(blocks, k_ints=(1, 3), denominator=8, count=3,
                                  exclude=[(1, 0x6000), (3, 0x6000)])
    assert 0x6000 not in {word.frac for word in excluded}
