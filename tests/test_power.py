import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

DECK = (ROOT / "tests" / "cases" / "power" / "step.sp").read_text()


def test_every_supplied_instance_gets_its_branch():
    deck, branches = power.split_supplies(DECK)
    assert [path for _, path, _ in branches] == [
        "xcore.xdiv.xpre", "xcore.xdiv.xd1", "xcore.xdiv.xd3", "xcore.xdiv.xres",
        "xcore.xbias", "xcore.xpump", "xcore.xdiv"]
    assert branches[4][0] == "i(v.xcore.vsxbias)"
    assert "Xbias vdd_xbias vss pd nbias pbias qs_bias" in deck
    assert "Vsxbias vdd vdd_xbias 0" in deck
    # the filter has no supply, and the tie-high of the last cell stays on vdd
    assert "Xfil cp vctrl c1 vss qs_filter" in deck
    assert "Xd3 vdd_xd3 vss q2 k2 end1 q3 vdd end3 qs_div23" in deck


def test_deck_without_the_core_fails():
    with pytest.raises(power.PowerError):
        power.split_supplies(DECK.replace("qs_core", "qs_other"))


def test_deck_cut_to_the_window():
    deck = power.shorten(DECK, 40e-9, ["v(ref)", "i(vdd)"], "power")
    assert "tran 1p 40.0000n 0 6.667e-13" in deck
    assert "wrdata power.txt v(ref) i(vdd)" in deck
    assert power.first_reference(DECK) == pytest.approx(2.5e-9)
    with pytest.raises(power.PowerError):
        power.shorten(DECK.replace("wrdata", "* wrdata"), 40e-9, [], "power")


def square(t, period, delay=0.0, vdd=0.7):
    return np.where(((t - delay) % period) < period / 2, vdd, 0.0)


def test_mean_powers_known_answer():
    t = np.linspace(0, 50e-9, 50001)
    ref = square(t, 4e-9, 1e-9)
    # a block drawing 1 mA for the first half of each cycle and one drawing 0.2 mA always
    first = np.where(((t - 1e-9) % 4e-9) < 2e-9, 1e-3, 0.0)
    second = np.full_like(t, 0.2e-3)
    total, shares, window = power.mean_powers(t, ref, -(first + second), [first, second], 0.7)
    assert shares[0] == pytest.approx(0.35e-3, rel=2e-3)
    assert shares[1] == pytest.approx(0.14e-3, rel=1e-6)
    assert total == pytest.approx(0.49e-3, rel=2e-3)
    assert window[1] - window[0] == pytest.approx(8 * 4e-9, rel=1e-3)


def test_too_few_reference_edges_fail():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(power.PowerError):
        power.mean_powers(t, square(t, 4e-9), np.zeros_like(t), [], 0.7)


@pytest.mark.parametrize("total, parts", [(2.4e-3, [1.0e-3, 1.2e-3]), (2.2e-3, [1.2e-3, 1.2e-3]),
                                          (0.0, [])])
def test_branches_must_add_up(total, parts):
    with pytest.raises(power.PowerError):
        power.check_sum(total, parts)


def test_blocks_take_the_divider_apart():
    _, branches = power.split_supplies(DECK)
    shares = [0.1e-3, 0.2e-3, 0.2e-3, 0.05e-3, 0.3e-3, 0.4e-3, 0.55e-3]
    result = power.blocks(branches, shares)
    assert result["qs_div23"]["mw"] == pytest.approx(0.4)
    assert result["qs_div23"]["instances"] == ["xcore.xdiv.xd1", "xcore.xdiv.xd3"]
    assert "qs_divider" not in result and "qs_divider, own devices" not in result
    shares[-1] = 0.65e-3
    assert power.blocks(branches, shares)["qs_divider, own devices"]["mw"] == pytest.approx(0.1)
