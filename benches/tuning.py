#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rhifrac import measure, sim  # noqa: E402

BANDS = range(16)
TARGET_HZ = 4.2e9
STOP = 5e-9
SETTLE = 2e-9        # start-up of the slowest band at the slow corner
SLOPE_CODES = 8      # either side of the code nearest 4.2 GHz

# The ring's outputs are buffered, so the clock inputs of mmd and clkgate are
# estimated as capacitors. With the real blocks the frequency moved by under
# 0.01%, the run time tripled and the operating point failed at the fast corner.
CLOCK_INPUT = 2e-15
LOADS = "\n".join([f"Cmmd osc_p vss {CLOCK_INPUT}", f"Cgate_p osc_p vss {CLOCK_INPUT}",
                   f"Cgate_n osc_n vss {CLOCK_INPUT}"])


def nodeset(vdd, band, code):
    """A start for the operating point near the kicked ring's own.

    Without it ngspice often falls back to gmin stepping, whose intermediate
    solutions leave inner nodes of the shorted capacitor devices singular.
    Every inverter output is given too, because one left out was enough to
    stop Newton's method at the fast corner.
    """
    ring = 0.68 * vdd
    guess = {"xring.p2": ring, "xring.n2": 0, "xring.p3": 0, "xring.n3": ring, "xring.p4": ring,
             "xring.n4": 0, "vring": ring, "osc_p": vdd, "osc_n": 0,
             "xbias.core_n": 0.8 * vdd, "xbias.core_p": 0.42 * vdd, "xbias.core_s": 0.22 * vdd,
             "ibias": 0.42 * vdd}
    guess.update({f"xring.tune{bit}": 0 if band >> bit & 1 else vdd for bit in range(4)})
    guess.update({f"xdac.cell{bit}": 0.75 * vdd if code >> bit & 1 else vdd for bit in range(8)})
    guess.update({f"xdac.select{bit}": 0 if code >> bit & 1 else vdd for bit in range(8)})
    guess.update({"xbias.en_b": 0, "xbias.fast_b": vdd, "xbias.fast_on": 0})
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in guess.items())


def deck(corner, band, code):
    level = lambda on: "{vdd}" if on else "0"
    sources = [f"Vband{bit} band{bit} 0 {level(band >> bit & 1)}" for bit in range(3, -1, -1)]
    sources += [f"Vcode{bit} code{bit} 0 {level(code >> bit & 1)}" for bit in range(7, -1, -1)]
    return "\n".join([
        f"* tuning, band {band}, code {code}",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
        *sources,
        "",
        "xbias en fast ibias vdd vss bias",
        "xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vring vdd vss dac",
        "xring band3 band2 band1 band0 vring osc_p osc_n vdd vss ring",
        "Cw_ibias ibias vss {0.15f*wire}",
        "Cw_vring vring vss {0.15f*wire}",
        "Cw_osc_p osc_p vss {0.15f*wire}",
        "Cw_osc_n osc_n vss {0.15f*wire}",
        LOADS,
        "",
        # The operating point is solved with one stage pulled apart, which
        # starts the ring at once; the bias filter is settled in that solution.
        f".ic v(xring.p1)=0 v(xring.n1)={corner.vdd:.4g}",
        nodeset(corner.vdd, band, code),
        ".option method=trap",
        f".tran 2p {STOP:g}",
        ".end",
    ])


def frequency(corner, band, code):
    path = corner.folder / f"tuning_b{band:02d}_c{code:03d}.sp"
    values = sim.run(deck(corner, band, code), path, STOP, ["v(osc_p)", "v(osc_n)"])
    time, swing = values["time"], values["v(osc_p)"] - values["v(osc_n)"]
    late = time >= SETTLE
    if np.ptp(swing[late]) < 1.6 * corner.vdd:
        raise sim.SimulationError(f"{path.name}: osc_p - osc_n swings only {np.ptp(swing[late]):.3f} V")
    edges = measure.crossing_times(time[late], swing[late], 0.0, "rising")
    if edges.size < 5:
        raise sim.SimulationError(f"{path.name}: only {edges.size} cycles after {SETTLE:g} s")
    return measure.frequency_by_slope(edges)


def main():
    corner = sim.corner()
    bottom = np.array([frequency(corner, band, 0) for band in BANDS])
    top = np.array([frequency(corner, band, 255) for band in BANDS])
    overlap, _ = measure.band_overlap_pct(bottom, top)
    print(f"fmin_ghz = {bottom.min() / 1e9:.4f}")
    print(f"fmax_ghz = {top.max() / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")

    # 4.2 GHz: the band whose straight-line code lies nearest mid-scale
    inside = [band for band in BANDS if bottom[band] <= TARGET_HZ <= top[band]]
    if not inside:
        raise sim.SimulationError("no band reaches 4.2 GHz")
    guess = {band: 255 * (TARGET_HZ - bottom[band]) / (top[band] - bottom[band]) for band in inside}
    band = min(inside, key=lambda band: abs(guess[band] - 127.5))
    low = int(np.clip(round(guess[band]) - SLOPE_CODES, 0, 255 - 2 * SLOPE_CODES))
    high = low + 2 * SLOPE_CODES
    f_low, f_high = frequency(corner, band, low), frequency(corner, band, high)
    gain = (f_high - f_low) / (high - low)
    if gain <= 0:
        raise sim.SimulationError(f"band {band}: frequency falls from code {low} to {high}")
    code = int(np.clip(round(low + (TARGET_HZ - f_low) / gain), 0, 255))
    print(f"kdco_mhz_per_lsb = {gain / 1e6:.4f}")
    print(f"band_42 = {band}")
    print(f"code_42 = {code}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
