"""Behavioural ring and divider for the settling run, fitted to the transistor benches."""


def subckt(table, f_nominal, ratio, delay=0.0, phase=0.0, edge_gain=40.0, name="bring_div"):
    """A ring whose frequency follows table (vctrl in V, frequency in Hz) and a divide-by-ratio.

    The ring's phase is kept as a time offset tau (in ns, on a 1 nF integrator) against a ring
    at f_nominal, so the node stays a few ns at most and the solver's relative tolerance does
    not eat the phase. div rises where the divided phase crosses a whole cycle.
    """
    if len(table) < 2:
        raise ValueError("the tuning table needs two points at least")
    points = sorted(table)
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("tuning table voltages must be distinct")
    pairs = ", ".join(f"{v:.6g}, {f / f_nominal:.9g}" for v, f in points)
    omega = 2.0 * 3.141592653589793 * f_nominal / ratio
    return f"""\
.subckt {name} vctrl div vdd vss
* relative frequency f / f_nominal
Brel rel vss V = pwl(V(vctrl, vss), {pairs})
* tau in ns: d tau / dt = f / f_nominal - 1
Btau vss tau I = V(rel, vss) - 1
Ctau tau vss 1n
* divided phase to a square wave with finite edges; delay is the divider's own latency
Bdiv divi vss V = V(vdd, vss) * 0.5 * (1 + tanh({edge_gain} * sin({omega:.12g} * (time - {delay:.6g} + V(tau, vss) * 1e-9) + {phase:.9g})))
Rdiv divi div 500
.ic V(tau) = 0
.ends {name}
"""
