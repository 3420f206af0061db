#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rhifrac import measure, sim  # noqa: E402
from reference_pad import OPTIONS, PAD, REFERENCE_PERIOD, rising_after, run_bench, stop_time  # noqa: E402

LATCH_OFFSET = 0.032          # 3 sigma of 15 mV per device, split across the pair
LATCH_PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1]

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


if __name__ == "__main__":
    run_bench("latch", latch)
