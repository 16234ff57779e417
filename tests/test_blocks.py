import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402

FILTER = (ROOT / "circuits" / "qs_filter.sp").read_text()
TYPICAL = {"name": "tt", "process": "tt", "vdd": 0.70, "temp": 25.0,
           "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}
SLOW = {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125.0,
        "rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15}


# values

@pytest.mark.parametrize("text, value", [
    ("2.4k", 2400.0), ("180p", 180e-12), ("1meg", 1e6), ("1M", 1e-3), ("3.7e-12", 3.7e-12),
    ("{2.4k*rscale}", 2880.0), ("{(1+1)*3p}", 6e-12), ("{-2*cwire}", -0.3e-15),
    ("'1.4p*cscale'", 1.68e-12), ("{1p/2}", 0.5e-12),
])
def test_values_and_expressions(text, value):
    assert blocks.evaluate(text, {"rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15}) == \
        pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [
    "{2.4k*foo}", "{sqrt(2)}", "2.4kohm", "{2.4k**2}", "{rscale.real}", "{1/0}", "{}", "x1",
])
def test_unreadable_values_are_refused(text):
    with pytest.raises(ValueError):
        blocks.evaluate(text, {"rscale": 1.0})


# filter

REFERENCE = """* third-order filter as sized once, with wire load
.subckt qs_filter in out c1 vss
R1 in c1 {2.4k*rscale}
C1 c1 vss {180p*cscale}
C2 in vss {3.7p*cscale}
R3 in out {2.4k*rscale}
C3 out vss {1.4p*cscale}

Cin in vss {cwire}
Cc1 c1 vss {cwire}
Cout out vss {cwire}
.ends qs_filter
"""


def test_filter_of_known_text_at_two_corners():
    values = blocks.filter_values(REFERENCE, TYPICAL)
    assert values["r1_ohm"] == pytest.approx(2.4e3)
    assert values["r3_ohm"] == pytest.approx(2.4e3)
    # each node's wire load joins its filter capacitor
    assert values["c1_f"] == pytest.approx(180e-12 + 0.15e-15, rel=1e-12, abs=0)
    assert values["c2_f"] == pytest.approx(3.7e-12 + 0.15e-15, rel=1e-12, abs=0)
    assert values["c3_f"] == pytest.approx(1.4e-12 + 0.15e-15, rel=1e-12, abs=0)

    values = blocks.filter_values(REFERENCE, {**SLOW, "rscale": 0.8, "cscale": 1.2})
    assert values["r1_ohm"] == pytest.approx(1.92e3)
    assert values["c1_f"] == pytest.approx(216e-12 + 0.15e-15, rel=1e-12, abs=0)
    assert values["c3_f"] == pytest.approx(1.68e-12 + 0.15e-15, rel=1e-12, abs=0)


def test_filter_of_the_circuit_follows_the_corner():
    bare = blocks.filter_values(FILTER, {**TYPICAL, "cwire": 0.0})
    assert all(value > 0 for value in bare.values())
    assert blocks.filter_values(FILTER, TYPICAL) == pytest.approx(
        {key: value + (0.15e-15 if key.startswith("c") else 0.0) for key, value in bare.items()},
        rel=1e-12)
    scaled = blocks.filter_values(FILTER, {**SLOW, "rscale": 1.2, "cscale": 0.8, "cwire": 0.0})
    for key, value in bare.items():
        factor = 1.2 if key.startswith("r") else 0.8
        assert scaled[key] == pytest.approx(value * factor, rel=1e-12)


def test_filter_found_among_other_cells():
    text = "* other cell\n.subckt qs_other a b\nR1 a b 1k\n.ends\n" + FILTER
    assert blocks.filter_values(text, TYPICAL) == blocks.filter_values(FILTER, TYPICAL)


def test_filter_in_another_layout_of_the_same_netlist():
    text = """* same filter, reordered, other port names, continuations and comments
.SUBCKT qs_filter a b n vss
C3 b vss {1.4p*cscale}
R3 a b
+ {2.4k*rscale}
R1 n a {2.4k*rscale} $ series resistor
C1 n vss {180p*cscale}
C2 vss a 3.7p
.ENDS qs_filter
"""
    values = blocks.filter_values(text, TYPICAL)
    assert values == pytest.approx({"r1_ohm": 2.4e3, "c1_f": 180e-12, "c2_f": 3.7e-12,
                                    "r3_ohm": 2.4e3, "c3_f": 1.4e-12}, rel=1e-9, abs=0)


def garble(pattern, replacement, text=FILTER):
    """The circuit's filter with one line pattern changed; the pattern must be there."""
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count == 0:
        raise AssertionError(f"{pattern!r} is not in the filter")
    return changed


@pytest.mark.parametrize("make", [
    lambda: garble(r"^R3 .*\n", ""),                                     # no R3
    lambda: garble(r"^C\w* c1 vss .*\n", ""),                            # nothing on c1
    lambda: garble(r"^R1 in c1", "R1 in out"),                           # R1 in R3's place
    lambda: garble(r"^R1 in c1", "R1 in mid"),                           # internal node
    lambda: garble(r"^C2 in vss", "C2 in out"),                          # floating capacitor
    lambda: garble(r"^(C3 out vss \{[^}]*)\}", r"\1*k}"),                # unknown parameter
    lambda: garble(r"^(C3 out vss \{[^}]*\})", r"\1 m=2"),               # extra parameter
    lambda: garble(r"^C3 out vss", "L3 out vss"),                        # an inductor
    lambda: garble(r"^(R1 in c1 \{)", r"\1-"),                           # negative value
    lambda: garble(r"^(R1 in c1 .*)$", "\\1\nR1b in c1 10k"),             # parallel resistor
    lambda: garble(r"^\.ends.*$", ""),
    lambda: garble(r"^(\.subckt qs_filter in out c1) vss", r"\1"),
    lambda: garble(r"^(\.subckt qs_filter in out c1 vss)", r"\1 r=1"),
    lambda: garble(r"^(C1 c1 vss)", ".param x=1\n\\1"),
    lambda: garble(r"^(R1 in c1 )\S+", r"\g<1>0"),                       # a short
    lambda: garble(r"^C1 c1 vss .*\n", "", REFERENCE.replace("{cwire}", "0")),
    lambda: FILTER + FILTER,
    lambda: FILTER.replace("qs_filter", "qs_lowpass"),
    lambda: "",
])
def test_garbled_filters_are_refused(make):
    with pytest.raises(ValueError):
        blocks.filter_values(make(), TYPICAL)


# ring frequency

def ring_edges(period, start=0.05e-9, stop=2.2e-9, creep=0.0, tau=0.4e-9, alternate=0.0):
    """Rising edges of a ring whose period creeps up to its final value and alternates."""
    edges = [start]
    while True:
        k = len(edges)
        step = period * (1 - creep * math.exp(-edges[-1] / tau)) + alternate * (-1) ** k
        if edges[-1] + step > stop:
            return np.array(edges)
        edges.append(edges[-1] + step)


def test_settled_frequency_of_an_alternating_ring():
    edges = ring_edges(100e-12, alternate=3e-12)
    assert blocks.settled_frequency(edges, 1.0e-9) == pytest.approx(10e9, rel=1e-9)
    # an odd count of periods would read 3% off
    use = edges[edges >= 1.0e-9]
    odd = use[:len(use) - 1 + (len(use) - 1) % 2]
    assert (len(odd) - 1) % 2 == 1
    assert abs((len(odd) - 1) / (odd[-1] - odd[0]) / 10e9 - 1) > 1e-3


def test_settled_frequency_ignores_the_start():
    edges = ring_edges(100e-12, creep=0.2, tau=0.2e-9)
    settled = blocks.settled_frequency(edges, 1.0e-9)
    assert settled == pytest.approx(10e9, rel=3e-3)
    assert blocks.settled_frequency(edges, 0.0) > 10.1e9


def test_settled_frequency_needs_two_periods():
    edges = ring_edges(600e-12)
    with pytest.raises(ValueError):
        blocks.settled_frequency(edges, 1.0e-9)
    with pytest.raises(ValueError):
        blocks.settled_frequency(edges[::-1], 0.0)


@pytest.mark.parametrize("period", [450e-12, 600e-12, 800e-12])
def test_longer_stop_gives_two_periods_at_any_phase(period):
    stop = blocks.longer_stop(ring_edges(period))
    assert stop < blocks.RING_SETTLE + 3.5 * period
    for start in np.linspace(0.01e-9, period, 13):
        edges = ring_edges(period, start=start, stop=stop)
        assert blocks.settled_frequency(edges, blocks.RING_SETTLE) == \
            pytest.approx(1 / period, rel=1e-9)


def test_longer_stop_needs_a_period():
    with pytest.raises(ValueError):
        blocks.longer_stop([0.3e-9])


# detector pulses

def pulse(t, rise, fall, vdd=0.7, edge=5e-12):
    return vdd * np.clip(np.minimum((t - rise) / edge + 0.5, (fall - t) / edge + 0.5), 0, 1)


def test_overlap_is_from_the_later_rise_to_the_earlier_fall():
    t = np.arange(0, 3e-9, 0.5e-12)
    up = pulse(t, 1.000e-9, 1.050e-9) + pulse(t, 2.000e-9, 2.030e-9)
    dn = pulse(t, 1.012e-9, 1.047e-9) + pulse(t, 2.000e-9, 2.030e-9)
    assert blocks.overlap_width(t, up, dn, 0.35) == pytest.approx(35e-12, abs=0.2e-12)
    assert blocks.overlap_width(t, dn, up, 0.35) == pytest.approx(35e-12, abs=0.2e-12)
    assert blocks.overlap_width(t, up, dn, 0.35, after=1.5e-9) == \
        pytest.approx(30e-12, abs=0.2e-12)


def test_pulses_that_never_overlap_have_no_reset():
    t = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(ValueError):
        blocks.overlap_width(t, pulse(t, 0.5e-9, 0.6e-9), pulse(t, 0.7e-9, 0.8e-9), 0.35)


# detector run

PHASES = [0.0, 0.0] + [float(x) for x in range(-16, 17, 2)]


def detector_waves(phases, zero_ps=2.0, switch_ps=-3.0, reset=49e-12, icp=60e-6, delay=60e-12,
                   period=blocks.DETECTOR_PERIOD, first=blocks.SAMPLER_FIRST, vdd=0.7):
    """Ideal detector: up from the reference edge, dn from the div edge, both cleared a reset
    after the later one. The pump current follows up minus dn, with a fixed charge each cycle
    that puts the zero-charge point at zero_ps, and early holds the decision for the cycle."""
    t = np.arange(0, first + len(phases) * period, 0.25e-12)
    up, dn, early, ref = (np.zeros_like(t) for _ in range(4))
    current = np.zeros_like(t)
    for index, phase in enumerate(phases):
        edge = first + index * period + delay
        late = edge + phase * 1e-12
        stop = max(edge, late) + reset
        up += pulse(t, edge, stop, vdd, 1e-12)
        dn += pulse(t, late, stop, vdd, 1e-12)
        ref += pulse(t, edge, edge + period / 2, vdd, 1e-12)
        if phase < switch_ps:
            early += pulse(t, edge + 0.1e-9, edge + period - 0.1e-9, vdd, 1e-12)
        # offset charge as a 100 ps pulse after the reset
        offset = np.where((t >= stop) & (t < stop + 100e-12), -icp * zero_ps * 1e-12 / 100e-12, 0)
        current += offset
    current += icp * (up - dn) / vdd
    return t, current, up, dn, early, ref


def test_detector_figures_of_an_ideal_detector():
    waves = detector_waves(PHASES)
    result = blocks.detector_figures(*waves, PHASES, 0.7)
    assert result["reset_pulse_s"] == pytest.approx(49e-12, abs=0.1e-12)
    assert result["zero_charge_s"] == pytest.approx(2e-12, abs=0.05e-12)
    assert result["switch_s"] == pytest.approx(-3e-12, abs=1e-16)
    assert result["gain_fc_per_ps"] == pytest.approx(0.06, rel=0.01)
    assert result["decisions"] == [1] * 7 + [0] * 10

    waves = detector_waves(PHASES, zero_ps=-5.0, switch_ps=7.0, reset=30e-12, icp=120e-6)
    result = blocks.detector_figures(*waves, PHASES, 0.7)
    assert result["reset_pulse_s"] == pytest.approx(30e-12, abs=0.1e-12)
    assert result["zero_charge_s"] == pytest.approx(-5e-12, abs=0.05e-12)
    assert result["switch_s"] == pytest.approx(7e-12, abs=1e-16)
    assert result["gain_fc_per_ps"] == pytest.approx(0.12, rel=0.01)


def test_detector_figures_skip_the_release_edges():
    waves = list(detector_waves(PHASES))
    t, ref = waves[0], waves[5]
    release = blocks.DETECTOR_RELEASE
    waves[5] = ref + pulse(t, release, release + blocks.DETECTOR_PERIOD / 2)
    waves[2] = waves[2] + pulse(t, release, release + 49e-12)
    waves[3] = waves[3] + pulse(t, release, release + 49e-12)
    result = blocks.detector_figures(*waves, PHASES, 0.7)
    assert result["reset_pulse_s"] == pytest.approx(49e-12, abs=0.1e-12)
    assert result["zero_charge_s"] == pytest.approx(2e-12, abs=0.05e-12)
    assert result["switch_s"] == pytest.approx(-3e-12, abs=1e-16)
    assert result["decisions"] == [1] * 7 + [0] * 10


def test_detector_gain_follows_the_sign_of_the_current():
    t, current, up, dn, early, ref = detector_waves(PHASES, zero_ps=4.0)
    result = blocks.detector_figures(t, -current, up, dn, early, ref, PHASES, 0.7)
    assert result["zero_charge_s"] == pytest.approx(4e-12, abs=0.05e-12)
    assert result["gain_fc_per_ps"] == pytest.approx(-0.06, rel=0.01)


def test_detector_reset_is_taken_in_the_last_settling_cycle():
    phases = [0.0, 0.0, 0.0] + PHASES[2:]
    waves = detector_waves(phases)
    result = blocks.detector_figures(*waves, phases, 0.7, settle=3)
    assert result["reset_pulse_s"] == pytest.approx(49e-12, abs=0.1e-12)
    assert len(result["decisions"]) == 17


def test_detector_figures_refuse_a_broken_run():
    t, current, up, dn, early, ref = detector_waves(PHASES)
    # a missing reference edge
    cut = t < blocks.SAMPLER_FIRST + 18 * blocks.DETECTOR_PERIOD - 0.2e-9
    gap = ref.copy()
    gap[~cut] = 0.0
    with pytest.raises(RuntimeError):
        blocks.detector_figures(t, current, up, dn, early, gap, PHASES, 0.7)
    # a sampler that never decides early
    with pytest.raises(ValueError):
        blocks.detector_figures(t, current, up, dn, early * 0, ref, PHASES, 0.7)
    # a pump that gives no charge
    with pytest.raises(ValueError):
        blocks.detector_figures(t, current * 0, up, dn, early, ref, PHASES, 0.7)
    # dn never rises, so there is no reset
    with pytest.raises(ValueError):
        blocks.detector_figures(t, current, up, dn * 0, early, ref, PHASES, 0.7)
    # a run shorter than its cycles
    short = t < t[-1] / 2
    with pytest.raises((ValueError, RuntimeError)):
        blocks.detector_figures(t[short], current[short], up[short], dn[short], early[short],
                                ref[short], PHASES, 0.7)
    with pytest.raises(ValueError):
        blocks.detector_figures(t, current, up, dn, early, ref, PHASES, 0.7, settle=0)


def test_release_pulse_comes_before_the_cycles():
    text = blocks.edge_pwl(2e-9, [0.0, 4.0], 0.5e-9, 1.2e-9, release=0.2e-9)
    values = [float(x.replace("{vdd}", "1")) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1:5] == pytest.approx([0.19e-9, 0.21e-9, 0.69e-9, 0.71e-9], abs=1e-18)
    rises = [0.5 * (times[k] + times[k + 1]) for k in range(1, len(times), 4)]
    assert rises == pytest.approx([0.2e-9, 2e-9, 3.2e-9 + 4e-12], abs=1e-18)
    assert levels == [0.0] + [0.0, 1.0, 1.0, 0.0] * 3
    assert np.all(np.diff(times) > 0)
    # a release that runs into the first cycle, or starts at zero, is refused
    for release in (1.6e-9, 0.0):
        with pytest.raises(ValueError):
            blocks.edge_pwl(2e-9, [0.0], 0.5e-9, 1.2e-9, release=release)


def test_edge_pwl_places_each_cycle():
    text = blocks.edge_pwl(2e-9, [0.0, -16.0, 4.0], 0.5e-9, 1.2e-9)
    values = [float(x.replace("{vdd}", "1")) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[:2] == [0.0, pytest.approx(2e-9 - 10e-12, rel=1e-9, abs=0)]
    rises = [0.5 * (times[k] + times[k + 1]) for k in range(1, len(times), 4)]
    assert rises == pytest.approx([2e-9, 3.2e-9 - 16e-12, 4.4e-9 + 4e-12], abs=1e-18)
    falls = [0.5 * (times[k] + times[k + 1]) for k in range(3, len(times), 4)]
    assert np.allclose(np.array(falls) - np.array(rises), 0.5e-9, atol=1e-18)
    assert levels == [0.0] + [0.0, 1.0, 1.0, 0.0] * 3
    assert np.all(np.diff(times) > 0)


def test_detector_deck_runs_at_its_own_cycle():
    phases = [0.0, 0.0, -2.0, 2.0]
    deck = blocks.detector_deck(phases)
    period = blocks.DETECTOR_PERIOD
    assert deck.count(".control") == 1
    ref = re.search(r"^Vref refs 0 (pwl\(.*\))$", deck, re.MULTILINE).group(1)
    div = re.search(r"^Vdiv divs 0 (pwl\(.*\))$", deck, re.MULTILINE).group(1)
    release = blocks.DETECTOR_RELEASE
    assert ref == blocks.edge_pwl(blocks.SAMPLER_FIRST, [0.0] * 4, period / 2, period, release)
    assert div == blocks.edge_pwl(blocks.SAMPLER_FIRST, phases, pump.DIV_HIGH, period, release)
    tran = re.search(r"^tran \S+ (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert float(tran.group(1)) == pytest.approx(blocks.SAMPLER_FIRST + 4 * period)
    assert tran.group(2) == blocks.DETECTOR_MAX_STEP
    # the loop bench's tolerances, once, and the detector steered to its cleared state
    assert re.findall(r"^\.options method=trap.*$", deck, re.MULTILINE) == [
        ".options method=trap reltol=1e-4 chgtol=1e-15"]
    assert re.search(r"^\.nodeset v\(up\)=0 v\(dn\)=0 v\(upb\)=\{vdd\} v\(dnb\)=\{vdd\}$", deck,
                     re.MULTILINE)
    assert re.search(r"^save vsense#branch up dn early ref$", deck, re.MULTILINE)
    assert re.search(r"^wrdata phase.dat i\(Vsense\) v\(up\) v\(dn\) v\(early\) v\(ref\)$",
                     deck, re.MULTILINE)
    # the pump bench's own circuit is kept
    for line in ("Xpfd vdd 0 ref div up upb dn dnb qs_pfd", "Vsense out in 0"):
        assert line in deck


def test_a_source_is_replaced_once_or_not_at_all():
    circuit = "V1 a 0 dc 1\nVref refs 0 pwl(0 0 1n 1)\nR1 a 0 1k\n"
    changed = blocks.replace_source(circuit, "Vref", "pwl(0 1)")
    assert changed == "V1 a 0 dc 1\nVref refs 0 pwl(0 1)\nR1 a 0 1k\n"
    with pytest.raises(ValueError):
        blocks.replace_source(circuit, "Vdiv", "pwl(0 1)")
    with pytest.raises(ValueError):
        blocks.replace_source(circuit + "vref x 0 1\n", "Vref", "pwl(0 1)")


# divider latency

T_IN = 1 / 6e9


def divider_edges(counts, delay=49e-12, prescaler_delay=20e-12, first_delay=None):
    clock = 1e-9 + T_IN * np.arange(sum(counts) + 40)
    prescaler = clock[::2] + prescaler_delay
    launch = np.concatenate(([8], 8 + np.cumsum(counts)))
    div = clock[launch] + delay
    if first_delay is not None:
        div[0] = clock[launch[0]] + first_delay
    return clock, prescaler, div


def test_latency_of_known_edges():
    clock, prescaler, div = divider_edges([24, 24], first_delay=60e-12)
    # the start-up edge is left out
    assert blocks.latency(clock, prescaler, div, 24) == pytest.approx(49e-12, abs=1e-16)
    clock, prescaler, div = divider_edges([24], delay=120e-12)
    assert blocks.latency(clock, prescaler, div, 24) == pytest.approx(120e-12, abs=1e-16)


def test_latency_refuses_a_wrong_ratio_or_a_moving_edge():
    clock, prescaler, div = divider_edges([24, 22])
    with pytest.raises(ValueError):
        blocks.latency(clock, prescaler, div, 24)
    clock, prescaler, div = divider_edges([24, 24, 24])
    div[2] += 3e-12
    with pytest.raises(ValueError):
        blocks.latency(clock, prescaler, div, 24)
    with pytest.raises(ValueError):
        blocks.latency(clock, prescaler, div[:1], 24)


# decks

def test_trim_levels_are_binary_lsb_first():
    assert blocks.trim_levels(0, 0.7) == [0.0] * 5
    assert blocks.trim_levels(1, 0.7) == [0.7, 0.0, 0.0, 0.0, 0.0]
    assert blocks.trim_levels(16, 0.7) == [0.0, 0.0, 0.0, 0.0, 0.7]
    assert blocks.trim_levels(22, 0.7) == [0.0, 0.7, 0.7, 0.0, 0.7]
    for code in (-1, 32):
        with pytest.raises(ValueError):
            blocks.trim_levels(code, 0.7)


def test_circuit_part_of_the_bench_decks():
    for deck in (vco.deck(3, [0.1, 0.2], "x"), pump.dc_deck(0, True, False)):
        circuit = blocks.before_control(deck)
        assert ".control" not in circuit.lower() and ".endc" not in circuit.lower()
        assert circuit.strip() and deck.startswith(circuit)
    with pytest.raises(ValueError):
        blocks.before_control("V1 a 0 1\n")
    with pytest.raises(ValueError):
        blocks.before_control(".control\nop\n.endc\n.control\nop\n.endc\n")


def test_ring_deck_gives_each_point_its_own_length():
    deck = blocks.ring_deck(5, [0.1, 0.4], [2.2e-9, 3.1e-9], "band5")
    control = deck[deck.lower().index(".control"):]
    assert re.findall(r"alterparam vc = (\S+)", control) == ["0.1000", "0.4000"]
    assert re.findall(r"tran \S+ (\S+)", control) == ["2.2000e-09", "3.1000e-09"]
    assert re.findall(r"wrdata (\S+)", control) == ["band5_0.txt", "band5_1.txt"]
    # band 5 drives b0 and b2 high
    assert re.search(r"^Vin_b0 \S+ 0 \{0\*vdd\}", deck, re.MULTILINE)
    assert re.search(r"^Vin_b1 \S+ 0 \{1\*vdd\}", deck, re.MULTILINE)
    with pytest.raises(ValueError):
        blocks.ring_deck(5, [0.1, 0.4], [2.2e-9], "band5")


START = {"nbias": 0.39158, "pbias": 0.28475, "rbias": 0.36189, "xrb.diode": 0.36201}


def test_ring_deck_holds_the_bias_lines_when_given():
    deck = blocks.ring_deck(4, [0.1, 0.4], [2.2e-9, 2.2e-9], "band4", START)
    found = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"^\.ic (.*)$", deck,
                                                               re.MULTILINE).group(1)))
    assert {node: float(value) for node, value in found.items()} == {"osc": 0.0, **START}
    assert re.findall(r"^\.ic .*$", blocks.ring_deck(4, [0.1], [2.2e-9], "band4"),
                      re.MULTILINE) == [".ic v(osc)=0"]


def ring_files(folder, name, freqs, stop=blocks.RING_STOP):
    t = np.arange(0, stop, 0.5e-12)
    for index, freq in enumerate(freqs):
        v = 0.35 * (1 + np.sin(2 * np.pi * freq * t))
        np.savetxt(Path(folder) / f"{name}_{index}.txt", np.column_stack([t, v]))


def test_band_curve_holds_the_seed_in_both_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("QS_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    decks = []

    def run(deck, folder, name, cells):
        decks.append((name, deck))
        folder.mkdir(parents=True, exist_ok=True)
        if name == "band2":
            ring_files(folder, name, [7.0e9, 1.2e9])
        else:
            ring_files(folder, name, [1.2e9], stop=4.0e-9)
    monkeypatch.setattr(blocks.spice, "run", run)
    curve = blocks.band_curve(tmp_path, 2, [0.2, 0.4], START)
    assert curve["vctrl_v"] == [0.2, 0.4]
    assert curve["freq_hz"] == pytest.approx([7.0e9, 1.2e9], rel=1e-4)
    assert [name for name, _ in decks] == ["band2", "band2_long"]
    for _, deck in decks:
        assert "v(pbias)=0.284750" in re.search(r"^\.ic .*$", deck, re.MULTILINE).group(0)


def test_a_failed_band_sweep_falls_back_and_says_so(monkeypatch, tmp_path, capsys):
    def run(deck, folder, name, cells):
        raise blocks.spice.SimError("Transient op failed, timestep too small")
    calls = []

    def one_by_one(folder, band, voltages):
        calls.append((folder, band, list(voltages)))
        return [5.0e9, 6.5e9]
    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.ring, "points_one_by_one", one_by_one)
    curve = blocks.band_curve(tmp_path, 6, [0.2, 0.4], START)
    assert curve == {"vctrl_v": [0.2, 0.4], "freq_hz": [5.0e9, 6.5e9]}
    assert calls == [(tmp_path / "band6" / "points", 6, [0.2, 0.4])]
    assert "band 6 sweep: no operating point, each point on its own" in capsys.readouterr().out


def test_pump_deck_steps_every_code():
    deck = blocks.pump_deck("dn", 0.7)
    control = deck[deck.lower().index(".control"):]
    sweeps = control.split("dc Vo")
    assert len(sweeps) == 33
    for code, block in enumerate(sweeps[:-1]):
        levels = dict(re.findall(r"alter vt(\d) dc = (\S+)", block))
        assert levels == {str(bit): f"{0.7 if code >> bit & 1 else 0.0:.4f}" for bit in range(5)}
    assert "wrdata dn_code31.dat" in control
    assert control.count("dc Vo 0.66 0.05 -0.01") == 32
    # dn on and up off in the circuit
    assert re.search(r"^Vd dn 0 \{vdd\}", deck, re.MULTILINE)
    assert re.search(r"^Vu up 0 \{0\}", deck, re.MULTILINE)
    with pytest.raises(ValueError):
        blocks.pump_deck("both", 0.7)


def fake_sweeps(monkeypatch, tmp_path, mode, drop=None):
    """pump_sweep on written files: downward sweeps, i(Vo) = -(code + 10 vctrl) uA."""
    def run(deck, folder, name, cells):
        folder.mkdir(parents=True, exist_ok=True)
        volts = [0.66] + list(blocks.pump_grid()[::-1])
        for code in range(32):
            # the lead point above the grid reads wrong, as an unsettled first point would
            rows = [f"{v:.3f} {-(code + 10 * v + (50 if v > 0.655 else 0)) * 1e-6:.6e}"
                    for v in volts]
            if code == drop:
                rows = rows[:-1]
            (folder / f"{mode}_code{code}.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(blocks.spice, "run", run)
    return blocks.pump_sweep(tmp_path, mode, 0.7)


def test_pump_sweep_reads_downward_sweeps_onto_the_grid(monkeypatch, tmp_path):
    up = fake_sweeps(monkeypatch, tmp_path, "up")
    dn = fake_sweeps(monkeypatch, tmp_path, "dn")
    assert len(up) == 32 and all(len(row) == 61 for row in up)
    # the first point is at 0.05 V, and dn is counted out of the node
    assert up[3][0] == pytest.approx(-3.5e-6) and up[3][-1] == pytest.approx(-9.5e-6)
    assert all(row[-1] > -50e-6 for row in up)
    assert dn[3][0] == pytest.approx(3.5e-6) and dn[31][-1] == pytest.approx(37.5e-6)


def test_pump_sweep_refuses_a_short_sweep(monkeypatch, tmp_path):
    with pytest.raises(RuntimeError):
        fake_sweeps(monkeypatch, tmp_path, "up", drop=7)


@pytest.mark.parametrize("window, ends", [
    ((0.104, 0.575), (0.10, 0.60)),
    ((0.084, 0.640), (0.05, 0.65)),
    ((0.120, 0.620), (0.10, 0.65)),
    ((0.070, 0.500), (0.05, 0.60)),
])
def test_ring_voltages_span_the_pump_window(window, ends):
    voltages = blocks.ring_voltages(window)
    assert (voltages[0], voltages[-1]) == pytest.approx(ends)
    assert voltages[0] <= window[0] and voltages[-1] >= window[1]
    assert np.all(np.diff(voltages) > 0)
    assert set(blocks.RING_VOLTAGES) <= set(voltages)
    assert len(voltages) == 6 + (ends[0] < 0.1) + (ends[1] > 0.6)


def test_pump_grid():
    grid = blocks.pump_grid()
    assert len(grid) == 61
    assert grid[0] == pytest.approx(0.05) and grid[-1] == pytest.approx(0.65)
    assert np.allclose(np.diff(grid), 0.01)


# assembly

def made_up():
    grid = blocks.pump_grid()
    vctrl = list(blocks.RING_VOLTAGES)
    bands = [{"vctrl_v": vctrl, "freq_hz": [(2e9 + 0.5e9 * b) * (1 + v) for v in vctrl]}
             for b in range(8)]
    up = [[2.5e-6 * (8 + code)] * len(grid) for code in range(32)]
    dn = [[2.4e-6 * (8 + code)] * len(grid) for code in range(32)]
    return dict(generator="benches/blocks.py at tt: test figures", entry=TYPICAL,
                filters={"r1_ohm": 2.4e3, "c1_f": 180e-12, "c2_f": 3.7e-12, "r3_ohm": 2.4e3,
                         "c3_f": 1.4e-12},
                bands=bands, pump_grid_v=list(grid), up=up, dn=dn, window=(0.15, 0.55),
                detector={"reset_pulse_s": 38e-12, "zero_charge_s": 2e-12, "switch_s": -5e-12},
                divider_latency=49e-12, preset={"voltage_v": 0.35, "resistance_ohm": 180.0})


def test_assembly_of_known_figures():
    figures = blocks.assemble(**made_up())
    assert list(figures)[0] == "generator"
    assert figures["corner"] == "tt"
    assert figures["vdd_v"] == 0.70 and figures["temp_c"] == 25.0
    assert figures["rscale"] == 1.0 and figures["cscale"] == 1.0
    assert figures["fref_hz"] == 250e6
    assert figures["filter"]["c1_f"] == 180e-12
    assert len(figures["bands"]) == 8
    assert figures["bands"][7]["freq_hz"][0] == pytest.approx(5.5e9 * 1.1)
    assert len(figures["pump"]["up_a"]) == 32
    assert figures["pump"]["up_a"][16][0] == pytest.approx(60e-6)
    assert figures["pump"]["dn_a"][31][-1] == pytest.approx(93.6e-6)
    assert figures["window_v"] == [0.15, 0.55]
    assert figures["reset_pulse_s"] == 38e-12
    # switch point minus zero-charge point, not the other way round
    assert figures["sampler_offset_s"] == pytest.approx(-7e-12, rel=1e-9, abs=0)
    assert figures["sampler_code"] == 16
    assert figures["sampler_vctrl_v"] == 0.35
    assert figures["divider_latency_s"] == 49e-12
    assert figures["preset"] == {"voltage_v": 0.35, "resistance_ohm": 180.0}
    assert "drift" not in figures
    assert json.loads(json.dumps(figures)) == figures


def broken(change):
    parts = made_up()
    change(parts)
    return parts


@pytest.mark.parametrize("change", [
    lambda p: p.update(generator=""),
    lambda p: p["filters"].pop("c3_f"),
    lambda p: p["filters"].update(r1_ohm=float("nan")),
    lambda p: p["filters"].update(c2_f=0.0),
    lambda p: p["bands"].pop(),
    lambda p: p["bands"][3].update(vctrl_v=p["bands"][3]["vctrl_v"][:3],
                                   freq_hz=p["bands"][3]["freq_hz"][:3]),
    lambda p: p["bands"][2].update(freq_hz=p["bands"][2]["freq_hz"][:-1]),
    lambda p: p["bands"][1].update(vctrl_v=p["bands"][1]["vctrl_v"][::-1]),
    lambda p: p["bands"][5]["freq_hz"].__setitem__(2, float("inf")),
    lambda p: p["bands"][5].pop("freq_hz"),
    lambda p: p["bands"][0].update(vctrl_v=[0.2, 0.3, 0.4, 0.5, 0.6, 0.7]),
    lambda p: p.update(pump_grid_v=p["pump_grid_v"][::-1]),
    lambda p: p["up"].pop(),
    lambda p: p["dn"][16].pop(),
    lambda p: p["dn"][4].__setitem__(0, float("nan")),
    lambda p: p.update(window=(0.55, 0.15)),
    lambda p: p.update(window=(0.15,)),
    lambda p: p["detector"].pop("switch_s"),
    lambda p: p["detector"].update(reset_pulse_s=0.0),
    lambda p: p.update(divider_latency=None),
    lambda p: p.update(divider_latency=-1e-12),
    lambda p: p["preset"].pop("voltage_v"),
    lambda p: p["preset"].update(resistance_ohm=-5.0),
    lambda p: p.update(entry={k: v for k, v in TYPICAL.items() if k != "temp"}),
])
def test_missing_or_bad_pieces_fail(change):
    with pytest.raises(ValueError):
        blocks.assemble(**broken(change))


def test_description_names_the_script_and_corner():
    text = blocks.description(SLOW)
    assert text.startswith("benches/blocks.py at ss")
    assert "0.665 V" in text and "125 C" in text


@pytest.mark.parametrize("volts, ends", [
    (0.3412, (0.34, 0.35)), (0.34, (0.34, 0.35)), (0.05, (0.05, 0.06)), (0.65, (0.64, 0.65)),
    (0.6499, (0.64, 0.65)),
])
def test_bracket_holds_the_voltage(volts, ends):
    low, high = blocks.bracket(volts)
    assert (low, high) == pytest.approx(ends)
    assert low <= volts <= high


@pytest.mark.parametrize("volts", [0.049, 0.651, float("nan")])
def test_bracket_refuses_a_voltage_off_the_grid(volts):
    with pytest.raises(ValueError):
        blocks.bracket(volts)


def test_pump_deck_sweeps_only_the_codes_and_span_given():
    deck = blocks.pump_deck("up", 0.7, [5, 21], (0.34, 0.35), "trim_up")
    control = deck[deck.lower().index(".control"):]
    assert control.count("dc Vo 0.36 0.34 -0.01") == 2
    assert "wrdata trim_up_code5.dat" in control and "wrdata trim_up_code21.dat" in control
    assert "code0.dat" not in control
    assert list(blocks.pump_grid((0.34, 0.35))) == pytest.approx([0.34, 0.35])
    with pytest.raises(ValueError):
        blocks.pump_grid((0.341, 0.349))
