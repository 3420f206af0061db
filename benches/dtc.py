#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rhifrac import logic_timing, measure, sim  # noqa: E402
from reference_pad import LONGEST_STEP, OPTIONS, PAD, REFERENCE_PERIOD, STEP_OPTIONS, run_bench  # noqa: E402

BITS = 8
CODES = 2**BITS
SHORTEST_PERIOD = 1 / 4.8e9      # window INL is quoted against it
LONGEST_PERIOD = 1 / 3.6e9       # one window of codes spans one of these
IN_USE = 5.5 * LONGEST_PERIOD    # reach of the codes in use above code 0, margin included
BRIDGE_DELAY = 150e-12           # latest code change after out_direct falls
CODE_EDGE = 20e-12
CODE_SOURCE = "1k"
PAD_START = 0.2e-9               # first rising edge of the pad source
END_CODES = [0, 0, CODES - 1, CODES - 1]
SEED = 7
HELD_STRIDE = 8                  # every 8th code and the top one are held for the settle figure
LOW, HIGH = 0.1, 0.9             # clean pulse levels, share of vdd

# LOGIC TIMING
# The largest code the logic emits reaches 5.5 periods at 3.6 GHz with a gain estimate
# 3% high. The timing run puts pd_q through both decisions at that code, at code 255
# and at code 0, and the settle runs follow that code, and code 255, with spread codes,
# each code change at the latest instant the logic can make it.
TOP, FULL = "top", "full"
TIMING_CODES = (TOP, 0, 0, TOP, TOP, 0, 0, TOP, FULL, 0, 0, FULL)
SETTLE_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
# At a top or full code div crosses DIV_LEAD ahead of the delayed edge, so the latch
# resolves slowly, as in the loop. At code 0 it crosses halfway between the last
# delayed edge and ref_in, so pd_q changes as early as it can. That lead stays clear of
# the latch's switching point (div 3 to 15 ps ahead of the clock), where a decision
# can stall and pd_q then holds.
DIV_LEAD = 25e-12
DIV_TOLERANCE = 4e-12            # lead found in the run against DIV_LEAD
DIV_SOURCE = "100"
LATCH_WINDOW = 200e-12           # pd_q follows its clock edge within this

VECTORS = ["v(ref_in)", "v(ref_clk)", "v(ref_direct)", "i(vbuffer)"]


# BENCH DECKS

def bench_deck(corner, sources, stop, div=("Vdiv div vss {vdd}",)):
    return "\n".join([
        "* refbuf DTC",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vbuffer vdd_buffer 0 {vdd}",
        "Vground vss 0 0",
        PAD.format(vdd="{vdd}"),
        *sources,
        "xrefbuf ref_in " + " ".join(f"dtc{bit}" for bit in range(BITS - 1, -1, -1))
        + " ref_clk ref_direct vdd_buffer vss refbuf",
        "Cw_ref_clk ref_clk vss {0.15f*wire}",
        "Cw_ref_direct ref_direct vss {0.15f*wire}",
        "* clock buffer of the loop logic and the monitor's window gate, estimated",
        "Clogic ref_direct vss 2f",
        "",
        "* NEXT STAGE",
        *div,
        "Rref_top vdd vref {20k*rscale}",
        "Rref_bottom vref vss {20k*rscale}",
        "Cref vref vss {50f*cscale}",
        "Cw_vref vref vss {0.15f*wire}",
        "xlatch ref_clk div vref pd_q pd_qb vdd vss latch",
        "Cw_pd_q pd_q vss {0.15f*wire}",
        "Cw_pd_qb pd_qb vss {0.15f*wire}",
        "* The hold latch is symmetric, and an operating point left in its middle",
        "* resolves in the first steps with a step too small.",
        ".nodeset v(pd_q)=0 v(pd_qb)={vdd}",
        "",
        OPTIONS,
        STEP_OPTIONS,
        sim.tran(LONGEST_STEP, stop, LONGEST_STEP),
        ".end",
    ])


def changing_sources(codes, change, vdd):
    """Code bits from the logic's bridges, code k taking over at time change of cycle k - 1."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        level = codes[0] >> bit & 1
        points = [(0.0, level)]
        for cycle in range(1, len(codes)):
            new = codes[cycle] >> bit & 1
            if new != level:
                # Bits are staggered by 1 ps, because breakpoints of several
                # sources at one instant drive ngspice's step below 1e-22 s.
                start = (cycle - 1) * REFERENCE_PERIOD + change - CODE_EDGE / 2 + bit * 1e-12
                points += [(start, level), (start + CODE_EDGE, new)]
                level = new
        wave = " ".join(f"{time:.6g} {value * vdd:.4g}" for time, value in points)
        lines += [f"Vdtc{bit} bridge{bit} 0 pwl({wave})", f"Rdtc{bit} bridge{bit} dtc{bit} {CODE_SOURCE}"]
    return lines


# EDGES

def edge_delays(time, reference, clock, level, count):
    """Delay from each of the first count rising reference edges to the next rising clock edge."""
    pad = measure.crossing_times(time, reference, level, "rising")
    clk = measure.crossing_times(time, clock, level, "rising")
    if pad.size < count:
        raise ValueError(f"{pad.size} reference edges, expected {count}")
    delay = np.empty(count)
    for cycle in range(count):
        found = clk[(clk > pad[cycle]) & (clk < pad[cycle] + REFERENCE_PERIOD)]
        if found.size == 0:
            raise ValueError(f"no clock edge within a period of reference edge {cycle}")
        delay[cycle] = found[0] - pad[cycle]
    return delay


def high_times(time, clock, level, starts):
    """High time of the first clock pulse that rises in each window starting at starts."""
    rise = measure.crossing_times(time, clock, level, "rising")
    fall = measure.crossing_times(time, clock, level, "falling")
    high = np.empty(len(starts))
    for cycle, start in enumerate(starts):
        up = rise[(rise > start) & (rise < start + REFERENCE_PERIOD)]
        if up.size == 0:
            raise ValueError(f"no clock edge in window {cycle}")
        down = fall[fall > up[0]]
        if down.size == 0:
            raise ValueError(f"clock never falls after its edge in window {cycle}")
        high[cycle] = down[0] - up[0]
    return high


def unclean_windows(time, clock, low, high, starts):
    """Windows in which the clock does not rise exactly once from below low to above high.

    An excursion above low belongs to the window it starts in, and one that
    peaks below high is a runt.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.size != clock.size or time.size < 2 or not np.all(np.isfinite(clock)):
        raise ValueError("clock must be a finite waveform of the same length as time")
    above = clock > low
    change = np.flatnonzero(np.diff(above.astype(np.int8))) + 1
    begins = change[above[change]]
    ends = change[~above[change]]
    pulses = []
    for begin in begins:
        end = ends[ends > begin]
        if end.size:
            pulses.append((time[begin], clock[begin:end[0]].max()))
    bad = 0
    for start in starts:
        inside = [peak for moment, peak in pulses if start <= moment < start + REFERENCE_PERIOD]
        if len(inside) != 1 or inside[0] < high:
            bad += 1
    return bad


# FIGURES

def _delays(delay):
    delay = np.asarray(delay, dtype=float)
    if delay.shape != (CODES,) or not np.all(np.isfinite(delay)):
        raise ValueError(f"need {CODES} finite delays")
    return delay


def _chord_error(segment):
    line = np.linspace(segment[0], segment[-1], segment.size)
    return np.max(np.abs(segment - line))


def window_inl(delay, window=LONGEST_PERIOD):
    """Worst endpoint-fit INL over every run of codes whose delays span one window."""
    delay = _delays(delay)
    worst = None
    for start in range(CODES - 1):
        reach = np.flatnonzero(delay[start + 1:] - delay[start] >= window)
        if reach.size:
            error = _chord_error(delay[start:start + 2 + reach[0]])
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise ValueError("no run of codes spans one window")
    return worst


def dtc_figures(delay):
    """Span, LSB, window INL (% of the shortest period), span INL (% of span) and monotonicity."""
    delay = _delays(delay)
    span = delay[-1] - delay[0]
    if span <= 0:
        raise ValueError("the top code is not later than code 0")
    return {
        "span": span,
        "lsb": span / (CODES - 1),
        "inl_pct": window_inl(delay) / SHORTEST_PERIOD * 100,
        "inl_span_pct": _chord_error(delay) / span * 100,
        "monotonic": bool(np.all(np.diff(delay) > 0)),
    }


def longest_in_use(delay, reach=IN_USE):
    """Lowest code reaching reach above code 0, or the top code if none does."""
    delay = _delays(delay)
    found = np.flatnonzero(delay - delay[0] >= reach)
    return int(found[0]) if found.size else CODES - 1


def worst_difference(dynamic, held, codes=None):
    """Largest difference between the delays of one code with the code changing and held, over codes."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes, dtype=int)
    dynamic, held = (np.asarray(values, dtype=float) for values in (dynamic, held))
    if dynamic.shape != (CODES,) or held.shape != (CODES,) or codes.size == 0:
        raise ValueError(f"need {CODES} delays each and at least one code")
    dynamic, held = dynamic[codes], held[codes]
    if not (np.all(np.isfinite(dynamic)) and np.all(np.isfinite(held))):
        raise ValueError("a compared code has no finite delay")
    return float(np.max(np.abs(dynamic - held)))


# RUNS

def changing_run(corner, codes, change, name):
    stop = len(codes) * REFERENCE_PERIOD + 0.5e-9
    deck = bench_deck(corner, changing_sources(codes, change, corner.vdd), stop)
    return sim.run(deck, corner.folder / name, stop, VECTORS)


def visits(code, delay_bottom, delay_top, crossing, change):
    """Visits of a code in the sweep: three if its edge may come after the next code change, else two."""
    span = delay_top - delay_bottom
    edge = crossing + delay_bottom + span * code / (CODES - 1)
    return 3 if edge > change - 50e-12 - 0.03 * abs(span) else 2


def end_codes(values, vdd):
    """Held delays of code 0 and the top code, the phase of ref_in's edge and of out_direct's fall."""
    level = vdd / 2
    time = values["time"]
    delay = edge_delays(time, values["v(ref_in)"], values["v(ref_clk)"], level, len(END_CODES))
    crossing = measure.crossing_times(time, values["v(ref_in)"], level, "rising")
    fall = measure.crossing_times(time, values["v(ref_direct)"], level, "falling")
    if fall.size < len(END_CODES):
        raise sim.SimulationError(f"{fall.size} falls of out_direct in {len(END_CODES)} periods")
    # The first period starts from the operating point, so the second is taken
    return delay[1], delay[3], crossing[1] - REFERENCE_PERIOD, fall[1] - REFERENCE_PERIOD


def held_codes():
    """Codes that stay for a second period (a late one for a third) to give the settle figure."""
    return sorted(set(range(0, CODES, HELD_STRIDE)) | {CODES - 1})


def plan(delay_bottom, delay_top, crossing, change):
    """Codes in a seeded random order, each with its number of visits."""
    order = [int(code) for code in np.random.default_rng(SEED).permutation(CODES)]
    held = set(held_codes())
    return order, [visits(code, delay_bottom, delay_top, crossing, change) if code in held else 1 for code in order]


def split_visits(values, order, count, combine=None):
    """Per-code values of a sweep that opens with one warm-up period.

    Returns the first, second and last visit of each code, indexed by code, with NaN as the
    second of a code met once, or combine over all of its visits if combine is given.
    """
    values = np.asarray(values, dtype=float)
    if len(order) != CODES or sorted(order) != list(range(CODES)) or len(count) != CODES:
        raise ValueError(f"the order must hold each of the {CODES} codes once, with a count each")
    if any(repeat not in (1, 2, 3) for repeat in count) or values.size != 1 + sum(count):
        raise ValueError("each code needs one to three visits, and one value a period")
    first, second, last = (np.empty(CODES) for _ in range(3))
    combined = np.empty(CODES)
    cycle = 1
    for code, repeat in zip(order, count):
        first[code], last[code] = values[cycle], values[cycle + repeat - 1]
        second[code] = values[cycle + 1] if repeat > 1 else np.nan
        if combine is not None:
            combined[code] = combine(values[cycle:cycle + repeat])
        cycle += repeat
    return combined if combine is not None else (first, second, last)


def analyse(values, order, count, vdd, change):
    """Figures of the sweep: held delays, worst change against held, high times, unclean cycles, power."""
    level = vdd / 2
    time = values["time"]
    cycles = 1 + sum(count)

    fall = measure.crossing_times(time, values["v(ref_direct)"], level, "falling")[:cycles]
    if fall.size < cycles:
        raise sim.SimulationError(f"{fall.size} falls of out_direct in {cycles} periods")
    lag = change + np.arange(cycles) * REFERENCE_PERIOD - fall
    if np.max(np.abs(lag - BRIDGE_DELAY)) > 10e-12:
        raise sim.SimulationError("code changes do not follow the falls of out_direct by the bridge delay")

    delay = edge_delays(time, values["v(ref_in)"], values["v(ref_clk)"], level, cycles)
    starts = measure.crossing_times(time, values["v(ref_in)"], level, "rising")[:cycles]
    high = high_times(time, values["v(ref_clk)"], level, starts[1:])
    after, held, during = split_visits(delay, order, count)
    compared = [code for code, repeat in zip(order, count) if repeat > 1]
    least_high = split_visits(np.append(np.nan, high), order, count, np.min)

    window = (time >= starts[1]) & (time <= starts[-1])
    used = time[window]
    power = -np.trapezoid(values["i(vbuffer)"][window], used) / (used[-1] - used[0]) * vdd
    return {
        "delay": after,
        "held": held,
        "settle": max(worst_difference(after, held, compared), worst_difference(during, held, compared)),
        "high": least_high,
        "unclean": unclean_windows(time, values["v(ref_clk)"], LOW * vdd, HIGH * vdd, starts[1:]),
        "power": power,
    }


def sweep(corner):
    """Delays of every code held and just after a change, and the clock pulses."""
    # End codes, each held for a period, give the phase of out_direct's fall
    # and the line that tells which codes fire after the next code change.
    values = changing_run(corner, END_CODES, PAD_START + REFERENCE_PERIOD / 2 + 0.2e-9, "dtc_end_codes.sp")
    delay_bottom, delay_top, crossing, direct_fall = end_codes(values, corner.vdd)
    change = direct_fall + BRIDGE_DELAY

    # Each code follows a change at the logic's instant, as in the loop, and
    # its delay is taken there. The held codes then stay for a whole period
    # (second visit). A held code whose edge may come after the change instant
    # sees the next change in its own period, so it gets a third visit and the
    # held delay comes from the second.
    order, count = plan(delay_bottom, delay_top, crossing, change)
    codes = [0]
    for code, repeat in zip(order, count):
        codes += [code] * repeat
    values = changing_run(corner, codes, change, "dtc_sweep.sp")
    result = analyse(values, order, count, corner.vdd, change)
    result.update(crossing=crossing, direct_fall=direct_fall, change=change)
    return result


def dtc_delays(corner):
    """Delay of every code from ref_in to ref_clk just after its change, in seconds, indexed by code."""
    return sweep(corner)["delay"]


# LOGIC TIMING

def timing_codes(top):
    return [0] + [top if code == TOP else CODES - 1 if code == FULL else code for code in TIMING_CODES]


def decisions(count):
    """Decisions of the timing run, alternating so that pd_q moves at every edge."""
    return [cycle % 2 for cycle in range(count)]


def div_moves(codes, delay, crossing):
    """Times at which div takes each cycle's decision, from the held delays and ref_in's phase."""
    moves = []
    for cycle, (code, decision) in enumerate(zip(codes, decisions(len(codes)))):
        if cycle == 0:
            continue
        start = crossing + cycle * REFERENCE_PERIOD
        last = start - REFERENCE_PERIOD + delay[codes[cycle - 1]]
        moment = (last + start) / 2 if code == 0 else start + delay[code] - DIV_LEAD
        moves.append((moment, decision))
    return moves


def div_source(moves, vdd):
    """div from a 0/vdd source through DIV_SOURCE, each move a CODE_EDGE ramp centred on its time."""
    points, level = [(0.0, 0)], 0
    times = [moment for moment, _ in moves]
    if times != sorted(times) or np.any(np.diff(times) < 2 * CODE_EDGE) or (times and times[0] < CODE_EDGE):
        raise ValueError("div moves must be in order and at least two edges apart")
    for moment, new in moves:
        if new != level:
            points += [(moment - CODE_EDGE / 2, level), (moment + CODE_EDGE / 2, new)]
            level = new
    wave = " ".join(f"{time:.6g} {value * vdd:.4g}" for time, value in points)
    return [f"Vdiv div_source 0 pwl({wave})", f"Rdiv div_source div {DIV_SOURCE}", "Cw_div div vss {0.15f*wire}"]


def decision_times(time, clock_edges, q, level, expected):
    """pd_q's crossing after each clock edge, each a change to the expected decision."""
    time, q = np.asarray(time, dtype=float), np.asarray(q, dtype=float)
    edges = np.asarray(clock_edges, dtype=float)
    if edges.size != len(expected) or edges.size == 0:
        raise ValueError("each clock edge needs its decision")
    moves = np.sort(np.concatenate([measure.crossing_times(time, q, level, edge) for edge in measure.EDGES]))
    settled = []
    for index, (edge, decision) in enumerate(zip(edges, expected)):
        following = edges[index + 1] if index + 1 < edges.size else time[-1]
        inside = moves[(moves > edge) & (moves < following)]
        if inside.size != 1 or inside[0] > edge + LATCH_WINDOW:
            raise ValueError(f"pd_q moved {inside.size} times after the clock edge at {edge:.4g} s")
        if (np.interp(following - 20e-12, time, q) > level) != bool(decision):
            raise ValueError(f"pd_q holds the wrong decision after the clock edge at {edge:.4g} s")
        settled.append(inside[0])
    return np.array(settled)


def div_leads(time, div, level, clock_edges):
    """Time from div's last crossing to each clock edge."""
    moves = np.sort(np.concatenate([measure.crossing_times(time, div, level, edge) for edge in measure.EDGES]))
    leads = []
    for edge in clock_edges:
        before = moves[moves < edge]
        if before.size == 0:
            raise ValueError(f"div never moved before the clock edge at {edge:.4g} s")
        leads.append(edge - before[-1])
    return np.array(leads)


def timing_run(corner, result, top):
    """pd_q's setup at the top and full codes, its hold at code 0, and its latest settle after ref_in."""
    codes = timing_codes(top)
    moves = div_moves(codes, result["delay"], result["crossing"])
    stop = len(codes) * REFERENCE_PERIOD + 0.5e-9
    sources = changing_sources(codes, result["change"], corner.vdd)
    deck = bench_deck(corner, sources, stop, div_source(moves, corner.vdd))
    values = sim.run(deck, corner.folder / "dtc_timing.sp", stop, VECTORS + ["v(div)", "v(pd_q)"])

    time, level = values["time"], corner.vdd / 2
    starts = measure.crossing_times(time, values["v(ref_in)"], level, "rising")[:len(codes)]
    delay = edge_delays(time, values["v(ref_in)"], values["v(ref_clk)"], level, len(codes))
    edges = (starts + delay)[1:]
    settled = decision_times(time, edges, values["v(pd_q)"], level, decisions(len(codes))[1:])
    leads = div_leads(time, values["v(div)"], level, edges)
    rises = measure.crossing_times(time, values["v(ref_direct)"], level, "rising")

    late = np.array([code != 0 for code in codes[1:]])
    if np.any(np.abs(leads[late] - DIV_LEAD) > DIV_TOLERANCE):
        raise sim.SimulationError(f"div led the top codes' edges by {np.round(leads[late] * 1e12, 1)} ps")
    full = np.array([code == CODES - 1 for code in codes[1:]])
    top_edges = np.array([code == top for code in codes[1:]])
    zero = ~late
    after = settled - starts[1:]
    return {
        "setup": logic_timing.pdq_setup(settled[top_edges], rises, corner.process),
        "setup_full": logic_timing.pdq_setup(settled[full], rises, corner.process),
        "hold": logic_timing.pdq_hold(settled[zero], edges[zero], rises, corner.process),
        "settled": result["crossing"] + after[top_edges].max(),
        "settled_full": result["crossing"] + after[full].max(),
        "latch": (settled - edges)[late],
    }


def settle_codes(top):
    return [0] + [code for compared in SETTLE_CODES if compared != top for code in (top, compared)]


def settle_run(corner, result, top, change, name):
    """Worst difference from the held delay of a code that follows the top code, changed at change."""
    codes = settle_codes(top)
    stop = len(codes) * REFERENCE_PERIOD + 0.5e-9
    deck = bench_deck(corner, changing_sources(codes, change, corner.vdd), stop)
    values = sim.run(deck, corner.folder / f"dtc_settle_{name}.sp", stop, VECTORS)
    level = corner.vdd / 2
    delay = edge_delays(values["time"], values["v(ref_in)"], values["v(ref_clk)"], level, len(codes))
    return settle_difference(delay, codes, top, result["held"])


def settle_difference(delay, codes, top, held):
    """Largest difference between the delay of each code after the top code and its held delay."""
    delay, held = np.asarray(delay, dtype=float), np.asarray(held, dtype=float)
    if delay.size != len(codes) or held.shape != (CODES,):
        raise ValueError(f"need a delay for each of the {len(codes)} cycles and {CODES} held delays")
    worst = None
    for cycle in range(1, len(codes)):
        if codes[cycle - 1] == top and codes[cycle] != top:
            difference = abs(delay[cycle] - held[codes[cycle]])
            if not np.isfinite(difference):
                raise ValueError(f"code {codes[cycle]} has no finite delay held and after the top code")
            worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise ValueError("no code follows the top code")
    return worst


def dtc(corner):
    result = sweep(corner)
    figures = dtc_figures(result["delay"])
    longest = longest_in_use(result["delay"])
    print(f"dtc_span_ps = {figures['span'] * 1e12:.2f}")
    print(f"dtc_lsb_ps = {figures['lsb'] * 1e12:.4f}")
    print(f"dtc_inl_pct = {figures['inl_pct']:.3f}")
    print(f"dtc_inl_span_pct = {figures['inl_span_pct']:.3f}")
    print(f"dtc_monotonic = {int(figures['monotonic'])}")
    print(f"dtc_settle_ps = {result['settle'] * 1e12:.3f}")
    print(f"dtc_high_ps = {result['high'][longest] * 1e12:.1f}")
    print(f"dtc_unclean_cycles = {result['unclean']}")
    print(f"dtc_power_uw = {result['power'] * 1e6:.1f}")

    # The reset value of the gain start must not reach past the step that the timing rows assume.
    start = logic_timing.clamp_code(logic_timing.reset_start_gain(logic_timing.REGISTERS.read_text()))
    print(f"start_step_ps = {(result['delay'][start] - result['delay'][0]) * 1e12:.1f}")

    top = longest_in_use(result["delay"], logic_timing.largest_step())
    timing = timing_run(corner, result, top)
    change, path = logic_timing.latest_code_change(result["direct_fall"], timing["settled"], corner.process)
    settle = settle_run(corner, result, top, change, "top")
    full_change, full_path = logic_timing.latest_code_change(result["direct_fall"], timing["settled_full"],
                                                             corner.process)
    full = settle if top == CODES - 1 else settle_run(corner, result, CODES - 1, full_change, "full")
    print(f"note: top code {top} at {(result['delay'][top] - result['delay'][0]) * 1e12:.1f} ps above code 0; "
          f"pd_q {timing['latch'].min() * 1e12:.1f} to {timing['latch'].max() * 1e12:.1f} ps after the top "
          f"and full codes' edges; code change {(change - result['crossing']) * 1e12:.1f} ps after ref_in, "
          f"set by the {path}; after code 255 {(full_change - result['crossing']) * 1e12:.1f} ps, set by the "
          f"{full_path}", file=sys.stderr)
    print(f"pdq_setup_ps = {timing['setup'] * 1e12:.1f}")
    print(f"pdq_setup_full_ps = {timing['setup_full'] * 1e12:.1f}")
    print(f"pdq_hold_ps = {timing['hold'] * 1e12:.1f}")
    print(f"dtc_settle_top_ps = {settle * 1e12:.3f}")
    print(f"dtc_settle_full_ps = {full * 1e12:.3f}")


if __name__ == "__main__":
    run_bench("dtc", dtc)
