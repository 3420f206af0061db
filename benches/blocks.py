#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rhifrac import measure, sim  # noqa: E402

REFERENCE_PERIOD = 4e-9
OUTPUT_PERIOD = 1 / 4.8e9     # INL is quoted against the shortest oscillator period
CODES = 128
WARM_UP = [0, 127, 0]
SEED = 7
LATCH_OFFSET = 0.032          # 3 sigma of 15 mV per device, split across the pair
LATCH_PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1]

# Nodes held only by leakage (an off capacitor of the DTC, a dynamic node of a
# single-phase divider) stopped the operating point of the prescaler at the
# fast, cold corner. 10 Gohm from every node to ground draws at most 74 pA.
OPTIONS = ".option method=trap rshunt=1e10"

# Reference pad: 50 ohm, 100 ps edges, and an estimated 0.5 pF of pad and ESD
# capacitance
PAD = """Vpad pad 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
Rpad pad ref_in 50
Cpad ref_in 0 500f"""


def stop_time(cycles):
    return float(f"{cycles * REFERENCE_PERIOD + 0.5e-9:.6g}")


def rising_after(edges, start, stop, what):
    found = edges[(edges > start) & (edges < stop)]
    if found.size == 0:
        raise sim.SimulationError(f"no {what} edge between {start:.4g} s and {stop:.4g} s")
    return found[0]


# DTC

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


# LATCH

def latch_deck(corner, pattern):
    # div changes half a reference period before each edge, through an
    # estimated 2 kohm divider output with 20 ps edges.
    points = [(0.0, pattern[0])]
    for cycle in range(1, len(pattern)):
        if pattern[cycle] != pattern[cycle - 1]:
            start = 0.2e-9 + cycle * REFERENCE_PERIOD - REFERENCE_PERIOD / 2
            points += [(start, pattern[cycle - 1]), (start + 20e-12, pattern[cycle])]
    wave = " ".join(f"{time:.6g} {value * corner.vdd:.4g}" for time, value in points)
    lines = [
        "* latch decisions",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        PAD.format(vdd="{vdd}"),
        "xrefbuf ref_in vss vss vss vss vss vss vss ref_clk vdd vss refbuf",
        "Cw_ref_clk ref_clk vss {0.15f*wire}",
        "* logic bridge on ref_clk, estimated",
        "Cbridge ref_clk vss 0.5f",
        f"Vdiv div_source vss pwl({wave})",
        "Rdiv div_source div 2k",
        "Cw_div div vss {0.15f*wire}",
    ]
    # One latch for each sign of the offset, each with its own reference divider
    for name, sign in (("plus", 1), ("minus", -1)):
        lines += [
            f"Rref_top_{name} vdd vref_{name} {{20k*rscale}}",
            f"Rref_bottom_{name} vref_{name} vss {{20k*rscale}}",
            f"Cw_vref_{name} vref_{name} vss {{0.15f*wire}}",
            f"Cref_{name} vref_{name} vss {{50f*cscale}}",
            f"xlatch_{name} ref_clk div vref_{name} q_{name} qb_{name} vdd vss latch "
            f"dvt_inp={sign * LATCH_OFFSET:g} dvt_inn={-sign * LATCH_OFFSET:g}",
            f"Cw_q_{name} q_{name} vss {{0.15f*wire}}",
            f"Cw_qb_{name} qb_{name} vss {{0.15f*wire}}",
            "* logic bridge on q, estimated",
            f"Cbridge_{name} q_{name} vss 0.5f",
        ]
    lines += ["", OPTIONS, f".tran 1p {stop_time(len(pattern)):.6g} 0 1p", ".end"]
    return "\n".join(lines)


def decisions(time, clock, q, level, pattern):
    """Worst clock-to-q delay and whether q held each decision for its whole period."""
    edges = measure.crossing_times(time, clock, level, "rising")
    if edges.size < len(pattern):
        raise ValueError(f"{edges.size} clock edges, expected {len(pattern)}")
    rises = measure.crossing_times(time, q, level, "rising")
    falls = measure.crossing_times(time, q, level, "falling")
    worst, correct = 0.0, True
    for cycle in range(1, len(pattern)):
        start = edges[cycle]
        stop = edges[cycle + 1] if cycle + 1 < edges.size else time[-1]
        moves = [(edge, True) for edge in rises[(rises > start) & (rises < stop)]]
        moves += [(edge, False) for edge in falls[(falls > start) & (falls < stop)]]
        changed = pattern[cycle] != pattern[cycle - 1]
        held = np.interp(stop - 20e-12, time, q) > level
        if len(moves) != int(changed) or held != bool(pattern[cycle]):
            correct = False
        if changed and len(moves) == 1:
            edge, up = moves[0]
            correct = correct and up == bool(pattern[cycle])
            worst = max(worst, edge - start)
    return worst, correct


def latch(corner):
    path = corner.folder / "latch_decisions.sp"
    names = ["v(ref_clk)", "v(q_plus)", "v(q_minus)"]
    values = sim.run(latch_deck(corner, LATCH_PATTERN), path, stop_time(len(LATCH_PATTERN)), names)
    worst, correct = 0.0, True
    for name in names[1:]:
        delay, right = decisions(values["time"], values["v(ref_clk)"], values[name], corner.vdd / 2, LATCH_PATTERN)
        worst, correct = max(worst, delay), correct and right
    print(f"latch_delay_ps = {worst * 1e12:.2f}")
    print(f"latch_correct = {int(correct)}")


BLOCKS = {"refbuf": refbuf, "latch": latch}


def main(names):
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        raise ValueError(f"unknown block {', '.join(unknown)}; known: {', '.join(BLOCKS)}")
    corner = sim.corner()
    for name in names or BLOCKS:
        BLOCKS[name](corner)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sim.SimulationError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
