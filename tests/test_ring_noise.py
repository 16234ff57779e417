import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_noise  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ring_noise"
PERIOD = 1 / 6e9
# pytest.approx keeps an absolute tolerance of 1e-12 beside rel, which would pass any charge,
# density or jitter here, so every comparison of small values sets abs=0


# kick to phase

def synthetic_run(shifts, spacing=2.382, first=1e-9):
    """Rising and falling edges of a clean ring, and the same ring kicked at each start, every
    edge after a kick leading by that kick's shift (radians)."""
    starts = ring_noise.kick_times(first, PERIOD, len(shifts), spacing)
    rise = np.arange(0, 80) * PERIOD + 0.2e-9
    fall = rise + PERIOD / 2
    stop = starts[-1] + spacing * PERIOD

    def kicked(edges):
        lead = np.zeros_like(edges)
        for start, shift in zip(starts, shifts):
            lead[edges > start] += shift * PERIOD / (2 * math.pi)
        return edges - lead
    return starts, stop, {"rise": (rise, kicked(rise)), "fall": (fall, kicked(fall))}


def measure(starts, stop, edges, swap=False):
    times, leads = [], []
    for reference, kicked in edges.values():
        if swap:
            reference, kicked = kicked, reference
        found, lead = ring_noise.edge_offsets(reference, kicked, PERIOD)
        times += list(found)
        leads += list(lead)
    return ring_noise.kick_shifts(times, leads, starts, PERIOD, stop)


def test_kick_shifts_recover_known_shifts():
    shifts = [0.010, -0.020, 0.005, 0.030, -0.001, 0.0]
    starts, stop, edges = synthetic_run(shifts)
    assert measure(starts, stop, edges) == pytest.approx(shifts, abs=1e-9)


def test_kick_shifts_catch_a_factor_of_two():
    shifts = [0.010, -0.020, 0.005, 0.030, -0.001, 0.0]
    starts, stop, edges = synthetic_run([2 * s for s in shifts])
    found = measure(starts, stop, edges)
    assert found[3] == pytest.approx(0.060, abs=1e-9)
    assert found[3] != pytest.approx(0.030, rel=0.1, abs=0)


def test_earlier_edges_are_a_phase_advance():
    starts, stop, edges = synthetic_run([0.02, -0.01])
    found = measure(starts, stop, edges)
    assert found[0] > 0 and found[1] < 0
    swapped = measure(starts, stop, edges, swap=True)
    assert swapped == pytest.approx([-0.02, 0.01], abs=1e-6)


def test_an_edge_lost_between_runs_fails():
    starts, stop, edges = synthetic_run([0.01, 0.01])
    reference, kicked = edges["rise"]
    with pytest.raises(ValueError):
        ring_noise.edge_offsets(reference, kicked[:-5], PERIOD)
    with pytest.raises(ValueError):
        ring_noise.edge_offsets(reference, kicked + PERIOD / 3, PERIOD)


def test_a_kick_without_edges_after_it_fails():
    starts, _, edges = synthetic_run([0.01, 0.01])
    times, leads = ring_noise.edge_offsets(*edges["rise"], PERIOD)
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(times, leads, starts, PERIOD, starts[-1] + 0.5 * PERIOD)


# phase of a kick

def test_kick_phase_within_the_cycle():
    rising = [0.0, PERIOD, 2.1 * PERIOD, 3.3 * PERIOD]
    phases = ring_noise.kick_phases(rising, [0.25 * PERIOD, PERIOD + 0.55 * PERIOD, 3.0 * PERIOD])
    assert phases == pytest.approx([0.25, 0.5, 0.75], rel=1e-9, abs=0)


def test_kick_phase_outside_the_edges_fails():
    with pytest.raises(ValueError):
        ring_noise.kick_phases([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        ring_noise.kick_phases([1e-9, 2e-9], [2.5e-9])


def test_kick_centre_and_charge():
    starts = [1e-9, 2e-9]
    line = ring_noise.kick_source("ring_n1", starts, [0.5e-15, 1e-15])
    assert line.startswith("Ikick 0 ring_n1 pwl(")
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0)
    first = t <= 1.5e-9
    assert np.trapezoid(i[first], t[first]) == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert np.trapezoid(i, t) == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    centres = ring_noise.kick_centres(starts)
    assert centres == pytest.approx([1e-9 + 2e-12, 2e-9 + 2e-12], rel=1e-9, abs=0)


# node slope

def test_node_slope_of_a_sine():
    t = np.linspace(0, 2 * PERIOD, 801)
    v = 0.35 + 0.3 * np.sin(2 * math.pi * t / PERIOD)
    times = [0.1 * PERIOD, 0.4 * PERIOD, 0.6 * PERIOD, 0.9 * PERIOD, 1.2 * PERIOD]
    assert ring_noise.node_slopes(t, v, times, PERIOD / 100) == ["rise", "fall", "fall", "rise", "rise"]
    assert ring_noise.node_slopes(t, -v, times, PERIOD / 100) == ["fall", "rise", "rise", "fall", "fall"]


def test_node_slope_outside_the_trace_fails():
    t = np.linspace(0, PERIOD, 101)
    with pytest.raises(ValueError):
        ring_noise.node_slopes(t, np.sin(t), [PERIOD], PERIOD / 100)


def test_ring_white_weights_each_kick_by_its_slope():
    isf = {"osc": {"rad_per_c": [1.0, 2.0], "slope": ["rise", "fall"]},
           "n1": {"rad_per_c": [3.0], "slope": ["fall"]}}
    white = {"osc": {"rise": 1.0, "fall": 10.0}, "n1": {"rise": 100.0, "fall": 1000.0}}
    assert ring_noise.ring_white(isf, white) == pytest.approx((1 + 40) / 2 + 9000)
    swapped = {node: {"rise": v["fall"], "fall": v["rise"]} for node, v in white.items()}
    assert ring_noise.ring_white(isf, swapped) == pytest.approx((10 + 4) / 2 + 900)
    with pytest.raises(ValueError):
        ring_noise.ring_white(isf, {"osc": white["osc"]})


# ring copies

def test_ring_stages_of_the_circuit():
    stages = ring_noise.ring_stages(spice.netlist(["qs_vco"]))
    assert stages["osc"] == {"input": "n2", "rise": ["nptail3", "npinv3"], "fall": ["nntail3", "nninv3"]}
    assert stages["n1"]["input"] == "osc"
    assert stages["n2"]["input"] == "n1"


def test_split_copy_brings_out_tails_and_gates():
    copy = ring_noise.ring_copy(spice.netlist(["qs_vco"]), split=True)
    header = copy.splitlines()[0].split()
    assert header[:2] == [".subckt", ring_noise.HELD]
    assert header[-6:] == ["n1", "n2", "ptail", "ntail", "pgate", "ngate"]
    lines = {line.split()[0].lower(): line.split() for line in copy.splitlines() if line.strip()}
    assert lines["nptail2"][1:5] == ["sp2", "pg", "ptail", "vdd"]
    assert lines["nntail3"][1:5] == ["sn3", "ng", "ntail", "vss"]
    assert lines["npinv1"][1:5] == ["n1", "pgate", "sp1", "vdd"]
    assert lines["nninv1"][1:5] == ["n1", "ngate", "sn1", "vss"]
    plain = ring_noise.ring_copy(spice.netlist(["qs_vco"]))
    assert plain.splitlines()[0].split()[-3:] == ["osc", "n1", "n2"]
    assert "Nptail2 sp2 pg vdd vdd" in plain


def test_ring_copy_needs_the_ring():
    with pytest.raises(spice.SimError):
        ring_noise.ring_copy(spice.netlist(["qs_buffer"]))
    text = spice.netlist(["qs_vco"])
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("Nptail2"))
    with pytest.raises(spice.SimError):
        ring_noise.ring_stages(broken)
    with pytest.raises(spice.SimError):
        ring_noise.ring_copy(broken, split=True)


# noise groups

@pytest.mark.parametrize("device, group", [
    ("n.xbias.nn1a", "bias_line"), ("r.xrb.rfilt", "bias_line"), ("n.xrb.ndiode", "bias_line"),
    ("n.xvco.nctrl", "mirrors"), ("r.xvco.rdeg", "mirrors"), ("n.xvco.nbias", "mirrors"),
    ("n.xvco.nbias2", "mirrors"), ("n.xvco.npsum", "mirrors"), ("n.xvco.npcopy", "mirrors"),
    ("n.xvco.nnsum", "mirrors"), ("n.xvco.nptail1", "tails"), ("n.xvco.nntail3", "tails"),
    ("n.xvco.nbank11", "tails"), ("n.xvco.npinv2", "tails"), ("rload", "tails"),
    ("n.xbuf.nn1", "tails"), ("n.nbp_b0", "tails"),
])
def test_noise_group(device, group):
    assert ring_noise.noise_group(device) == group


def test_group_split_of_a_noise_file():
    freq, vectors = ring_noise.read_noise(CASES / "control_groups_noise.txt")
    assert freq == pytest.approx([1e3, 1e4, 1e5])
    devices, total, referred = ring_noise.device_noise(vectors)
    assert sorted(devices) == sorted(["n.xbias.nn1a", "r.xrb.rfilt", "n.xvco.npsum", "r.xvco.rdeg",
                                      "n.xvco.nbias", "n.xvco.nptail1", "n.xvco.nbank11", "rload"])
    groups = ring_noise.group_noise(devices, total)
    assert groups["bias_line"] == pytest.approx([25e-18, 20e-18, 17e-18], rel=1e-9, abs=0)
    assert groups["mirrors"] == pytest.approx([9e-18, 6e-18, 6e-18], rel=1e-9, abs=0)
    assert groups["tails"] == pytest.approx([1.26e-18] * 3, rel=1e-9, abs=0)
    assert total / referred == pytest.approx([0.005 ** 2] * 3, rel=1e-9, abs=0)


def test_groups_that_miss_a_device_fail():
    _, vectors = ring_noise.read_noise(CASES / "control_groups_noise.txt")
    devices, total, _ = ring_noise.device_noise(vectors)
    del devices["r.xrb.rfilt"]
    with pytest.raises(spice.SimError):
        ring_noise.group_noise(devices, total)


def test_empty_or_garbled_noise_files_fail(tmp_path):
    text = (CASES / "control_groups_noise.txt").read_text()
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text.splitlines()[:-4]) + "\n")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("5.938013135721408e-09", "5.93801x"))
    headless = tmp_path / "headless.raw"
    headless.write_text(text.replace("No. Points: 3", ""))
    for path in (empty, cut, garbled, headless, tmp_path / "missing.raw"):
        with pytest.raises(spice.SimError):
            ring_noise.read_noise(path)


def test_noise_file_without_device_vectors_fails(tmp_path):
    _, vectors = ring_noise.read_noise(CASES / "control_groups_noise.txt")
    bare = {name: vectors[name] for name in ("onoise_spectrum", "inoise_spectrum")}
    with pytest.raises(spice.SimError):
        ring_noise.device_noise(bare)
    with pytest.raises(spice.SimError):
        ring_noise.device_noise({"onoise_n.xvco.npsum": vectors["onoise_n.xvco.npsum"]})


# white level

def spectrum(white, flicker=1e6, rolloff=1e10):
    freq = np.array([10 ** (5 + k / 10) for k in range(61)])
    return freq, white * (1 + flicker / freq) / (1 + (freq / rolloff) ** 2)


def test_flat_level_reads_the_white_part():
    freq, density = spectrum(2e-22)
    level = ring_noise.flat_level(freq, density)
    assert level["value"] == pytest.approx(2e-22, rel=0.01, abs=0)
    assert 4e7 <= level["band_hz"][0] < level["f_hz"] < level["band_hz"][1] <= 1.1e9
    doubled = ring_noise.flat_level(freq, 2 * density)["value"]
    assert doubled == pytest.approx(2 * level["value"], rel=1e-9, abs=0)


def test_flat_level_without_a_flat_stretch_fails():
    freq, density = spectrum(2e-22, flicker=1e9, rolloff=2e9)
    with pytest.raises(ValueError):
        ring_noise.flat_level(freq, density)
    with pytest.raises(ValueError):
        ring_noise.flat_level(freq, -density)


# sanity figure

def test_sanity_jitter_of_a_white_frequency_noise():
    # S_phi = A / f^2 through f^4 / (f^4 + fc^4): the integral to infinity is A pi / (2 sqrt(2) fc),
    # less A / f2 above the band and next to nothing below it
    freq = np.asarray(ring_noise.F_GRID)
    area, corner, f0 = 3e4, 3e6, 6e9
    expected = math.sqrt(area * (math.pi / (2 * math.sqrt(2) * corner) - 1 / 1e8)) / (2 * math.pi * f0)
    found = ring_noise.sanity_jitter(freq, area / freq ** 2, f0)
    assert found == pytest.approx(expected, rel=0.02, abs=0)
    louder = ring_noise.sanity_jitter(freq, 4 * area / freq ** 2, f0)
    assert louder == pytest.approx(2 * found, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        ring_noise.sanity_jitter(freq, area / freq ** 2, f0, band=(1e10, 1e11))
