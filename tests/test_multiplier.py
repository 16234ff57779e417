import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

SIGMA = 0.015


def cell(parameters, name="Nm1"):
    return f".subckt a vdd vss x\n{name} x x vss vss nmos_rvt l=40n nfin=2 {parameters}\n.ends a\n"


def offset(text, seed):
    line = next(line for line in spice.mismatch(text, seed).splitlines() if "delvtrand=" in line)
    return float(line.split("delvtrand=")[1].split()[0])


# mismatch draws

def test_multiplier_spread_is_sigma_over_root_n():
    seeds = range(4000)
    merged = np.std([offset(cell("m=8"), seed) for seed in seeds])
    single = np.std([offset(cell(""), seed) for seed in seeds])
    assert merged == pytest.approx(SIGMA / np.sqrt(8), rel=0.03)
    assert single == pytest.approx(SIGMA, rel=0.03)


@pytest.mark.parametrize("parameters, count", [
    ("m=8", 8), ("m=8.0", 8), ("M = 14", 14), ("m=2.5e1", 25), ("m=1", 1),
    ("m=9 $ m=4 in a comment", 9)])
def test_multiplier_scales_the_same_draw(parameters, count):
    for seed in (1, 7, 12):
        assert offset(cell(parameters), seed) == pytest.approx(
            spice.offset_volts(seed, "a", "Nm1") / np.sqrt(count), abs=1e-6)


def test_multiplier_leaves_the_draw_fixed_by_seed_and_name():
    text = cell("m=8") + cell("m=8", name="Nm2")
    assert spice.mismatch(text, 3) == spice.mismatch(text, 3)
    assert spice.mismatch(text, 3) != spice.mismatch(text, 4)
    assert offset(cell("m=8", name="Nm2"), 3) != offset(cell("m=8"), 3)


@pytest.mark.parametrize("parameters", [
    "m=", "m=eight", "m=0", "m=-2", "m={count}", "m=8 m=8", "m=inf", "m=8x", "m=1e999"])
def test_malformed_multiplier_fails(parameters):
    with pytest.raises(spice.SimError):
        spice.mismatch(cell(parameters), 1)


def test_multiplier_on_a_continuation_line_fails():
    text = ".subckt a vdd vss x\nNm1 x x vss vss nmos_rvt l=40n nfin=2\n+ m=8\n.ends a\n"
    with pytest.raises(spice.SimError):
        spice.mismatch(text, 1)


def test_circuit_arrays_draw_the_offset_of_their_count():
    text = spice.mismatch(spice.netlist(["qs_ringbias", "qs_vco"]), 5)
    lines = {line.split()[0]: line for line in text.splitlines() if "delvtrand=" in line}
    for name, cell_name, count in (("Nbias", "qs_vco", 90), ("Npsum", "qs_vco", 140),
                                   ("Ndiode", "qs_ringbias", 64), ("Nbyn", "qs_ringbias", 1)):
        drawn = float(lines[name].split("delvtrand=")[1].split()[0])
        assert drawn == pytest.approx(spice.offset_volts(5, cell_name, name) / np.sqrt(count),
                                      abs=1e-6)


# ngspice: one instance with m against the devices drawn one a line

N_GEOMETRY = "asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07"
P_GEOMETRY = "asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07"


def stacks(prefix, drain, count, multiplier=""):
    """x3 nmos_lvt stacks from drain to ground, gates on g."""
    lines = []
    for index in range(count):
        inner = f"{prefix}{index}"
        lines += [
            f"N{inner}a {inner}_a g 0 0 nmos_lvt l=40n nfin=1 {multiplier} {N_GEOMETRY}",
            f"N{inner}b {inner}_b g {inner}_a 0 nmos_lvt l=40n nfin=1 {multiplier} {N_GEOMETRY}",
            f"N{inner}c {drain} g {inner}_b 0 nmos_lvt l=40n nfin=1 {multiplier} {N_GEOMETRY}"]
    return lines


def singles(prefix, drain, count, multiplier="", offset=""):
    """pmos_slvt diodes from vdd, with an optional threshold offset."""
    return [f"N{prefix}{index} {drain} {drain} vdd vdd pmos_slvt l=40n nfin=4 {multiplier} "
            f"{offset} {P_GEOMETRY}" for index in range(count)]


def test_multiplier_gives_the_currents_of_drawn_devices(tmp_path):
    lines = ["Vdd vdd 0 0.7", "Vg g 0 0.42",
             "Vsd sd 0 0.5", "Vsm sm 0 0.5",
             *stacks("sd", "sd", 8), *stacks("sm", "sm", 1, "m=8"),
             "Ipd pd 0 30u", "Ipm pm 0 30u",
             *singles("pd", "pd", 14), *singles("pm", "pm", 1, "m=14"),
             "Iod od 0 20u", "Iom om 0 20u", "Ioz oz 0 20u",
             *singles("od", "od", 9, offset="delvtrand=0.012"),
             *singles("om", "om", 1, "m=9", "delvtrand=0.012"),
             *singles("oz", "oz", 1, "m=9"),
             ".control", "op",
             "print i(vsd) i(vsm) v(pd) v(pm) v(od) v(om) v(oz)", ".endc"]
    log = spice.run("\n".join(lines), tmp_path, "multiplier", include_cells=False)
    names = ["i(vsd)", "i(vsm)", "v(pd)", "v(pm)", "v(od)", "v(om)", "v(oz)"]
    values = spice.measures(log, names)

    # The benches' 10 Gohm shunt sits on every node, and the drawn stacks have eight times the
    # inner nodes, which moves their current by about 30 ppm.
    assert abs(values["i(vsd)"]) > 1e-6
    assert values["i(vsm)"] == pytest.approx(values["i(vsd)"], rel=1e-4)
    assert 0.2 < values["v(pd)"] < 0.7
    assert values["v(pm)"] == pytest.approx(values["v(pd)"], abs=1e-6)
    assert values["v(om)"] == pytest.approx(values["v(od)"], abs=1e-6)
    # the offset must reach the merged device, or it would sit with the one without
    assert 0.006 < abs(values["v(om)"] - values["v(oz)"]) < 0.018
