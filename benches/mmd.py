#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rhifrac import logic_timing, measure, sim  # noqa: E402

FREQUENCIES = (3.0e9, 3.6e9, 4.8e9, 7.0e9)
LOOP_RATIOS = range(10, 25)
RANGE = (8, 31)
START_WORD = 16
EDGE = 20e-12
STEPS_PER_CYCLE = 50          # the step is capped well below this by sim.longest_steps

# Each entry is the word for one divider cycle and the time its new value
# reaches the ports, in input cycles from that cycle's div rising edge.
# Negative arrivals land during the previous cycle, which must not use them.
LOOP_SEQUENCE = (
    (15, -4.0), (16, 5.0), (15, 0.5), (24, -4.0), (10, 5.0), (24, -4.0),
    (11, -3.0), (12, 4.0), (13, -2.0), (14, 3.0), (17, -1.0), (18, 2.0),
    (19, 0.0), (20, 1.0), (21, 4.5), (22, -3.5), (23, 2.5), (10, -4.0), (16, 5.0),
)
# At the ends of the input range only the window's edges and the 15 to 16
# and 10 to 24 changes are run, to keep one corner near 6 minutes.
EDGE_SEQUENCE = ((15, -4.0), (16, 5.0), (24, -4.0), (10, 5.0), (24, -4.0), (10, -4.0), (16, 5.0))
# Ratios outside the loop's use, with arrivals kept 6.5 cycles clear of the
# read of an 8 or a 9
RANGE_SEQUENCE = ((8, 3.0), (9, -1.0), (31, -1.0), (25, 4.0), (31, -4.0), (16, 1.5))
SEQUENCES = {
    3.0e9: EDGE_SEQUENCE,
    3.6e9: LOOP_SEQUENCE,
    4.8e9: LOOP_SEQUENCE,
    7.0e9: EDGE_SEQUENCE + RANGE_SEQUENCE,
}

START_UP_CYCLES = 22         # the first div edge comes after 14 to 18

# RATIO WORD TIMING
# The 3.6 GHz sweep also records the divider's input window and the latch. Its words
# never arrive near the read, so a short run then sets words 16 and 15, which differ
# in every bit, SETUP_GUARD before the earliest close of the window and HOLD_GUARD
# after the latest, and every cycle must take its own word whole. In between, a word
# is taken in part (16 to 15 gave cycles of 6 and 7 at 8 and 20 ps before the close at tt).
TIMING_PROBES = ("v(xmmd.open)", "v(ref_clk)", "v(q)")
SETUP_GUARD = 80e-12
HOLD_GUARD = 20e-12
LATCH_WINDOW = 200e-12        # pd_q follows its clock edge within this

# Until latch.sp exists, the latch input is estimated as 1 fF. The clock gate
# shares the ring output and is not in this bench, so its input is estimated.
LATCH_INPUT = 1e-15
CLOCK_GATE_INPUT = 2e-15


# STIMULUS

def word_sources(events):
    """Ratio port drivers: PWL steps of EDGE through 100 ohms, centred on each arrival time."""
    lines = []
    for bit in range(5):
        points, level = [], None
        for time, word in events:
            value = "{vdd}" if word >> bit & 1 else "0"
            if level is None:
                points.append(("0", value))
            elif value != level:
                start = time - EDGE / 2
                points += [(f"{start:.6e}", level), (f"{start + EDGE:.6e}", value)]
            level = value
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines += [f"Vratio{bit} ratio{bit}_source 0 pwl({pwl})", f"Rratio{bit} ratio{bit}_source ratio{bit} 100"]
    return lines


def clock_driver(name, node, period, delay):
    """A pulse through a resistor into an inverter pair, giving the edge shape of a gate output."""
    return [
        f"V{name} {name}_source 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})",
        f"R{name} {name}_source {name}_in 100",
        f"N{name}_n1 {name}_mid {name}_in vss vss nmos_lvt nfin=4 l=21n",
        f"N{name}_p1 {name}_mid {name}_in vdd vdd pmos_lvt nfin=4 l=21n",
        f"N{name}_n2 {node} {name}_mid vss vss nmos_lvt nfin=6 l=21n",
        f"N{name}_p2 {node} {name}_mid vdd vdd pmos_lvt nfin=3 l=21n",
        f"C{name}_mid {name}_mid vss {{0.15f*wire}}",
    ]


def load(has_latch):
    if not has_latch:
        return [f"Clatch div vss {LATCH_INPUT}"]
    return [
        *clock_driver("reference", "ref_clk", 4e-9, 1.1e-9),
        "xlatch ref_clk div vref q qb vdd vss latch",
        "Rref_top vdd vref {20k*rscale}",
        "Rref_bottom vref vss {20k*rscale}",
        "Cw_ref_clk ref_clk vss {0.15f*wire}",
        "Cw_vref vref vss {0.15f*wire}",
        "Cref vref vss {50f*cscale}",
        "Cw_q q vss {0.15f*wire}",
        "Cw_qb qb vss {0.15f*wire}",
    ]


def deck(corner, frequency, events, stop, has_latch, title, longest):
    period = 1 / frequency
    step = min(period / STEPS_PER_CYCLE, longest)
    # The divider's dynamic nodes have no DC solution, so it starts from zero.
    return "\n".join([
        f"* mmd bench, {title}",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        *clock_driver("clock", "clk", period, 0.1e-9),
        *word_sources(events),
        "xmmd clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd",
        "Cw_clk clk vss {0.15f*wire}",
        f"Cgate_input clk vss {CLOCK_GATE_INPUT}",
        "Cw_div div vss {0.15f*wire}",
        *(f"Cw_ratio{bit} ratio{bit} vss {{0.15f*wire}}" for bit in range(5)),
        *load(has_latch),
        ".option method=trap",
        sim.tran(step, stop, step, uic=True),
        ".end",
    ])


# RUNS

def divider_run(corner, frequency, events, stop, has_latch, name, probes=()):
    path = corner.folder / f"mmd_{name}.sp"
    return sim.run_stepped(lambda longest: deck(corner, frequency, events, stop, has_latch, name, longest), path,
                           stop, ["v(clk)", "v(div)", *probes], sim.longest_steps(corner))


def divider_edges(corner, frequency, events, stop, has_latch, name, values=None):
    if values is None:
        values = divider_run(corner, frequency, events, stop, has_latch, name)
    path = corner.folder / f"mmd_{name}.sp"
    time, level = values["time"], corner.vdd / 2
    clock = measure.crossing_times(time, values["v(clk)"], level, "rising")
    rising = measure.crossing_times(time, values["v(div)"], level, "rising")
    falling = measure.crossing_times(time, values["v(div)"], level, "falling")
    if clock.size < 10:
        raise sim.SimulationError(f"{path.name}: the clock driver gave {clock.size} edges")
    return clock, rising, falling


def reference_edge(corner, frequency, has_latch):
    """The div rising edge that ends the divider's start-up, where whole cycles of START_WORD begin.

    The counter starts from zero and its first edge comes after 13.6 to 18.2 cycles over the
    corners and frequencies. Whole cycles follow from that edge on, and the sweep counts the first of them,
    so a start-up that ran longer shows there as a count error.
    """
    period = 1 / frequency
    stop = 0.1e-9 + (START_UP_CYCLES + 2) * period
    _, rising, _ = divider_edges(corner, frequency, [(0.0, START_WORD)], stop, has_latch,
                                 f"start_{frequency / 1e9:.1f}ghz")
    later = rising[rising > 2 * period]
    if later.size == 0:
        raise sim.SimulationError(f"no div edge within {START_UP_CYCLES} cycles at {frequency / 1e9:.1f} GHz")
    return later[0]


def schedule(start, frequency, sequence):
    """Arrival times of each word and the div edges that the words should give."""
    period = 1 / frequency
    edges = start + period * np.cumsum([0, START_WORD, *(word for word, _ in sequence)])
    events = [(0.0, START_WORD)]
    events += [(edges[index + 1] + arrival * period, word) for index, (word, arrival) in enumerate(sequence)]
    return events, edges


def sweep(corner, frequency, start, has_latch, probes=()):
    """Count errors, the high and low times of div at the loop's ratios, and the run's vectors."""
    period = 1 / frequency
    sequence = SEQUENCES[frequency]
    events, expected = schedule(start, frequency, sequence)
    stop = expected[-1] + period
    name = f"sweep_{frequency / 1e9:.1f}ghz"
    values = divider_run(corner, frequency, events, stop, has_latch, name, probes)
    _, rising, falling = divider_edges(corner, frequency, events, stop, has_latch, name, values)

    words = [START_WORD, *(word for word, _ in sequence)]
    rising = rising[rising > start - period / 2]
    errors, highs, lows = 0, [], []
    for index, word in enumerate(words):
        if index + 1 >= rising.size:
            errors += len(words) - index
            break
        length = (rising[index + 1] - rising[index]) / period
        if abs(length - word) > 0.25:
            errors += 1
        after = falling[falling > rising[index]]
        if word in LOOP_RATIOS and after.size and after[0] < rising[index + 1]:
            highs.append((after[0] - rising[index]) / period)
            lows.append((rising[index + 1] - after[0]) / period)
    if rising.size > len(words) + 1:
        errors += rising.size - len(words) - 1
    if not highs:
        raise sim.SimulationError(f"no whole div cycle at {frequency / 1e9:.1f} GHz")
    return errors, min(highs), min(lows), values


# RATIO WORD TIMING

def read_instants(time, div, window, level, start):
    """Time from each div rise to the next close of the input window, for every whole div cycle from start."""
    rises = measure.crossing_times(time, div, level, "rising")
    rises = rises[rises >= start]
    closes = measure.crossing_times(time, window, level, "falling")
    if rises.size < 2:
        raise ValueError(f"{rises.size} div rises from {start:.4g} s, need a whole cycle")
    instants = []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = closes[(closes > rise) & (closes < following)]
        if inside.size != 1:
            raise ValueError(f"the input window closes {inside.size} times in the div cycle at {rise:.4g} s")
        instants.append(inside[0] - rise)
    return np.array(instants)


def latch_delays(time, clock, q, level):
    """Delay from each rising clock edge to pd_q's crossing, for the edges that change the decision."""
    edges = measure.crossing_times(time, clock, level, "rising")
    moves = np.sort(np.concatenate([measure.crossing_times(time, q, level, edge) for edge in measure.EDGES]))
    delays = []
    for edge in edges:
        inside = moves[(moves > edge) & (moves < edge + LATCH_WINDOW)]
        if inside.size > 1:
            raise ValueError(f"pd_q moves {inside.size} times after the clock edge at {edge:.4g} s")
        if inside.size:
            delays.append(inside[0] - edge)
    if len(delays) < 2:
        raise ValueError(f"pd_q changed after {len(delays)} clock edges, need 2")
    return np.array(delays)


def word_errors(rising, start, words, period):
    """Divider cycles from start whose length is not their word, with missing and extra cycles."""
    rising = np.asarray(rising, dtype=float)
    rising = rising[rising > start - period / 2]
    errors = 0
    for index, word in enumerate(words):
        if index + 1 >= rising.size:
            return errors + len(words) - index
        if abs((rising[index + 1] - rising[index]) / period - word) > 0.25:
            errors += 1
    return errors + max(rising.size - len(words) - 1, 0)


def read_check(earliest, latest, period):
    """Words and arrivals, in cycles from each cycle's own div edge, at the guards of the read."""
    early = (earliest - SETUP_GUARD) / period
    late = (latest + HOLD_GUARD) / period
    return ((15, early), (16, late - 15), (15, late - 16), (16, early))


def ratio_timing(corner, start, values):
    """Hold and setup margins of the ratio word at 3.6 GHz, from the sweep's vectors and a check run."""
    frequency = logic_timing.TIMING_FREQUENCY
    period = 1 / frequency
    time, level = values["time"], corner.vdd / 2
    # The counter starts from zero, and its window closes early until start.
    reads = read_instants(time, values["v(div)"], values["v(xmmd.open)"], level, start - period / 2)
    if reads.size < 4:
        raise sim.SimulationError(f"the input window closed in {reads.size} whole cycles at 3.6 GHz")
    latch = latch_delays(time, values["v(ref_clk)"], values["v(q)"], level)

    sequence = read_check(reads.min(), reads.max(), period)
    events, expected = schedule(start, frequency, sequence)
    check = divider_run(corner, frequency, events, expected[-1] + period, True, "read_check_3.6ghz")
    rising = measure.crossing_times(check["time"], check["v(div)"], level, "rising")
    errors = word_errors(rising, start, [START_WORD, *(word for word, _ in sequence)], period)
    print(f"note: 3.6 GHz: window closes {reads.min() / period:.3f} to {reads.max() / period:.3f} cycles after div, "
          f"pd_q {latch.min() * 1e12:.1f} to {latch.max() * 1e12:.1f} ps after its clock", file=sys.stderr)
    if errors:
        raise sim.SimulationError(f"read_check_3.6ghz: {errors} cycles did not take their word whole with words "
                                  f"{SETUP_GUARD * 1e12:g} ps before and {HOLD_GUARD * 1e12:g} ps after the read")
    hold = logic_timing.ratio_hold(reads.max() + HOLD_GUARD, latch.min(), corner.process)
    setup = logic_timing.ratio_setup(reads.min() - SETUP_GUARD, latch.max(), corner.process)
    return hold, setup


def main():
    corner = sim.corner()
    corner.header.read_text()
    netlist = corner.netlist.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+mmd\s", netlist):
        raise sim.SimulationError("the netlist has no mmd")
    has_latch = re.search(r"(?im)^\s*\.subckt\s+latch\s", netlist) is not None
    if not has_latch:
        print(f"note: the latch input is estimated as {LATCH_INPUT * 1e15:g} fF", file=sys.stderr)

    errors, high, low = 0, [], []
    timing = None
    for frequency in FREQUENCIES:
        start = reference_edge(corner, frequency, has_latch)
        probes = TIMING_PROBES if has_latch and frequency == logic_timing.TIMING_FREQUENCY else ()
        count, least_high, least_low, values = sweep(corner, frequency, start, has_latch, probes)
        if probes:
            timing = start, values
        print(f"note: {frequency / 1e9:.1f} GHz: {count} errors, high {least_high:.3f}, low {least_low:.3f} cycles",
              file=sys.stderr)
        errors += count
        high.append(least_high)
        low.append(least_low)

    print(f"count_errors = {errors}")
    print(f"min_high_cycles = {min(high):.3f}")
    print(f"min_low_cycles = {min(low):.3f}")

    if timing is None:
        raise sim.SimulationError("the ratio word's timing needs the latch in the netlist")
    hold, setup = ratio_timing(corner, *timing)
    print(f"ratio_hold_ps = {hold * 1e12:.1f}")
    print(f"ratio_setup_ps = {setup * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"mmd: {error}", file=sys.stderr)
        sys.exit(1)
