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

Not made yet. The pump's ss window must reach lower again (fewer devices in the sink stacks or
a lower-threshold flavour there), or band search must keep a band that holds both the target
and its trim ratio inside the window. Until then bandwidth_high fails at ss in CI.
