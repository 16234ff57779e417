import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tables"))
import analysis  # noqa: E402
import build_tables  # noqa: E402

THERMAL_VOLTAGE = 1.380649e-23 * 300.0 / 1.602176634e-19


def subthreshold(n=1.3, current_at_zero=1e-12):
    vgs = np.linspace(0.0, 0.3, 61)
    return vgs, current_at_zero * np.exp(vgs / (n * THERMAL_VOLTAGE))


# Derivatives

def test_gm_over_id_of_exponential_is_one_over_n_vt():
    vgs, current = subthreshold(n=1.3)
    expected = 1 / (1.3 * THERMAL_VOLTAGE)
    assert analysis.log_slope(vgs, current) == pytest.approx(np.full_like(vgs, expected), rel=1e-9)


def test_gm_over_id_tells_slopes_apart():
    vgs, steep = subthreshold(n=1.0)
    _, shallow = subthreshold(n=2.0)
    ratio = analysis.log_slope(vgs, steep) / analysis.log_slope(vgs, shallow)
    assert ratio == pytest.approx(np.full_like(vgs, 2.0), rel=1e-9)


def test_slope_of_square_law_interior_is_exact():
    vgs = np.linspace(0.3, 0.7, 41)
    current = 2e-4 * (vgs - 0.25) ** 2
    gm = analysis.slope(vgs, current)
    assert gm[1:-1] == pytest.approx(4e-4 * (vgs[1:-1] - 0.25), rel=1e-9)


def test_slope_sign_follows_curve():
    x = np.linspace(0, 1, 11)
    assert np.all(analysis.slope(x, -3 * x) == pytest.approx(-3.0))


@pytest.mark.parametrize("x, y", [
    ([0.0, 0.1, 0.2], [1.0, 0.0, 2.0]),
    ([0.0, 0.1, 0.2], [1.0, -1.0, 2.0]),
    ([0.0, 0.2, 0.1], [1.0, 2.0, 3.0]),
    ([0.0, 0.1, 0.2], [1.0, float("nan"), 3.0]),
    ([0.0, 0.1], [1.0, 2.0]),
    ([0.0, 0.1, 0.2], [1.0, 2.0]),
])
def test_log_slope_refuses_bad_curves(x, y):
    with pytest.raises(ValueError):
        analysis.log_slope(x, y)


# Lookups

def test_rising_tail_skips_leakage_dip():
    current = np.array([5e-11, 3e-11, 2e-11, 4e-11, 1e-10, 1e-9])
    assert analysis.rising_tail(current) == 2


def test_lookup_log_is_exact_for_log_linear_curve():
    density = np.logspace(-3, 2, 26)
    value = 4.0 - 2.5 * np.log(density)
    assert analysis.lookup_log(5.0, density, value) == pytest.approx(4.0 - 2.5 * math.log(5.0),
                                                                      rel=1e-12)


def test_lookup_of_exponential_gives_gm_over_id_at_density():
    vgs, current = subthreshold(n=1.5)
    density = current / 2 * 1e6
    start = analysis.rising_tail(density)
    gm_over_id = analysis.log_slope(vgs, current)
    value = analysis.lookup_log(1e-3, density[start:], gm_over_id[start:])
    assert value == pytest.approx(1 / (1.5 * THERMAL_VOLTAGE), rel=1e-9)
    target = analysis.lookup_log(1e-3, density[start:], vgs[start:])
    assert target == pytest.approx(1.5 * THERMAL_VOLTAGE * math.log(2e-9 / 1e-12), rel=1e-3)


def test_lookup_log_log_is_exact_for_power_law():
    density = np.logspace(-2, 2, 9)
    assert analysis.lookup_log(7.0, density, 3.0 * density ** 0.5, log_y=True) == pytest.approx(
        3.0 * 7.0 ** 0.5, rel=1e-12)
    with pytest.raises(ValueError):
        analysis.lookup_log(7.0, density, density - 1.0, log_y=True)


@pytest.mark.parametrize("query", [0.5e-3, 2e3])
def test_lookup_log_refuses_extrapolation(query):
    density = np.logspace(-3, 3, 7)
    with pytest.raises(ValueError):
        analysis.lookup_log(query, density, density)


def test_lookup_refuses_falling_axis():
    with pytest.raises(ValueError):
        analysis.lookup(1.5, [3.0, 2.0, 1.0], [1.0, 2.0, 3.0])


def test_lookup_linear_inverse():
    loads = np.array([0.0, 0.5, 1.0, 2.0])
    delay = 7.0 + 6.0 * loads
    assert analysis.lookup(10.0, delay, loads) == pytest.approx(0.5)


# Edge timing

def ramp(t, start, duration, vdd, edge):
    fraction = np.clip((t - start) / duration, 0.0, 1.0)
    return vdd * (fraction if edge == "rise" else 1.0 - fraction)


def test_crossing_of_known_ramp():
    t = np.linspace(0, 100e-12, 101)
    v = ramp(t, 20e-12, 40e-12, 0.7, "rise")
    assert analysis.crossings(t, v, 0.35, "rise") == pytest.approx([40e-12], abs=1e-18)
    assert len(analysis.crossings(t, v, 0.35, "fall")) == 0


def test_edge_timing_of_known_ramps():
    t = np.linspace(0, 400e-12, 4001)
    vdd = 0.7
    v_in = ramp(t, 90e-12, 20e-12, vdd, "fall") + ramp(t, 290e-12, 20e-12, vdd, "rise")
    v_out = ramp(t, 105e-12, 20e-12, vdd, "rise") + ramp(t, 300e-12, 40e-12, vdd, "fall") - vdd

    delay, slew = analysis.edge_timing(t, v_in, v_out, vdd, "rise", 0, 200e-12)
    assert delay == pytest.approx(15e-12, abs=1e-16)
    assert slew == pytest.approx(12e-12, abs=1e-16)

    delay, slew = analysis.edge_timing(t, v_in, v_out, vdd, "fall", 200e-12, 400e-12)
    assert delay == pytest.approx(20e-12, abs=1e-16)
    assert slew == pytest.approx(24e-12, abs=1e-16)


def test_edge_timing_refuses_swapped_edge():
    t = np.linspace(0, 200e-12, 2001)
    v_in = ramp(t, 90e-12, 20e-12, 0.7, "fall")
    v_out = ramp(t, 105e-12, 20e-12, 0.7, "rise")
    with pytest.raises(ValueError):
        analysis.edge_timing(t, v_in, v_out, 0.7, "fall", 0, 200e-12)


def test_crossings_refuse_garbled_input():
    with pytest.raises(ValueError):
        analysis.crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        analysis.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


# Table files

COLUMNS = ["vgs_V", "gm_over_id_per_V"]


def write_sample(path):
    analysis.write_table(path, COLUMNS, [[0.1, 30.0], [0.2, 20.0], [0.3, 10.0]], "test")


def test_table_round_trip(tmp_path):
    path = tmp_path / "sample.csv"
    write_sample(path)
    table = analysis.read_table(path, COLUMNS)
    assert table["gm_over_id_per_V"] == pytest.approx([30.0, 20.0, 10.0])


def test_missing_table_fails(tmp_path):
    with pytest.raises(analysis.TableError):
        analysis.read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[1:],
    lambda lines: lines[:2],
    lambda lines: lines[:3] + ["0.4"],
    lambda lines: lines[:3] + ["0.4,abc"],
    lambda lines: lines[:3] + ["0.4,nan"],
    lambda lines: lines[:3] + ["0.4,5,6"],
    lambda lines: [lines[0], "vgs_V,vgs_V"] + lines[2:],
    lambda lines: [lines[0], "vgs_V,gm_id"] + lines[2:],
])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "sample.csv"
    write_sample(path)
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(analysis.TableError):
        analysis.read_table(path, COLUMNS)


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RuntimeError):
        build_tables.read_wrdata(tmp_path / "absent.dat")
    path = tmp_path / "short.dat"
    path.write_text("time a b\n0 1 2\n1 1\n2 1 2\n")
    with pytest.raises(RuntimeError):
        build_tables.read_wrdata(path)


# Decks

def test_junction_geometry_matches_convention():
    assert build_tables.junction(3) == "asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07"


def test_every_device_has_junction_geometry():
    corner = build_tables.load_corners(["tt"])[0]
    decks = (build_tables.device_deck(corner) + build_tables.device_deck(corner, stacked=True)
             + build_tables.inverter_deck(corner))
    devices = [line for line in decks.splitlines() if line.startswith("N")]
    parts = sum(stack for stacked in (False, True)
                for *_, stack in build_tables.devices(stacked))
    assert parts == 2 * 3 * 2 + 2 * 3 * sum(build_tables.STACKS)
    assert len(devices) == 3 * parts + 2 * 2
    assert all("asej=" in line and "pdej=" in line for line in devices)


def test_corners_come_from_limits():
    corners = {corner["name"]: corner for corner in build_tables.load_corners()}
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ss"]["vdd"] < corners["tt"]["vdd"] < corners["ff"]["vdd"]


def test_stack_deck_chains_the_devices():
    corner = build_tables.load_corners(["tt"])[0]
    deck = build_tables.device_deck(corner, stacked=True)
    lines = [line.split() for line in deck.splitlines() if line.startswith("Nnrvt40x4_mid")]
    assert [line[0] for line in lines] == [f"Nnrvt40x4_mid_{k}" for k in range(1, 5)]
    assert [line[3] for line in lines] == ["0", "m_nrvt40x4_mid_1", "m_nrvt40x4_mid_2",
                                           "m_nrvt40x4_mid_3"]
    assert [line[1] for line in lines] == [line[3] for line in lines[1:]] + ["d_nrvt40x4_mid"]
    assert all(line[2] == "gn" and "l=40n" in line for line in lines)
    assert "dc Vg 0.7 0.15 -0.005" in deck


def test_pdk_root_unset_or_wrong_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        build_tables.pdk_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="does not exist"):
        build_tables.pdk_models()
    with pytest.raises(RuntimeError):
        build_tables.device_deck(build_tables.load_corners(["tt"])[0])


def test_failed_simulation_raises(tmp_path):
    build_tables.spiceinit(tmp_path)
    deck = "* broken deck\nVd d 0 0.35\nN1 d d 0 0 nokit_rvt l=20n nfin=2\n.op\n.end\n"
    with pytest.raises(RuntimeError):
        build_tables.run_ngspice(tmp_path, "broken", deck)


def test_inverter_tables_from_known_edges(tmp_path):
    corner = build_tables.load_corners(["tt"])[0]
    vdd = corner["vdd"]
    t = np.arange(0, 1350e-12, 0.5e-12)
    first = build_tables.EDGE_START + 50e-12
    edge_in = (first, first + build_tables.HALF_PERIOD)
    data = {"time": t}
    for flavour, case, fanout, load in build_tables.inverter_cases():
        load_ff = load if load is not None else 0.17 * fanout
        rise, fall = 7e-12 + 6e-12 * load_ff, 5e-12 + 4e-12 * load_ff
        data[f"a_{flavour}_{case}"] = (ramp(t, edge_in[0] - 10e-12, 20e-12, vdd, "rise")
                                       + ramp(t, edge_in[1] - 10e-12, 20e-12, vdd, "fall") - vdd)
        data[f"y_{flavour}_{case}"] = (ramp(t, edge_in[0] + fall - 20e-12, 40e-12, vdd, "fall")
                                       + ramp(t, edge_in[1] + rise - 10e-12, 20e-12, vdd, "rise"))

    rows = build_tables.inverter_tables(corner, data, tmp_path)

    fanout = analysis.read_table(tmp_path / "tt" / "inverter_rvt_fanout.csv")
    assert fanout["equivalent_load_fF"] == pytest.approx(0.17 * np.arange(1, 9), rel=1e-3)
    assert fanout["rise_delay_ps"][3] == pytest.approx(7 + 6 * 0.68, rel=1e-3)
    assert fanout["fall_delay_ps"][3] == pytest.approx(5 + 4 * 0.68, rel=1e-3)
    assert fanout["rise_slew_ps"] == pytest.approx(np.full(8, 12.0), rel=1e-3)
    assert fanout["fall_slew_ps"] == pytest.approx(np.full(8, 24.0), rel=1e-3)
    load = analysis.read_table(tmp_path / "tt" / "inverter_lvt_load.csv")
    assert load["rise_delay_ps"][-1] == pytest.approx(7 + 6 * 20, rel=1e-3)
    assert rows[0][:2] == ("tt", "inv_rvt")


def test_inverter_tables_refuse_unsettled_output(tmp_path):
    corner = build_tables.load_corners(["tt"])[0]
    t = np.arange(0, 1350e-12, 0.5e-12)
    data = {"time": t}
    for flavour, case, _, _ in build_tables.inverter_cases():
        data[f"a_{flavour}_{case}"] = np.zeros_like(t)
        data[f"y_{flavour}_{case}"] = np.full_like(t, corner["vdd"] / 2)
    with pytest.raises(RuntimeError):
        build_tables.inverter_tables(corner, data, tmp_path)


def synthetic_sweep(corner, n=1.4, model_gm_scale=1.0):
    """Exponential devices with a 1 %/10 mV output slope and a constant 0.1 fF gate."""
    vgs = np.arange(0, corner["vdd"] + 0.0025, 0.005)
    slope = 1 / (n * THERMAL_VOLTAGE)
    current = 100e-6 * np.exp((vgs - corner["vdd"]) * slope)
    data = {"vgs": vgs}
    for kind, flavour, length, stack in [*build_tables.devices(), *build_tables.devices(True)]:
        key = build_tables.device_key(kind, flavour, length, stack)
        data[f"i_{key}_lo"] = current * 0.99
        data[f"i_{key}_mid"] = current
        data[f"i_{key}_hi"] = current * 1.01
        data[f"cgg_{key}"] = np.full_like(vgs, 1e-16)
        data[f"qg_{key}"] = 1e-16 * vgs
        if stack == 1:
            data[f"gm_{key}"] = model_gm_scale * slope * current
            continue
        # with no output or body conductance the bottom device alone sets the stack's gm
        for k in range(stack):
            data[f"gm_{key}_{k}"] = model_gm_scale * slope * current * (1 if k == 0 else 3)
            data[f"gds_{key}_{k}"] = np.zeros_like(vgs)
            data[f"gmbs_{key}_{k}"] = np.zeros_like(vgs)
            data[f"cgg_{key}_{k}"] = np.full_like(vgs, 1e-16 / stack)
            data[f"cgs_{key}_{k}"] = np.zeros_like(vgs)
            data[f"cgd_{key}_{k}"] = np.zeros_like(vgs)
    return data, slope


def test_device_tables_from_known_sweep(tmp_path):
    corner = build_tables.load_corners(["tt"])[0]
    data, slope = synthetic_sweep(corner)
    rows = build_tables.device_tables(corner, data, tmp_path)

    table = analysis.read_table(tmp_path / "tt" / "pmos_lvt_l40.csv", build_tables.DEVICE_COLUMNS)
    assert table["gm_over_id_per_V"] == pytest.approx(np.full(len(data["vgs"]), slope), rel=1e-5)
    assert table["intrinsic_gain"] == pytest.approx(np.full(len(data["vgs"]), slope), rel=1e-5)

    corner_name, device, length, density, vgs, gm_over_id, gain, ft = rows[0]
    assert (corner_name, device, length, density) == ("tt", "nmos_rvt", 20, 1.0)
    assert gm_over_id == pytest.approx(slope, rel=1e-6)
    assert ft == pytest.approx(slope * 2e-6 / (2 * math.pi * 1e-16) * 1e-9, rel=1e-6)
    assert vgs == pytest.approx(corner["vdd"] - math.log(100 / 2) / slope, rel=1e-4)

    # the stack deck runs downwards, and the tables come out rising all the same
    falling = {name: column[::-1] for name, column in data.items()}
    rows = build_tables.device_tables(corner, falling, tmp_path, stacked=True)
    stacked = analysis.read_table(tmp_path / "tt" / "nmos_rvt_l40_x4.csv")
    assert stacked["vgs_V"] == pytest.approx(data["vgs"])
    assert stacked["gm_over_id_per_V"] == pytest.approx(np.full(len(data["vgs"]), slope), rel=1e-5)
    assert [row[1:4] for row in rows if row[1] == "pmos_slvt_x2"] == [
        ("pmos_slvt_x2", 40, density) for density in build_tables.STACK_DENSITIES_UA]


def test_device_tables_refuse_disagreeing_model(tmp_path):
    corner = build_tables.load_corners(["tt"])[0]
    data, _ = synthetic_sweep(corner, model_gm_scale=2.0)
    with pytest.raises(RuntimeError):
        build_tables.device_tables(corner, data, tmp_path)


def test_device_tables_refuse_disagreeing_stack(tmp_path):
    corner = build_tables.load_corners(["tt"])[0]
    data, _ = synthetic_sweep(corner)
    build_tables.device_tables(corner, data, tmp_path, stacked=True)
    data["gds_nrvt40x2_0"] = data["gm_nrvt40x2_0"].copy()
    with pytest.raises(RuntimeError, match="x2 stack gm"):
        build_tables.device_tables(corner, data, tmp_path, stacked=True)


# Stack transconductance

def test_stack_of_one_is_the_device():
    assert build_tables.stack_gm([[2e-5]], [[1e-6]], [[0.0]]) == pytest.approx([2e-5])


def test_stack_gm_of_two_devices_in_both_orders():
    # a bottom device deep in triode under a saturated one, then the two swapped
    assert build_tables.stack_gm([[1.0], [2.0]], [[4.0], [0.1]], [[0.0], [0.0]]) == pytest.approx(
        [10.1 / 6.1], rel=1e-12)
    assert build_tables.stack_gm([[2.0], [1.0]], [[0.1], [4.0]], [[0.0], [0.0]]) == pytest.approx(
        [10.1 / 5.1], rel=1e-12)


def test_stack_cgg_takes_the_moving_inner_node():
    nodes = [[0.0], [0.6], [0.0]]
    cgg = build_tables.stack_cgg([[1.0], [2.0]], [[0.5], [0.3]], [[0.2], [0.4]], nodes)
    assert cgg == pytest.approx([1.0 - 0.2 * 0.6 + 2.0 - 0.3 * 0.6])
    swapped = build_tables.stack_cgg([[2.0], [1.0]], [[0.3], [0.5]], [[0.4], [0.2]], nodes)
    assert swapped == pytest.approx([2.0 - 0.4 * 0.6 + 1.0 - 0.5 * 0.6])
    with pytest.raises(ValueError):
        build_tables.stack_cgg([[1.0], [2.0]], [[0.5], [0.3]], [[0.2], [0.4]], nodes[:2])


def test_stack_gm_body_term_and_shape():
    # the upper device's body term loads the inner node like its own gm
    with_body = build_tables.stack_gm([[1.0], [2.0]], [[4.0], [0.1]], [[0.0], [0.5]])
    assert with_body == pytest.approx([(1.0 * 2.6 + 4.0 * 2.0) / (2.6 + 4.0)], rel=1e-12)
    with pytest.raises(ValueError):
        build_tables.stack_gm([[1.0], [2.0]], [[4.0]], [[0.0], [0.0]])


def test_device_sweep_stays_below_thermal_limit(tmp_path):
    corner = build_tables.load_corners(["tt"])[0]
    build_tables.spiceinit(tmp_path)
    rows = []
    for stacked, name in ((False, "devices_tt"), (True, "stacks_tt")):
        deck = build_tables.device_deck(corner, stacked)
        data, _ = build_tables.run_ngspice(tmp_path, name, deck)
        rows += build_tables.device_tables(corner, data, tmp_path, stacked)

    limit = 1.602176634e-19 / (1.380649e-23 * (corner["temp"] + 273.15))
    for kind, flavour, length, stack in [*build_tables.devices(), *build_tables.devices(True)]:
        suffix = f"_x{stack}" if stack > 1 else ""
        table = analysis.read_table(tmp_path / "tt" / f"{kind}_{flavour}_l{length}{suffix}.csv")
        assert 0.5 * limit < table["gm_over_id_per_V"].max() <= limit
    nmos_rvt = [row for row in rows if row[1:4] == ("nmos_rvt", 20, 5.0)][0]
    assert 10 < nmos_rvt[5] < 20

    # at one current per fin a longer stack is further into strong inversion
    at_one = {row[1]: row[5] for row in rows if row[2:4] == (40, 1.0) and "rvt" in row[1]}
    for kind in ("nmos", "pmos"):
        assert at_one[f"{kind}_rvt"] > at_one[f"{kind}_rvt_x2"] > at_one[f"{kind}_rvt_x4"]
