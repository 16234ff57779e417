Trim lands high at ss after the pump was resized
================================================

What was seen
-------------

After the bias core and the pump were drawn as parallel stacks at 12/V of gm/ID or less, the
model bench's ss cold start at 5.22 GHz (its worst-offset target) trimmed to code 22 and
6.20 MHz, above the 5.5 MHz of bandwidth_high. ``make coldstart`` on the same plant files shows
the same at 5.2 GHz (6.12 MHz, 11 slips between the loop's closing and the switch) and at
6.2 GHz (5.61 MHz). Every other target stays within 3.64 to 4.83 MHz.

Cause
-----

For 5.2 GHz band search keeps band 6, and the trim runs at the integer ratio nearest the
target, 5.0 GHz. At ss band 6 reaches 5.0 GHz only at 0.20 V, and the resized pump's window
at ss now starts at 0.199 V (0.140 V before), because the stacked sinks need more headroom.
The loop trims where the pump current falls off and slips cycles there, so the trim reads a
slow response and raises the code.

Fix
---

Band search now aims at the point half way between the target and the trim ratio's count
(qs_bandsearch), so the kept band holds the frequency that trim measures at as well as the
target. Aimed at the target alone, a target just above the boundary between two bands kept the
upper band while its trim point lay up to 5 % lower. On the committed plant files the target's
own margin to its band's ends moves little (4.34 % to 4.08 % at ss, 11.3 % to 10.0 % at tt),
while the trim point's worst margin rises from -0.8 % to 9.0 % at ss (band plan at the preset
voltage, script run outside the project on tests/cases/plant_*.json). The sink's headroom was
left as it is: raising its gm/ID past 12/V would undo F2.

Shown by: the cocotb band search test (a case where the target alone is nearer the other
band), ``tests/test_model_bench.py`` and ``tests/test_vco.py`` (the model bench's worst target
and the vco bench's hold margin follow the same rule), and ``make coldstart`` on the same plant
files: 153 runs, 0 missed, bandwidth 3.66 to 4.83 MHz, 5.2 GHz at ss now band 5, code 15,
4.06 MHz (model with the logic's RTL, schematic block figures). After the sampler was loaded
(design review R6) and the plant files regenerated, ``make coldstart`` gives 153 runs, 0
missed, 3.63 to 5.05 MHz.
