from rhifrac import sim


def bias_point(corner, code):
    """The settled voltage of the bias filter, from an operating point of bias and DAC."""
    path = corner.folder / f"bias_point_c{code:03d}.sp"
    deck = "\n".join([
        "* bias and DAC operating point",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
        "Vring vring 0 {0.7*vdd}",
        *[f"Vcode{bit} code{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(8)],
        "xbias en fast ibias vdd vss bias",
        "xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vring vdd vss dac",
        ".op",
    ])
    return sim.operating_point(deck, path, ["v(ibias)"])["v(ibias)"]


def ring_start(prefix, vdd, ibias):
    """Initial conditions for a run that skips the operating point (uic).

    The bias filter starts settled and one ring stage is pulled apart, so the
    ring oscillates at once. Every other node starts at 0 V and settles within
    a few reference edges. vdd is given too, because a capacitor to vdd would
    otherwise start with the supply step across it.
    """
    return (f".ic v(vdd)={vdd:.4g} v({prefix}ibias)={ibias:.5g} v({prefix}vring)={0.7 * vdd:.4g} "
            f"v({prefix}xring.p1)=0 v({prefix}xring.n1)={vdd:.4g}")
