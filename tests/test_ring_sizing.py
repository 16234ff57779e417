import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_sizing  # noqa: E402

CELL = """.subckt qs_buffer vdd vss in out
Nctrl a b c d nmos_slvt l=40n nfin=8 m=12
.ends qs_buffer
.subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc
Nctrl pg vctrl sdeg vss nmos_slvt l=40n nfin=8 m=12 $ m=12 for the offset of twelve
Rdeg sdeg vss {633*rscale}
Nptail1 sp1 pg vdd vdd pmos_slvt l=40n nfin=336 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
Npinv1 n1 osc sp1 vdd pmos_slvt l=20n nfin=128 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
Cfix1 n1 vss {30f*cscale}
Cbank17 n1 x17 {14.4f*cscale}
Nbank17 x17 g7 vss vss nmos_lvt l=20n nfin=14 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7
.ends qs_vco
"""
DESIGN = {"scale": 2.0, "cfix": 12.0, "bank": (40, 35, 30, 25, 20, 15, 9.6)}


def test_sized_ring_scales_the_ring_alone():
    text, changed = ring_sizing.sized_ring(CELL, DESIGN)
    lines = text.splitlines()
    assert lines[1] == "Nctrl a b c d nmos_slvt l=40n nfin=8 m=12"
    assert lines[4] == ("Nctrl pg vctrl sdeg vss nmos_slvt l=40n nfin=8 m=24 "
                        "$ m=12 for the offset of twelve")
    assert lines[5] == "Rdeg sdeg vss {316.5*rscale}"
    assert "nfin=672 asej=6.1690e-13" in lines[6]
    assert "nfin=256 " in lines[7]
    assert lines[8] == "Cfix1 n1 vss {12.00f*cscale}"
    assert lines[9] == "Cbank17 n1 x17 {9.60f*cscale}"
    assert "nfin=10 " in lines[10] and "psej=6.0800e-07" in lines[10]
    assert changed == 7


def test_sized_ring_of_the_first_sizes_changes_no_size():
    text, _ = ring_sizing.sized_ring(CELL, {"scale": 1.0, "cfix": 30.0,
                                            "bank": ring_sizing.BANK_FF})
    for before, after in zip(CELL.splitlines(), text.splitlines()):
        keep = [word for word in before.split() if not word.startswith(("asej", "adej", "psej",
                                                                        "pdej", "{"))]
        assert keep == [word for word in after.split() if not word.startswith(
            ("asej", "adej", "psej", "pdej", "{"))]


def test_limit_goes_under_rdeg():
    text, _ = ring_sizing.sized_ring(CELL, dict(DESIGN, limit={"m": 30}))
    assert "Rdeg sdeg slim {316.5*rscale}" in text
    assert "Nlim slim rbias vss vss nmos_slvt l=40n nfin=2 m=30 " in text


@pytest.mark.parametrize("design", [dict(DESIGN, bank=(1, 2, 3)), dict(DESIGN, scale=0.0),
                                    dict(DESIGN, bank=(40, 35, 30, 25, 20, 15, -1))])
def test_garbled_design_fails(design):
    with pytest.raises(ValueError):
        ring_sizing.sized_ring(CELL, design)
