import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import divider  # noqa: E402
import loop_noise  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402


def irregular_times(start, stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.4e-12, 1.6e-12, 4000)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# slew rate

@pytest.mark.parametrize("rate", [40e9, -25e9])
def test_slew_of_a_ramp(rate):
    t = irregular_times(0.0, 100e-12)
    v = 0.35 + rate * (t - 50e-12)
    assert loop_noise.slew_rate(t, v, 0.35, 50e-12) == pytest.approx(rate, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_of_a_smooth_edge(sign):
    vdd, tau, middle = 0.7, 8e-12, 61.3e-12
    t = irregular_times(0.0, 150e-12)
    v = vdd / 2 * (1 + np.tanh(sign * (t - middle) / tau))
    slope = loop_noise.slew_rate(t, v, vdd / 2, middle)
    assert slope == pytest.approx(sign * vdd / (2 * tau), rel=0.01)


def test_slew_refuses_a_time_without_a_crossing():
    t = np.linspace(0, 100e-12, 101)
    v = 0.35 + 40e9 * (t - 50e-12)
    with pytest.raises(ValueError):
        loop_noise.slew_rate(t, v, 0.35, 20e-12)
    with pytest.raises(ValueError):
        loop_noise.slew_rate(t, np.where(t > 60e-12, np.nan, v), 0.35, 50e-12)
    with pytest.raises(ValueError):
        loop_noise.slew_rate(t[::-1], v, 0.35, 50e-12)


# spectra

def test_grid_of_the_budget():
    f = loop_noise.grid(loop_noise.SPECTRUM_HZ)
    assert len(f) == 61
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e9)
    assert f[10] == pytest.approx(1e4)


@pytest.mark.parametrize("power", [0.0, -1.0, -2.0, 1.0])
def test_power_law_integral_is_exact_on_power_laws(power):
    f = np.logspace(3, 7, 9)
    psd = 1e-12 * (f / 1e3) ** power
    if power == -1.0:
        exact = 1e-12 * 1e3 * np.log(1e4)
    else:
        exact = 1e-12 * 1e3 / (power + 1) * ((1e4) ** (power + 1) - 1)
    assert loop_noise.power_law_integral(f, psd) == pytest.approx(exact, rel=1e-9)


def test_band_of_a_single_pole():
    level, pole = 2e-14, 3e9
    f = loop_noise.grid(loop_noise.GATE_SPECTRUM_HZ)
    psd = level / (1 + (f / pole) ** 2)
    variance, cutoff, plateau = loop_noise.band_integral(f, psd)
    assert plateau == pytest.approx(level, rel=1e-6)
    assert cutoff == pytest.approx(pole * np.sqrt(99), rel=0.01)
    exact = level * pole * (np.arctan(cutoff / pole) - np.arctan(f[0] / pole))
    assert variance == pytest.approx(exact, rel=0.01)
    half, _ = loop_noise.fall_frequency(f, psd, 0, level / 2)
    assert half == pytest.approx(pole, rel=0.01)


def test_band_with_flicker_below_the_plateau():
    level, corner, pole = 1e-14, 1e6, 5e9
    f = loop_noise.grid(loop_noise.GATE_SPECTRUM_HZ)
    psd = level * (1 + corner / f) / (1 + (f / pole) ** 2)
    variance, cutoff, plateau = loop_noise.band_integral(f, psd)
    assert plateau == pytest.approx(level, rel=0.01)
    assert cutoff == pytest.approx(pole * np.sqrt(99), rel=0.02)
    fine = np.logspace(3, np.log10(cutoff), 200001)
    exact = np.trapezoid(level * (1 + corner / fine) / (1 + (fine / pole) ** 2), fine)
    assert variance == pytest.approx(exact, rel=0.01)


def test_band_needs_a_plateau_and_a_fall():
    f = loop_noise.grid((1e3, 1e9))
    with pytest.raises(ValueError):
        loop_noise.band_integral(f, np.full(len(f), 1e-14))
    with pytest.raises(ValueError):
        loop_noise.band_integral(f, 1e-6 / f ** 2)
    psd = 1e-14 / (1 + (f / 1e6) ** 2)
    for bad in (np.where(f > 1e5, 0.0, psd), np.where(f > 1e5, np.nan, psd)):
        with pytest.raises(ValueError):
            loop_noise.band_integral(f, bad)


def write_spectrum(path, f, density):
    path.write_text("".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(f, density)))


def test_spectrum_file_gives_squared_density(tmp_path):
    f = loop_noise.grid(loop_noise.SPECTRUM_HZ)
    density = 1e-11 * (1 + 1e5 / f) ** 0.5
    write_spectrum(tmp_path / "noise.dat", f, density)
    psd = loop_noise.read_spectrum(tmp_path / "noise.dat", f)
    assert psd == pytest.approx(density ** 2, rel=1e-9)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    f = loop_noise.grid(loop_noise.SPECTRUM_HZ)
    with pytest.raises(spice.SimError):
        loop_noise.read_spectrum(tmp_path / "absent.dat", f)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(spice.SimError):
        loop_noise.read_spectrum(tmp_path / "empty.dat", f)
    (tmp_path / "text.dat").write_text("Error: no such vector onoise_spectrum\n")
    with pytest.raises(spice.SimError):
        loop_noise.read_spectrum(tmp_path / "text.dat", f)
    write_spectrum(tmp_path / "short.dat", f[:-1], np.full(len(f) - 1, 1e-11))
    with pytest.raises(spice.SimError):
        loop_noise.read_spectrum(tmp_path / "short.dat", f)
    write_spectrum(tmp_path / "zero.dat", f, np.where(f > 1e6, 0.0, 1e-11))
    with pytest.raises(spice.SimError):
        loop_noise.read_spectrum(tmp_path / "zero.dat", f)
    (tmp_path / "three.dat").write_text("".join(f"{a:e} 1e-11 2e-11\n" for a in f))
    with pytest.raises(spice.SimError):
        loop_noise.read_spectrum(tmp_path / "three.dat", f)


def test_value_at_a_grid_point_only():
    f = loop_noise.grid(loop_noise.SPECTRUM_HZ)
    values = np.arange(len(f), dtype=float)
    assert loop_noise.value_at(f, values, 1e6) == 30.0
    with pytest.raises(ValueError):
        loop_noise.value_at(f, values, 1.1e6)


# duty and sums

def test_duty_of_a_known_overlap():
    t = np.linspace(0, 400e-12, 4001)
    up = np.interp(t, [0, 100e-12, 105e-12, 160e-12, 165e-12, 1], [0, 0, 0.7, 0.7, 0, 0])
    dn = np.interp(t, [0, 110e-12, 115e-12, 170e-12, 175e-12, 1], [0, 0, 0.7, 0.7, 0, 0])
    reset = blocks.overlap_width(t, up, dn, 0.35)
    assert reset == pytest.approx(50e-12, rel=1e-3, abs=0)
    assert loop_noise.pump_duty(reset) == pytest.approx(50e-12 / 4e-9, rel=1e-3)


@pytest.mark.parametrize("reset", [0.0, -5e-12, 2.5e-9, float("nan")])
def test_duty_refuses_impossible_pulses(reset):
    with pytest.raises(ValueError):
        loop_noise.pump_duty(reset)


def test_path_sum_and_white_density():
    assert loop_noise.path_sigma([3e-13, 4e-13]) == pytest.approx(5e-13, rel=1e-9, abs=0)
    assert loop_noise.path_sigma([4e-13, 3e-13]) == pytest.approx(5e-13, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        loop_noise.path_sigma([3e-13, -4e-13])
    with pytest.raises(ValueError):
        loop_noise.path_sigma([])
    assert loop_noise.white_time_psd(5e-13) == pytest.approx(2 * 25e-26 / 250e6)


# edge chain

def steps(t, times, edges):
    waves = {}
    for (name, when), edge in zip(times.items(), edges):
        rising = 0.7 / (1 + np.exp(-(t - when) / 3e-12))
        waves[name] = rising if edge == "rise" else 0.7 - rising
    return waves


def test_chain_walks_back_from_the_last_edge():
    t = np.linspace(0, 1e-9, 10001)
    path = (loop_noise.Gate("a", "a", "in", "fall"), loop_noise.Gate("b", "b", "a", "rise"),
            loop_noise.Gate("c", "c", "b", "fall"))
    times = {"a": 400e-12, "b": 415e-12, "c": 431e-12}
    waves = steps(t, times, ("fall", "rise", "fall"))
    found = loop_noise.chain_times(t, waves, path, 0.35, 431e-12)
    assert found == pytest.approx([400e-12, 415e-12, 431e-12], abs=0.05e-12)


def test_chain_refuses_a_swapped_edge():
    t = np.linspace(0, 1e-9, 10001)
    path = (loop_noise.Gate("a", "a", "in", "rise"), loop_noise.Gate("b", "b", "a", "rise"))
    waves = steps(t, {"a": 400e-12, "b": 415e-12}, ("fall", "rise"))
    with pytest.raises(ValueError):
        loop_noise.chain_times(t, waves, path, 0.35, 415e-12)


# netlists

NESTED = """
.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Cy y vss {cwire}
.ends
.subckt pair vdd vss a y
X1 vdd vss a m inv
X2 vdd vss m y inv $ second stage
.ends
Vdd vdd 0 {vdd}
Xtop vdd 0 in out pair
.control
tran 1p 1n
.endc
"""


def test_flatten_names_nets_as_ngspice_does():
    elements = loop_noise.flatten(NESTED)
    names = {element.name: element for element in elements}
    assert names["xtop.x1.np"].nets == ("xtop.m", "in", "vdd", "vdd")
    assert names["xtop.x2.nn"].nets == ("out", "xtop.m", "0", "0")
    assert names["xtop.x1.cy"].nets == ("xtop.m", "0")
    assert names["vdd"].kind == "v"
    assert names["xtop.x2.nn"].rest == "nmos_lvt l=20n nfin=2"


@pytest.mark.parametrize("text", [
    NESTED.replace("Xtop vdd 0 in out pair", "Xtop vdd 0 in out triple"),
    NESTED.replace("Xtop vdd 0 in out pair", "Xtop vdd 0 in pair"),
    NESTED.replace(".ends\n.subckt pair", ".subckt pair"),
])
def test_flatten_refuses_broken_hierarchy(text):
    with pytest.raises(ValueError):
        loop_noise.flatten(text)


STACK = """
Vdd vdd 0 {vdd}
Vin a 0 0
Vb b 0 0
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn1 y a x vss nmos_lvt l=20n nfin=2
Nn2 x b 0 0 nmos_lvt l=20n nfin=2
Npass z vdd y 0 nmos_lvt l=20n nfin=2
Nload w z vdd vdd pmos_lvt l=20n nfin=2
Cy y 0 1f
"""


def test_stage_holds_everything_but_its_own_nets():
    elements = loop_noise.flatten(STACK.replace("x vss", "x 0"))
    gate = loop_noise.Gate("y", "y", "a", "fall", ("x", "z"))
    chosen, held = loop_noise.stage(elements, gate)
    assert sorted(element.name for element in chosen) == ["cy", "nload", "nn1", "nn2", "np",
                                                          "npass"]
    assert held == ["a", "b", "vdd", "w"]
    deck = loop_noise.probe_deck(chosen, held, gate, {"a": 0.3, "b": 0.7, "vdd": 0.7, "w": 0.1},
                                 0.7, "probe")
    assert "Vin a 0 dc 0.300000 ac 1" in deck
    assert "noise v(y) Vin dec 10 1000 1e+13" in deck


@pytest.mark.parametrize("inner", [("x",), ("z",), ()])
def test_stage_refuses_an_unlisted_follower(inner):
    elements = loop_noise.flatten(STACK.replace("x vss", "x 0"))
    with pytest.raises(ValueError):
        loop_noise.stage(elements, loop_noise.Gate("y", "y", "a", "fall", inner))


def test_stage_refuses_an_input_that_does_not_reach():
    elements = loop_noise.flatten(STACK.replace("x vss", "x 0"))
    with pytest.raises(ValueError):
        loop_noise.stage(elements, loop_noise.Gate("y", "y", "w", "fall", ("x", "z")))


def test_paths_fit_the_circuits():
    circuit = blocks.before_control(blocks.detector_deck([0.0, 0.0]))
    elements = loop_noise.flatten(spice.netlist(pump.CELLS) + "\n" + circuit)
    nets = loop_noise.needed_nets(elements, loop_noise.UP_PATH + loop_noise.DN_PATH)
    assert "xpump.ps" in nets and "xpfd.qub" in nets
    circuit = divider.deck(6e9, 2e-3, 5e-9, divider.constant_word(0, 0.7), "v(div)", 0.7)
    elements = loop_noise.flatten(spice.netlist(divider.CELLS) + "\n" + circuit)
    nets = loop_noise.needed_nets(elements, loop_noise.DIVIDER_PATH)
    assert "xdiv.xd1.ckb" in nets and "xdiv.xres.rmb" in nets
