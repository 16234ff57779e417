"""Made-up block figures for the loop model's tests (linear bands, flat pump)."""

import json
import sys
from pathlib import Path

GENERATOR = "tests/cases/model/synthetic.py: linear bands, flat equal pump, third-order filter"
KVCO_HZ_PER_V = 7.0e9
UNIT_A = 2.5e-6
FIXED_UNITS = 8
BAND_HZ_AT_MID = [3.2e9, 3.8e9, 4.4e9, 5.0e9, 5.6e9, 6.2e9, 6.8e9, 7.4e9]
MID_V = 0.35


def linear_blocks(**changes):
    """Block figures as a dict, with any top-level key replaced by changes."""
    band_volts = [0.10, 0.20, 0.30, 0.40, 0.50, 0.60]
    pump_volts = [round(0.05 + 0.05 * i, 3) for i in range(13)]
    up = [[round(UNIT_A * (FIXED_UNITS + code), 12)] * len(pump_volts) for code in range(32)]
    d = {
        "generator": GENERATOR,
        "corner": "tt", "vdd_v": 0.70, "temp_c": 25, "rscale": 1.0, "cscale": 1.0,
        "fref_hz": 250e6,
        "filter": {"r1_ohm": 1.0e3, "c1_f": 240e-12, "c2_f": 8e-12,
                   "r3_ohm": 1.0e3, "c3_f": 2.4e-12},
        "bands": [{"vctrl_v": band_volts,
                   "freq_hz": [round(f + KVCO_HZ_PER_V * (v - MID_V)) for v in band_volts]}
                  for f in BAND_HZ_AT_MID],
        "pump": {"vctrl_v": pump_volts, "up_a": up, "dn_a": [list(row) for row in up]},
        "window_v": [0.20, 0.50],
        "reset_pulse_s": 30e-12,
        "sampler_offset_s": 0.0,
        "sampler_code": 16, "sampler_vctrl_v": 0.35,
        "divider_latency_s": 40e-12,
        "preset": {"voltage_v": 0.35, "resistance_ohm": 90.0},
    }
    d.update(changes)
    return d


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    from model.blocks import Blocks
    Blocks.from_dict(linear_blocks()).save(Path(__file__).with_name("linear.json"))
