import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

T_IN = 125e-12


def edge_lists(counts, start=1e-9, prescaler_delay=20e-12, resync_delay=30e-12, jitter=None):
    """Input, prescaler and div rising edges of an ideal divider giving `counts` periods."""
    total = sum(counts) + 40
    clock = start + T_IN * np.arange(total)
    prescaler = clock[::2] + prescaler_delay
    launch = np.concatenate(([8], 8 + np.cumsum(counts)))
    div = clock[launch] + prescaler_delay + resync_delay
    if jitter is not None:
        div = div + np.asarray(jitter)
    return clock, prescaler, div


def test_known_periods_and_delay():
    counts = [16, 18, 30, 24, 16]
    clock, prescaler, div = edge_lists(counts)
    measured, delays = divider.input_periods(clock, prescaler, div)
    assert list(measured) == counts
    assert np.allclose(delays, 50e-12, atol=1e-15)


def test_delay_longer_than_an_input_period_is_traced_through_the_prescaler():
    # 170 ps is more than one input period, which a direct lookup would get wrong
    counts = [20, 20, 20]
    clock, prescaler, div = edge_lists(counts, prescaler_delay=60e-12, resync_delay=110e-12)
    measured, delays = divider.input_periods(clock, prescaler, div)
    assert list(measured) == counts
    assert np.allclose(delays, 170e-12, atol=1e-15)


def test_factor_of_two_is_counted():
    clock, prescaler, div = edge_lists([32, 32, 32])
    measured, _ = divider.input_periods(clock, prescaler, div)
    assert list(measured) == [32, 32, 32]
    assert divider.count_errors(measured, [16, 16, 16]) == 3
    assert divider.count_errors(measured, [32, 32, 32]) == 0


def test_one_wrong_period_in_a_sequence():
    clock, prescaler, div = edge_lists([28, 30, 30, 28])
    measured, _ = divider.input_periods(clock, prescaler, div)
    assert divider.count_errors(measured, [28, 30, 28, 28]) == 1


def test_edge_before_its_prescaler_edge_belongs_to_the_one_before():
    clock, prescaler, div = edge_lists([16, 16])
    early = div.copy()
    early[1] = prescaler[np.searchsorted(prescaler, div[1]) - 1] - 1e-12
    _, delays = divider.input_periods(clock, prescaler, early)
    # the prescaler edge before it came two input periods earlier
    assert delays[1] == pytest.approx(2 * T_IN + 19e-12, abs=1e-15)
    assert delays[0] == pytest.approx(50e-12, abs=1e-15)


def test_edge_movement_in_both_orders():
    counts = [16, 18, 16, 18]
    moves = [0, 1.5e-12, -0.5e-12, 0.2e-12, 0]
    clock, prescaler, div = edge_lists(counts, jitter=moves)
    _, delays = divider.input_periods(clock, prescaler, div)
    assert divider.peak_to_peak(delays) == pytest.approx(2.0e-12, abs=1e-15)
    assert divider.peak_to_peak(delays[::-1]) == pytest.approx(2.0e-12, abs=1e-15)


def test_predicted_edges_follow_the_words():
    edges, counts = divider.predicted_edges(1e-9, [0, 7, 3], T_IN)
    assert counts == [16, 16, 30, 22]
    assert np.allclose(np.diff(edges), np.array(counts) * T_IN)
    assert edges[0] == 1e-9


def test_missing_periods_are_errors():
    assert divider.count_errors([16, 16], [16, 16, 16, 16]) == 2


@pytest.mark.parametrize("clock, prescaler, div", [
    ([], [1e-9], [2e-9]),
    ([1e-9, 2e-9], [], [2e-9]),
    ([1e-9, 2e-9], [1.1e-9], []),
])
def test_missing_edges_fail(clock, prescaler, div):
    with pytest.raises(ValueError):
        divider.input_periods(clock, prescaler, div)


def test_garbled_edges_fail():
    clock, prescaler, div = edge_lists([16, 16, 16])
    swapped = div.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    with pytest.raises(ValueError):
        divider.input_periods(clock, prescaler, swapped)
    broken = clock.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        divider.input_periods(broken, prescaler, div)
    with pytest.raises(ValueError):
        divider.input_periods(clock, prescaler, div - 1e-6)


def test_empty_expectation_and_single_value_fail():
    with pytest.raises(ValueError):
        divider.count_errors([16], [])
    with pytest.raises(ValueError):
        divider.peak_to_peak([1e-12])


# input edges

def trapezoid(rise, fall, period=125e-12, high=0.7, cycles=6, step=0.1e-12):
    """A clock with linear edges of the given 0 to 100 % times, starting low."""
    t = np.arange(0, cycles * period, step)
    phase = t % period
    flat = (period - rise - fall) / 2
    v = np.interp(phase, [0, flat, flat + rise, 2 * flat + rise, period],
                  [0, 0, high, high, 0])
    return t, v


def test_edge_times_known_ramps():
    t, v = trapezoid(rise=20e-12, fall=40e-12)
    rise, fall = divider.edge_times(t, v, 0.7)
    assert rise == pytest.approx(12e-12, abs=0.05e-12)
    assert fall == pytest.approx(24e-12, abs=0.05e-12)


def test_edge_times_keep_rise_and_fall_apart():
    t, v = trapezoid(rise=40e-12, fall=20e-12)
    rise, fall = divider.edge_times(t, v, 0.7)
    assert rise == pytest.approx(24e-12, abs=0.05e-12)
    assert fall == pytest.approx(12e-12, abs=0.05e-12)


def test_edge_times_after_start_only():
    t, v = trapezoid(rise=20e-12, fall=20e-12)
    slow_t, slow_v = trapezoid(rise=60e-12, fall=60e-12)
    joined = np.where(t < 250e-12, slow_v, v)
    rise, _ = divider.edge_times(t, joined, 0.7, start=250e-12)
    assert rise == pytest.approx(12e-12, abs=0.05e-12)
    assert divider.edge_times(t, joined, 0.7)[0] == pytest.approx(12e-12, abs=0.05e-12)


def test_half_swing_has_no_edges():
    t, v = trapezoid(rise=20e-12, fall=20e-12, high=0.35)
    with pytest.raises(ValueError):
        divider.edge_times(t, v, 0.7)


def test_garbled_waveform_fails():
    t, v = trapezoid(rise=20e-12, fall=20e-12)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        divider.edge_times(t, broken, 0.7)
    with pytest.raises(ValueError):
        divider.edge_times(t[:-1], v, 0.7)
    with pytest.raises(ValueError):
        divider.edge_times(t, v, 0.7, start=t[-1])


# tail current of the copy

def test_tail_on_a_power_law_in_both_orders():
    currents = [0.5e-3, 1e-3, 2e-3, 4e-3]
    frequencies = [8e9 * (i / 1e-3) ** 0.8 for i in currents]
    wanted = 1.5e-3
    target = 8e9 * 1.5 ** 0.8
    assert divider.tail_for(target, currents, frequencies) == pytest.approx(wanted, rel=1e-9)
    assert divider.tail_for(target, currents[::-1], frequencies[::-1]) == pytest.approx(
        wanted, rel=1e-9)


@pytest.mark.parametrize("target, currents, frequencies", [
    (20e9, [1e-3, 2e-3], [8e9, 12e9]),
    (4e9, [1e-3, 2e-3], [8e9, 12e9]),
    (10e9, [1e-3, 2e-3], [12e9, 8e9]),
    (10e9, [1e-3], [8e9]),
    (10e9, [1e-3, 2e-3], [8e9]),
    (10e9, [1e-3, 2e-3], [8e9, np.nan]),
])
def test_tail_refuses_bad_points(target, currents, frequencies):
    with pytest.raises(ValueError):
        divider.tail_for(target, currents, frequencies)


# stage copy

def stage_text(rename=None):
    rename = rename or {}

    def net(name):
        return rename.get(name, name)

    lines = [
        f"Nptail1 sp1 {net('pg')} {net('vdd')} {net('vdd')} pmos_slvt l=40n nfin=8 $ tail",
        f"Npinv1 {net('n1')} {net('osc')} sp1 {net('vdd')} pmos_slvt l=20n nfin=4",
        f"Nninv1 {net('n1')} {net('osc')} sn1 {net('vss')} nmos_slvt l=20n nfin=4",
        f"Nntail1 sn1 {net('ng')} {net('vss')} {net('vss')} nmos_lvt l=40n nfin=8",
        f"Cfix1 {net('n1')} {net('vss')} {{33f*cscale}}",
    ]
    for k in range(1, 8):
        lines.append(f"Cbank1{k} {net('n1')} x1{k} {{{k}f*cscale}}")
        lines.append(f"Nbank1{k} x1{k} {net(f'g{k}')} {net('vss')} {net('vss')} "
                     f"nmos_lvt l=20n nfin={k}")
        lines.append(f"Npu1{k} pu1{k} {net(f'g{k}')} {net('vdd')} {net('vdd')} pmos_lvt l=20n nfin=1")
        lines.append(f"Rpu1{k} pu1{k} x1{k} {{200k*rscale}}")
    lines.append("Nptail2 sp2 pg vdd vdd pmos_slvt l=40n nfin=8")
    return "\n".join(lines)


def test_stage_copy_maps_nets_by_pin():
    for text in (stage_text(), stage_text({"pg": "rbias", "ng": "nbias", "osc": "o", "n1": "a"})):
        copy = divider.ring_stage(text).splitlines()
        assert copy[0] == ".subckt ring_stage vdd vss in out ptail ntail s1 s2 s3 s4 s5 s6 s7"
        devices = {line.split()[0]: line.split() for line in copy[1:] if line[0] in "NCR"}
        assert devices["Nptail1"][1:5] == ["sp1", "ptail", "vdd", "vdd"]
        assert devices["Npinv1"][1:5] == ["out", "in", "sp1", "vdd"]
        assert devices["Nntail1"][1:5] == ["sn1", "ntail", "vss", "vss"]
        assert devices["Nbank13"][1:5] == ["x13", "s3", "vss", "vss"]
        assert devices["Cbank17"][1:3] == ["out", "x17"]
        assert devices["Npu12"][1:5] == ["pu12", "s2", "vdd", "vdd"]
        assert devices["Rpu12"][1:3] == ["pu12", "x12"]
        assert "Nptail2" not in devices
        assert "$" not in " ".join(copy)
        assert "Cw_x11" in devices and "Cw_out" in devices


def test_stage_copy_needs_every_line():
    text = "\n".join(line for line in stage_text().splitlines()
                     if not line.startswith("Nbank15"))
    with pytest.raises(ValueError, match="Nbank15"):
        divider.ring_stage(text)
    with pytest.raises(ValueError, match="twice"):
        divider.ring_stage(stage_text() + "\nCfix1 n1 vss 1f")


def test_stage_copy_of_the_ring_itself():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "qs_vco.sp").read_text()
    assert divider.ring_stage(text).count("\nNbank1") == 7


def test_band_levels_follow_the_decoder():
    def high(band):
        lines = divider.band_levels(band, "1").splitlines()
        return [int(line.split()[-1]) for line in lines]
    assert high(0) == [1] * 7
    assert high(7) == [0] * 7
    assert high(3) == [0, 0, 0, 1, 1, 1, 1]


def test_unknown_command_fails():
    with pytest.raises(ValueError):
        divider.main(["nokit"])
    with pytest.raises(ValueError):
        divider.main(["bench", "highest"])


def test_glitch_is_not_paired_with_the_next_edge():
    t, v = trapezoid(rise=20e-12, fall=20e-12, cycles=2)
    glitch = (t > 10e-12) & (t < 20e-12)
    bumped = np.where(glitch, 0.3, v)
    widths = divider.transition_times(t, bumped, 0.7, "rise")
    assert np.allclose(widths, 12e-12, atol=0.05e-12)


def test_highest_input_bisects_past_twelve_gigahertz():
    tried = []

    def passes(ghz):
        tried.append(ghz)
        return ghz <= 17.5

    assert divider.bisect_grid(divider.SWEEP_GHZ, passes) == (17.5, True)
    assert tried[0] == 32.0
    assert len(tried) <= 7
    assert divider.SWEEP_GHZ[0] == 8.0 and divider.SWEEP_GHZ[-1] == 32.0


def test_highest_input_at_every_threshold_in_bounded_runs():
    grid = divider.SWEEP_GHZ
    for top in grid:
        tried = []
        found = divider.bisect_grid(grid, lambda ghz: tried.append(ghz) or ghz <= top)
        assert found == (top, top < grid[-1])
        assert len(tried) <= 7


def test_highest_input_when_nothing_or_everything_passes():
    assert divider.bisect_grid([8.0, 8.5, 9.0], lambda ghz: False) == (0.0, True)
    assert divider.bisect_grid([8.0, 8.5, 9.0], lambda ghz: True) == (9.0, False)
    with pytest.raises(ValueError):
        divider.bisect_grid([], lambda ghz: True)


def test_counts_needs_a_frequency():
    with pytest.raises(ValueError):
        divider.main(["counts", "fast"])
    with pytest.raises(ValueError):
        divider.main(["counts", "-12.8"])
    with pytest.raises(ValueError):
        divider.main(["counts"])


def test_tail_grid_follows_the_deck_tail():
    lines = divider.stage_lines(divider.VCO.read_text())
    fins = int(next(f for f in lines["Nptail1"] if f.startswith("nfin="))[5:])
    grid = divider.tail_grid(divider.VCO.read_text())
    assert grid == pytest.approx([c * fins / 336 for c in divider.TAIL_GRID])
    doubled = divider.VCO.read_text().replace(f"Nptail1 sp1 pg vdd vdd pmos_slvt l=40n nfin={fins} ",
                                              f"Nptail1 sp1 pg vdd vdd pmos_slvt l=40n nfin={2 * fins} ")
    assert divider.tail_grid(doubled) == pytest.approx([2 * c for c in grid])
    with pytest.raises(ValueError):
        divider.tail_grid(divider.VCO.read_text().replace(f"nfin={fins} ", "", 1))
