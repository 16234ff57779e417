#!/usr/bin/env python3
"""The ring's power at one band and vctrl, split into its control path and the rest."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco  # noqa: E402

DIODES = ("Npsum pg pg vdd vdd", "Npcopy ng pg vdd vdd")


def diodes_apart(text):
    """The netlist with the control path's two pmos diodes on a supply inside qs_vco, so the
    ring's own supply no longer carries the control path's current."""
    for diode in DIODES:
        if text.count(diode) != 1:
            raise ValueError(f"{text.count(diode)} lines start {diode!r}")
    if text.count(".ends qs_vco") != 1:
        raise ValueError("qs_vco has no single .ends")
    for diode in DIODES:
        text = text.replace(diode, diode.replace("vdd vdd", "vdiode vdiode"))
    return text.replace(".ends qs_vco", "Vdiode vdiode vss {vdd}\n.ends qs_vco")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float)
    args = parser.parse_args(argv)
    folder = spice.workdir(f"ring_power_{os.environ.get('QS_CORNER', 'tt')}")
    line = vco.bias_line(folder)
    text = spice.netlist(vco.CELLS)
    common = dict(start=line["start"], pbias=line["start"]["pbias"])
    whole = vco.run_band(folder, args.band, [args.vctrl], "whole", text=text, **common)
    apart = vco.run_band(folder, args.band, [args.vctrl], "apart", text=diodes_apart(text),
                         **common)
    print(f"freq_ghz = {whole[0][0] / 1e9:.4f}")
    print(f"ring_buffer_mw = {whole[1][0] * 1e3:.4f}")
    print(f"stages_buffer_mw = {apart[1][0] * 1e3:.4f}")
    print(f"control_path_mw = {(whole[1][0] - apart[1][0]) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
