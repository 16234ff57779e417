"""Behavioural ring and divider for the settling run, fitted to the transistor benches."""


def subckt(table, ratio, vdd, delay=0.0, phase_deg=0.0, name="bring_div"):
    """A ring whose frequency follows table (vctrl in V, frequency in Hz), divided by ratio.

    An XSPICE controlled oscillator runs at the divided rate, so its phase is integrated in
    double precision and its edges land as digital events. delay is the divider's latency
    from a ring edge to div.
    """
    if len(table) < 2:
        raise ValueError("the tuning table needs two points at least")
    points = sorted(table)
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("tuning table voltages must be distinct")
    if any(f <= 0 for _, f in points):
        raise ValueError("tuning table frequencies must be positive")
    if ratio <= 0:
        raise ValueError("ratio must be positive")
    volts = " ".join(f"{v:.6g}" for v, _ in points)
    divided = " ".join(f"{f / ratio:.12g}" for _, f in points)
    edge_delay = max(delay, 1e-12)
    return f"""\
.subckt {name} vctrl div vdd vss
Aosc vctrl divd {name}_osc
.model {name}_osc d_osc(cntl_array=[{volts}] freq_array=[{divided}] duty_cycle=0.5
+ init_phase={phase_deg % 360:.6g} rise_delay={edge_delay:.6g} fall_delay={edge_delay:.6g})
Aout [divd] [divo] {name}_dac
.model {name}_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=20e-12 t_fall=20e-12)
* output flop's drive and its drain and wire load
Rdiv divo div 500
Cdiv div vss 1f
.ends {name}
"""
