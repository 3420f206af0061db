#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rhifrac import measure, sim  # noqa: E402
from mmd import clock_driver, word_sources  # noqa: E402
from reference_pad import STEP_OPTIONS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LATCH_OFFSET = 0.032          # 3 sigma of 15 mV per device, split across the pair
LATCHES = {"plus": LATCH_OFFSET, "minus": -LATCH_OFFSET}
OPTIONS = ".option method=trap rshunt=1e10"
EDGE = 20e-12
REFERENCE_HIGH = 0.5e-9       # shortest high time of the delayed reference

# DIVIDER RUN
OSCILLATOR = 4.2e9
PERIOD = 1 / OSCILLATOR
RATIO = 16
# Clock edges of one latch in one divider cycle, as (anchor, cycles, seconds)
# from that cycle's div rise or fall. The latches take turns by cycle, so a
# kick is always from one latch. Each edge falls REFERENCE_HIGH later, which
# gives kicks at 1.0, 1.9, 2.0, 2.2, 3.1 and 4.0 cycles into the high phase.
PATTERNS = (
    {"plus": (("rise", 0, -20e-12), ("fall", 0, -20e-12), ("rise", 11.0, 0)),
     "minus": (("rise", 0, -20e-12), ("fall", 0, -20e-12), ("rise", 11.0, 0))},
    {"plus": (("rise", 0, 20e-12), ("fall", 0, 20e-12), ("rise", 10.5, 0)),
     "minus": (("rise", 0, 20e-12), ("fall", 0, 20e-12), ("rise", 10.5, 0))},
    {"plus": (("rise", 1.0, 0), ("rise", 8.0, 0), ("rise", 12.5, 0)),
     "minus": (("rise", 1.9, 0), ("rise", 8.5, 0), ("rise", 13.0, 0))},
)
NEAR_EDGE = 15e-12            # a judged decision keeps this far from a div edge

# KICKBACK WINDOW
KICK_BEFORE = 10e-12
KICK_AFTER = 150e-12
KICK_QUIET = 100e-12          # no div edge this close before a judged clock edge

# OFFSET SWEEP
# The clock is only high long enough to show a decision that hangs.
SWEEP_PERIOD = 0.6e-9
SWEEP_HIGH = 0.3e-9
SWEEP_STEP = 5e-12           # decision edges within 0.1 ps of a 1 ps ceiling
SWEEP_OFFSETS = np.arange(-18, 1, 2) * 1e-12
SWEEP_CASES = (("rising", 0), ("rising", 1), ("falling", 1), ("falling", 0))


# STIMULUS

def reference_driver(name, node, edges, high=REFERENCE_HIGH):
    """Latch clock: PWL edges through 100 ohm into an inverter pair sized like the reference buffer's output."""
    return [
        *pwl_source(f"V{name}", f"{name}_source", [(time, level) for edge in edges
                                                   for time, level in ((edge, 1), (edge + high, 0))]),
        f"R{name} {name}_source {name}_in 100",
        f"N{name}_n1 {name}_mid {name}_in vss vss nmos_lvt nfin=2 l=21n",
        f"N{name}_p1 {name}_mid {name}_in vdd vdd pmos_lvt nfin=3 l=21n",
        f"N{name}_n2 {node} {name}_mid vss vss nmos_lvt nfin=4 l=21n",
        f"N{name}_p2 {node} {name}_mid vdd vdd pmos_lvt nfin=6 l=21n",
        f"C{name}_mid {name}_mid vss {{0.15f*wire}}",
        f"Cw_{node} {node} vss {{0.15f*wire}}",
        "* logic bridge, estimated",
        f"Cbridge_{node} {node} vss 0.5f",
    ]


def pwl_source(name, node, moves, start=0):
    """A 0/vdd source starting at start, each move an EDGE-long ramp centred on its time."""
    points, level = [("0", start)], start
    for time, new in sorted(moves):
        if new != level:
            points += [(f"{time - EDGE / 2:.6e}", level), (f"{time + EDGE / 2:.6e}", new)]
            level = new
    text = " ".join(f"{time} {'{vdd}' if value else 0}" for time, value in points)
    return [f"{name} {node} 0 pwl({text})"]


def latches(clocks):
    lines = []
    for name, offset in LATCHES.items():
        lines += [
            f"Rref_top_{name} vdd vref_{name} {{20k*rscale}}",
            f"Rref_bottom_{name} vref_{name} vss {{20k*rscale}}",
            f"Cw_vref_{name} vref_{name} vss {{0.15f*wire}}",
            f"Cref_{name} vref_{name} vss {{50f*cscale}}",
            f"xlatch_{name} {clocks[name]} div vref_{name} q_{name} qb_{name} vdd vss latch "
            f"dvt_inp={offset:g} dvt_inn={-offset:g}",
            f"Cw_q_{name} q_{name} vss {{0.15f*wire}}",
            f"Cw_qb_{name} qb_{name} vss {{0.15f*wire}}",
            "* logic bridge, estimated",
            f"Cbridge_q_{name} q_{name} vss 0.5f",
        ]
    return lines


def divider_deck(corner, edges, stop, title, longest):
    """The divider at RATIO on a 4.2 GHz clock, loaded by both latches, each clocked at its own edges."""
    lines = [
        f"* latch bench, {title}",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        *clock_driver("clock", "clk", PERIOD, 0.1e-9),
        *word_sources([(0.0, RATIO)]),
        "xmmd clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd",
        "Cw_clk clk vss {0.15f*wire}",
        "* clock gate input, estimated",
        "Cgate_input clk vss 2f",
        "Cw_div div vss {0.15f*wire}",
        *(f"Cw_ratio{bit} ratio{bit} vss {{0.15f*wire}}" for bit in range(5)),
    ]
    for name in LATCHES:
        lines += reference_driver(f"reference_{name}", f"clock_{name}", edges[name])
    lines += latches({name: f"clock_{name}" for name in LATCHES})
    # The divider's dynamic nodes have no DC solution, so it starts from zero.
    lines += [OPTIONS, sim.tran(longest, stop, longest, uic=True), ".end"]
    return "\n".join(lines)


def sweep_deck(corner, clock_edges, div_moves, stop, title):
    """Both latches on one clock, div through an inverter with the drive of the divider's output stage."""
    lines = [
        f"* latch bench, {title}",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        *reference_driver("reference", "clock", clock_edges, SWEEP_HIGH),
        *pwl_source("Vdiv", "div_source", div_moves),
        "Rdiv div_source div_in 100",
        "Ndiv_n1 div_bar div_in vss vss nmos_lvt nfin=2 l=21n",
        "Ndiv_p1 div_bar div_in vdd vdd pmos_lvt nfin=2 l=21n",
        "Ndiv_n2 div div_bar vss vss nmos_lvt nfin=2 l=21n",
        "Ndiv_p2 div div_bar vdd vdd pmos_lvt nfin=1 l=21n $ a little weaker than the divider's two 3-fin PMOS in series",
        "Cw_div_bar div_bar vss {0.15f*wire}",
        "Cw_div div vss {0.15f*wire}",
        *latches({name: "clock" for name in LATCHES}),
        OPTIONS,
        STEP_OPTIONS,
        sim.tran(SWEEP_STEP, stop, SWEEP_STEP),
        ".end",
    ]
    return "\n".join(lines)


# MEASUREMENTS

def _record(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise ValueError(f"{name}: time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time must be strictly increasing")
    return time, values


def kickback(time, div, clock_edges, level):
    """Worst move of div toward level at the clock edges where div sits still.

    At each edge the settled level is div just before the edge. A high div is
    judged by its lowest point and a low div by its highest point in the
    window after the edge. Edges with a div crossing from KICK_QUIET before to
    KICK_AFTER after are passed over. Returns the worst move in volts and the
    number of judged edges with div high and with div low.
    """
    time, div = _record(time, div, "div")
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("kickback needs clock edges")
    if edges.min() - KICK_QUIET < time[0] or edges.max() + KICK_AFTER > time[-1]:
        raise ValueError("a clock edge lies outside the record")
    crossings = np.concatenate([measure.crossing_times(time, div, level, edge) for edge in measure.EDGES])
    worst, high, low = 0.0, 0, 0
    for edge in edges:
        if np.any((crossings > edge - KICK_QUIET) & (crossings < edge + KICK_AFTER)):
            continue
        settled = np.interp(edge - KICK_BEFORE, time, div)
        window = div[(time >= edge - KICK_BEFORE) & (time <= edge + KICK_AFTER)]
        if settled > level:
            worst, high = max(worst, settled - window.min()), high + 1
        else:
            worst, low = max(worst, window.max() - settled), low + 1
    return worst, high, low


def decisions(time, clock, q, level, pattern):
    """Worst clock-to-q delay and whether q held the right decision from each clock edge to the next.

    pattern holds the expected decision at each rising clock edge, or None
    where the edge is not judged at all. Edge 0 only sets the first state. At
    every judged edge q must cross once if its decision differs from the one
    before and never otherwise, and hold until the next edge.
    """
    time, clock = _record(time, clock, "clock")
    _, q = _record(time, q, "q")
    if len(pattern) < 2:
        raise ValueError("decisions need at least two clock edges")
    edges = measure.crossing_times(time, clock, level, "rising")
    if edges.size < len(pattern):
        raise ValueError(f"{edges.size} clock edges, expected {len(pattern)}")
    moves = np.concatenate([measure.crossing_times(time, q, level, edge) for edge in measure.EDGES])
    worst, correct = 0.0, True
    before = np.interp(edges[1] - 20e-12, time, q) > level
    for cycle in range(1, len(pattern)):
        start = edges[cycle]
        stop = edges[cycle + 1] if cycle + 1 < edges.size else time[-1]
        inside = np.sort(moves[(moves > start) & (moves < stop)])
        held = np.interp(stop - 20e-12, time, q) > level
        if pattern[cycle] is not None:
            if inside.size != int(held != before) or held != bool(pattern[cycle]):
                correct = False
            if inside.size == 1:
                worst = max(worst, inside[0] - start)
        before = held
    return worst, correct


def switching(offsets, outcomes, early):
    """Switching offset and width of the mixed band of one set of sweep decisions.

    outcomes holds 1 or 0 for a resolved decision and None for one that did
    not settle. early is the decision expected for a div edge well before the
    clock. A clean step gives the middle of the gap between the last early and
    the first late decision, and a band of 0.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size != len(outcomes) or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets and outcomes must match")
    if any(outcome not in (0, 1, None) for outcome in outcomes):
        raise ValueError(f"unknown outcome in {outcomes}")
    seen_early = [x for x, outcome in zip(offsets, outcomes) if outcome == early]
    seen_late = [x for x, outcome in zip(offsets, outcomes) if outcome is not None and outcome != early]
    unsettled = [x for x, outcome in zip(offsets, outcomes) if outcome is None]
    if not seen_early or not seen_late:
        raise ValueError("the switching point lies outside the sweep")
    last_early = max(seen_early + unsettled)
    first_late = min(seen_late + unsettled)
    if last_early < first_late:
        return (last_early + first_late) / 2, 0.0
    return (last_early + first_late) / 2, last_early - first_late


def sweep_figures(results):
    """Worst shift of the switching offset with the previous decision, and worst mixed band.

    results maps (latch, direction, previous) to (offsets, outcomes), with
    every direction present for both previous decisions.
    """
    points, band = {}, 0.0
    for (latch, direction, previous), (offsets, outcomes) in results.items():
        if direction not in ("rising", "falling") or previous not in (0, 1):
            raise ValueError(f"unknown sweep case {latch, direction, previous}")
        point, width = switching(offsets, outcomes, 1 if direction == "rising" else 0)
        points[latch, direction, previous] = point
        band = max(band, width)
    hysteresis = 0.0
    for latch, direction, previous in points:
        other = (latch, direction, 1 - previous)
        if other not in points:
            raise ValueError(f"no sweep of {latch} {direction} after a {1 - previous}")
        hysteresis = max(hysteresis, abs(points[latch, direction, previous] - points[other]))
    return hysteresis, band, points


# DIVIDER RUNS

def divider_edges(corner, edges, stop, name):
    path = corner.folder / f"latch_{name}.sp"
    names = ["v(div)", "v(clk)"] + [f"v(clock_{latch})" for latch in LATCHES] + [f"v(q_{latch})" for latch in LATCHES]
    return sim.run_stepped(lambda longest: divider_deck(corner, edges, stop, name, longest), path, stop, names,
                           sim.longest_steps(corner))


def divider_phase(corner):
    """Times of the first div rise after start-up, of its fall, and the delay of the latch clock driver."""
    probe = 2e-9
    stop = 0.1e-9 + (RATIO + 8) * PERIOD
    values = divider_edges(corner, {name: [probe] for name in LATCHES}, stop, "phase")
    time, level = values["time"], corner.vdd / 2
    # the divider starts from zero, which gives a first rise near time 0
    rises = measure.crossing_times(time, values["v(div)"], level, "rising")
    rises = rises[rises > 2 * PERIOD]
    falls = measure.crossing_times(time, values["v(div)"], level, "falling")
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise sim.SimulationError(f"no div cycle after start-up: rises {rises}, falls {falls}")
    fall = falls[falls > rises[0]][0]
    clock = measure.crossing_times(time, values["v(clock_plus)"], level, "rising")
    if clock.size != 1:
        raise sim.SimulationError(f"the latch clock driver gave {clock.size} edges, expected 1")
    return rises[0], fall - rises[0], clock[0] - probe


def schedule(rise, high, delay):
    """Source edges of each latch over the patterns, and the last divider cycle used."""
    edges = {name: [] for name in LATCHES}
    cycle = 0
    for pattern in PATTERNS:
        for name in LATCHES:
            start = rise + cycle * RATIO * PERIOD
            for anchor, cycles, seconds in pattern[name]:
                target = start + (high if anchor == "fall" else 0) + cycles * PERIOD + seconds
                edges[name].append(target - delay)
            cycle += 1
    return edges, cycle


def divider_figures(corner):
    rise, high, delay = divider_phase(corner)
    edges, cycles = schedule(rise, high, delay)
    stop = rise + cycles * RATIO * PERIOD + 2 * PERIOD
    values = divider_edges(corner, edges, stop, "divider")
    time, div, level = values["time"], values["v(div)"], corner.vdd / 2

    rises = measure.crossing_times(time, div, level, "rising")
    expected = rise + RATIO * PERIOD * np.arange(cycles + 1)
    found = [np.min(np.abs(rises - edge)) < 0.25 * PERIOD for edge in expected]
    if not all(found) or np.sum(rises > rise - PERIOD) != expected.size:
        raise sim.SimulationError(f"div did not divide by {RATIO} through the run: rises at {rises}")
    div_edges = np.concatenate([measure.crossing_times(time, div, level, edge) for edge in measure.EDGES])
    clock_edges, worst, correct = [], 0.0, True
    for name in LATCHES:
        clock = values[f"v(clock_{name})"]
        rising = measure.crossing_times(time, clock, level, "rising")
        clock_edges += [rising, measure.crossing_times(time, clock, level, "falling")]
        if rising.size != len(edges[name]):
            raise sim.SimulationError(f"latch {name}: {rising.size} clock edges, expected {len(edges[name])}")
        pattern = []
        for edge in rising:
            if np.min(np.abs(div_edges - edge)) < NEAR_EDGE:
                raise sim.SimulationError(f"latch {name}: clock edge at {edge:.4g} s within {NEAR_EDGE:g} s of div")
            pattern.append(int(np.interp(edge, time, div) > level))
        delay_worst, right = decisions(time, clock, values[f"v(q_{name})"], level, pattern)
        worst, correct = max(worst, delay_worst), correct and right
    kick, high_edges, low_edges = kickback(time, div, np.concatenate(clock_edges), level)
    if high_edges < 4 or low_edges < 4:
        raise sim.SimulationError(f"kickback judged at {high_edges} high and {low_edges} low edges")
    print(f"note: divider run: kickback at {high_edges} high and {low_edges} low clock edges", file=sys.stderr)
    return kick, worst, correct


# OFFSET SWEEP

def sweep_plan():
    """Clock edges, div moves and the test cases of the sweep, in source times."""
    clock, div, cases = [], [], []
    time, level = SWEEP_PERIOD, 0
    for offset in SWEEP_OFFSETS:
        for direction, previous in SWEEP_CASES:
            final = int(direction == "rising")
            # set edge, then the level before the tested edge
            clock.append(time)
            if level != previous:
                div.append((time - SWEEP_PERIOD / 4, previous))
            div.append((time + 3 * SWEEP_PERIOD / 4, 1 - final))
            time += SWEEP_PERIOD
            clock.append(time)
            div.append((time + offset, final))
            cases.append((direction, previous, len(clock) - 1))
            level = final
            time += SWEEP_PERIOD
    return clock, div, cases, time


def sweep_delays(corner):
    """Clock driver delay and div driver delays (rise, fall) of the sweep deck."""
    clock = [1e-9, 3e-9]
    moves = [(2e-9, 1), (4e-9, 0)]
    stop = 4.5e-9
    path = corner.folder / "latch_sweep_delays.sp"
    values = sim.run(sweep_deck(corner, clock, moves, stop, "sweep delays"), path, stop, ["v(clock)", "v(div)"])
    time, level = values["time"], corner.vdd / 2
    clock_edges = measure.crossing_times(time, values["v(clock)"], level, "rising")
    rises = measure.crossing_times(time, values["v(div)"], level, "rising")
    falls = measure.crossing_times(time, values["v(div)"], level, "falling")
    if clock_edges.size != 2 or rises.size != 1 or falls.size != 1:
        raise sim.SimulationError(f"sweep drivers gave {clock_edges.size} clock, {rises.size} rising "
                                  f"and {falls.size} falling div edges")
    return np.mean(clock_edges - clock), rises[0] - 2e-9, falls[0] - 4e-9


def sweep_outcomes(values, level, cases, count):
    """Decisions of the set edges and the (offset, outcome) lists of every sweep case, for each latch."""
    time = values["time"]
    edges = measure.crossing_times(time, values["v(clock)"], level, "rising")
    if edges.size != count:
        raise sim.SimulationError(f"sweep: {edges.size} clock edges, expected {count}")
    div_rises = measure.crossing_times(time, values["v(div)"], level, "rising")
    div_falls = measure.crossing_times(time, values["v(div)"], level, "falling")

    results, worst, correct = {}, 0.0, True
    for name in LATCHES:
        q = values[f"v(q_{name})"]
        # set edges are judged like any decision, tested edges only in the sweep
        pattern = [None] * count
        for direction, previous, index in cases:
            pattern[index - 1] = previous
        delay_worst, right = decisions(time, values["v(clock)"], q, level, pattern)
        worst, correct = max(worst, delay_worst), correct and right
        q_moves = np.concatenate([measure.crossing_times(time, q, level, edge) for edge in measure.EDGES])
        for direction, previous, index in cases:
            edge = edges[index]
            following = edges[index + 1] if index + 1 < edges.size else time[-1]
            div_edges = div_rises if direction == "rising" else div_falls
            offset = div_edges[np.argmin(np.abs(div_edges - edge))] - edge
            inside = q_moves[(q_moves > edge) & (q_moves < following)]
            settled = inside.size <= 1 and (inside.size == 0 or inside[0] - edge < SWEEP_HIGH)
            outcome = int(np.interp(following - 20e-12, time, q) > level) if settled else None
            offsets, outcomes = results.setdefault((name, direction, previous), ([], []))
            offsets.append(offset)
            outcomes.append(outcome)
    return results, worst, correct


def sweep_run(corner):
    clock_delay, rise_delay, fall_delay = sweep_delays(corner)
    clock, moves, cases, stop = sweep_plan()
    # each div edge placed at its offset from the clock crossing
    placed = [(time + clock_delay - (rise_delay if level else fall_delay), level) for time, level in moves]
    stop += SWEEP_PERIOD / 2
    path = corner.folder / "latch_sweep.sp"
    names = ["v(clock)", "v(div)"] + [f"v(q_{name})" for name in LATCHES]
    values = sim.run(sweep_deck(corner, clock, placed, stop, "offset sweep"), path, stop, names)
    results, worst, correct = sweep_outcomes(values, corner.vdd / 2, cases, len(clock))

    for (name, direction, previous), (offsets, outcomes) in results.items():
        text = " ".join(f"{x * 1e12:+.1f}:{'-' if y is None else y}" for x, y in zip(offsets, outcomes))
        print(f"note: sweep {name} {direction} div after {previous}: {text}", file=sys.stderr)
    hysteresis, band, points = sweep_figures(results)
    for (name, direction, previous), point in sorted(points.items()):
        print(f"note: switching offset {name} {direction} after {previous}: {point * 1e12:+.1f} ps", file=sys.stderr)
    return hysteresis, band, worst, correct


def main():
    corner = sim.corner()
    corner.header.read_text()
    netlist = corner.netlist.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+latch\s", netlist):
        raise sim.SimulationError("the netlist has no latch")
    if not re.search(r"(?im)^\s*\.subckt\s+mmd\s", netlist):
        # The bench's cell list may still name the latch alone.
        print("note: the netlist has no mmd, so spice/mmd.sp is included", file=sys.stderr)
        corner = sim.Corner(**{**corner.__dict__, "netlist": corner.folder / "latch_cells.sp"})
        corner.netlist.write_text(netlist + "\n" + (ROOT / "spice" / "mmd.sp").read_text())

    kick, divider_delay, divider_correct = divider_figures(corner)
    hysteresis, band, sweep_delay, sweep_correct = sweep_run(corner)

    print(f"kickback_mv = {kick * 1e3:.2f}")
    print(f"latch_delay_ps = {max(divider_delay, sweep_delay) * 1e12:.2f}")
    print(f"latch_correct = {int(divider_correct and sweep_correct)}")
    print(f"latch_hysteresis_ps = {hysteresis * 1e12:.2f}")
    print(f"latch_dead_band_ps = {band * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"latch: {error}", file=sys.stderr)
        sys.exit(1)
