#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rhifrac import measure, sim  # noqa: E402
from reference_pad import OPTIONS, PAD, REFERENCE_PERIOD, rising_after, run_bench, stop_time  # noqa: E402

OUTPUT_PERIOD = 1 / 4.8e9     # INL is quoted against the shortest oscillator period
CODES = 128
WARM_UP = [0, 127, 0]
SEED = 7

def code_sources(codes, vdd):
    """Code bits from the logic's bridges: 20 ps edges through 1 kohm, 1.6 ns after each reference edge."""
    lines = []
    for bit in range(6, -1, -1):
        level = codes[0] >> bit & 1
        points = [(0.0, level)]
        for cycle in range(1, len(codes)):
            new = codes[cycle] >> bit & 1
            if new != level:
                # Bits are staggered by 2 ps, because breakpoints of several
                # sources at one instant drive ngspice's step below 1e-22 s.
                start = (cycle - 1) * REFERENCE_PERIOD + 1.8e-9 + bit * 2e-12
                points += [(start, level), (start + 20e-12, new)]
                level = new
        wave = " ".join(f"{time:.6g} {value * vdd:.4g}" for time, value in points)
        lines += [f"Vdtc{bit} bridge{bit} 0 pwl({wave})", f"Rdtc{bit} bridge{bit} dtc{bit} 1k"]
    return "\n".join(lines)


def refbuf_deck(corner, codes):
    return "\n".join([
        "* refbuf DTC sweep",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        PAD.format(vdd="{vdd}"),
        code_sources(codes, corner.vdd),
        "xrefbuf ref_in dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ref_clk vdd vss refbuf",
        "Cw_ref_clk ref_clk vss {0.15f*wire}",
        "",
        "* NEXT STAGE",
        "Vdiv div vss {vdd}",
        "Rref_top vdd vref {20k*rscale}",
        "Rref_bottom vref vss {20k*rscale}",
        "Cw_vref vref vss {0.15f*wire}",
        "xlatch ref_clk div vref pd_q pd_qb vdd vss latch",
        "Cw_pd_q pd_q vss {0.15f*wire}",
        "Cw_pd_qb pd_qb vss {0.15f*wire}",
        "* logic bridge on ref_clk, estimated",
        "Cbridge ref_clk vss 0.5f",
        "",
        OPTIONS,
        # A 1 ps step keeps edge times within 0.01 ps (0.1 ps at 2 ps). At 2 ps
        # ngspice also stopped once at the fast corner with its step too small.
        f".tran 1p {stop_time(len(codes)):.6g} 0 1p",
        ".end",
    ])


def dtc_delays(corner):
    order = list(np.random.default_rng(SEED).permutation(CODES))
    codes = WARM_UP + order
    path = corner.folder / "refbuf_dtc.sp"
    values = sim.run(refbuf_deck(corner, codes), path, stop_time(len(codes)), ["v(ref_in)", "v(ref_clk)"])
    time = values["time"]
    level = corner.vdd / 2
    pad = measure.crossing_times(time, values["v(ref_in)"], level, "rising")
    clock = measure.crossing_times(time, values["v(ref_clk)"], level, "rising")
    if pad.size < len(codes):
        raise sim.SimulationError(f"{path.name}: {pad.size} reference edges, expected {len(codes)}")

    delay = np.full(CODES, np.nan)
    for cycle in range(len(WARM_UP), len(codes)):
        start = pad[cycle]
        delay[codes[cycle]] = rising_after(clock, start, start + REFERENCE_PERIOD, "ref_clk") - start
    return delay


def dtc_figures(delay):
    """Span, endpoint-fit INL in percent of OUTPUT_PERIOD, and monotonicity of delays indexed by code."""
    delay = np.asarray(delay, dtype=float)
    if delay.size != CODES or not np.all(np.isfinite(delay)):
        raise ValueError(f"need {CODES} finite delays")
    span = delay[-1] - delay[0]
    line = delay[0] + span * np.arange(CODES) / (CODES - 1)
    inl = np.max(np.abs(delay - line)) / OUTPUT_PERIOD * 100
    monotonic = bool(np.all(np.diff(delay) > 0))
    return span, inl, monotonic


def refbuf(corner):
    delay = dtc_delays(corner)
    span, inl, monotonic = dtc_figures(delay)
    print(f"dtc_span_ps = {span * 1e12:.2f}")
    print(f"dtc_lsb_ps = {span / (CODES - 1) * 1e12:.4f}")
    print(f"dtc_inl_pct = {inl:.3f}")
    print(f"dtc_monotonic = {int(monotonic)}")


if __name__ == "__main__":
    run_bench("dtc", refbuf)
