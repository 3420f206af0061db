import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rhifrac import measure, sim  # noqa: E402
from rhifrac.model import plant as plant_module  # noqa: E402
import dtc  # noqa: E402
import mmd  # noqa: E402
import reference_pad  # noqa: E402
import tuning  # noqa: E402

TARGET_HZ = 4.2e9
MID_CODE = 128
GRID_CODES = (0, 64, 128, 192, 255)
SLOPE_CODES = 8
EDGE_MARGIN = 8            # codes kept clear of the DAC's ends for a channel

# LATCH RUN
LATCH_OFFSET = 0.032                         # 3 sigma of 15 mV a device, as in the loop bench
# The clock runs at 500 MHz, so that vref (0.5 ns through its divider) recovers from each
# kick before the next decision; at 1 GHz the threshold moved with the previous decision.
LATCH_CLOCK_PERIOD = 2e-9
LATCH_COARSE = np.arange(-100e-12, 101e-12, 12.5e-12)    # div source edge from the clock source edge
LATCH_FINE = np.arange(-10e-12, 10.1e-12, 1e-12)         # about the coarse threshold
LATCH_HIGH = 0.3e-9                          # div pulse width
LATCH_STEP = 5e-12        # the threshold moves by under 0.1 ps from a 1 ps ceiling

# DTC RUN
DTC_CHECK_CODES = (37, 90, 127, 128, 181, 222)    # 127 and 128 straddle the top carry

# DIVIDER RUN
DIVIDER_HZ = 4.2e9
READ_WORD = 12
READ_SPAN = (4.5, 6.5)
READ_PROBES = 3
DESIGN_DIVIDER = (5.0, 5.4)      # high time and read instant, cycles


# TUNING

def tuning_grid(corner):
    """Band of 4.2 GHz by binary search at mid-code, then its frequency over the grid codes and K_dco."""
    at_mid = {}
    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        at_mid[band] = tuning.frequency(corner, band, MID_CODE)
        if at_mid[band] < TARGET_HZ:
            low = band + 1
        else:
            high = band
    candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
    for band in candidates:
        if band not in at_mid:
            at_mid[band] = tuning.frequency(corner, band, MID_CODE)
    band = min(candidates, key=lambda band: abs(at_mid[band] - TARGET_HZ))

    curve = {MID_CODE: at_mid[band]}
    for code in GRID_CODES:
        if code not in curve:
            curve[code] = tuning.frequency(corner, band, code)
    if not curve[0] <= TARGET_HZ <= curve[255]:
        raise sim.SimulationError(f"band {band} spans {curve[0] / 1e9:.3f} to {curve[255] / 1e9:.3f} GHz, not 4.2 GHz")
    guess = np.interp(TARGET_HZ, [curve[code] for code in GRID_CODES], GRID_CODES)
    below = int(np.clip(round(guess) - SLOPE_CODES, 1, 254 - 2 * SLOPE_CODES))
    above = below + 2 * SLOPE_CODES
    for code in (below, above):
        if code not in curve:
            curve[code] = tuning.frequency(corner, band, code)
    k_dco = (curve[above] - curve[below]) / (above - below)
    codes = sorted(curve)
    return {"bands": [band], "codes": codes, "frequency_hz": [[float(curve[code]) for code in codes]],
            "band_42": band, "k_dco_hz_per_lsb": float(k_dco)}


def add_band(corner, grid, band):
    """Another band on the same codes, for channels that the band of 4.2 GHz cannot reach."""
    row = [float(tuning.frequency(corner, band, code)) for code in grid["codes"]]
    pairs = sorted(zip(grid["bands"] + [band], grid["frequency_hz"] + [row]))
    grid["bands"] = [pair[0] for pair in pairs]
    grid["frequency_hz"] = [pair[1] for pair in pairs]


# LATCH

def latch_line():
    """The latch instance of the analog top, as the top connects it."""
    text = (ROOT / "spice" / "rhifrac.sp").read_text()
    top = re.search(r"(?ims)^\s*\.subckt\s+rhifrac\b.*?^\s*\.ends", text)
    if not top:
        raise sim.SimulationError("spice/rhifrac.sp has no rhifrac subcircuit")
    lines = re.sub(r"\n\s*\+", " ", top.group(0)).splitlines()
    found = [line.strip() for line in lines if re.match(r"(?i)\s*xlatch\s", line)]
    if len(found) != 1:
        raise sim.SimulationError(f"the analog top holds {len(found)} latch instances, expected 1")
    tokens = found[0].split()
    if "latch" not in [token.lower() for token in tokens]:
        raise sim.SimulationError(f"unreadable latch instance: {found[0]}")
    nodes = tokens[1:[token.lower() for token in tokens].index("latch")]
    if sorted(nodes) != sorted(["ref_clk", "div", "vref", "pd_q", "pd_qb", "vdd", "vss"]):
        raise sim.SimulationError(f"the latch instance connects {nodes}")
    return found[0]


def latch_deck(corner, offsets):
    """The top's latch clocked at 500 MHz, div rising at each offset from the clock's source edge."""
    period = LATCH_CLOCK_PERIOD
    first = 2 * period
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = first + cycle * period + offset
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, 1.0), (rise + LATCH_HIGH, 1.0), (rise + LATCH_HIGH + 20e-12, 0.0)]
    wave = " ".join(f"{time:.6g} {value * corner.vdd:.4g}" for time, value in points)
    stop = first + (len(offsets) + 0.5) * period
    deck = "\n".join([
        "* latch offset and sense, latch as the analog top connects it",
        corner.includes(),
        f".param latch_offset={LATCH_OFFSET}",
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        *mmd.clock_driver("clock", "ref_clk", period, first - mmd.EDGE / 2),
        f"Vdiv div_source 0 pwl({wave})",
        "Rdiv div_source div 2k",
        "Rref_top vdd vref {20k*rscale}",
        "Rref_bottom vref vss {20k*rscale}",
        "Cref vref vss {50f*cscale}",
        latch_line(),
        "Cw_ref_clk ref_clk vss {0.15f*wire}",
        "Cw_div div vss {0.15f*wire}",
        "Cw_vref vref vss {0.15f*wire}",
        "Cw_pd_q pd_q vss {0.15f*wire}",
        "Cw_pd_qb pd_qb vss {0.15f*wire}",
        "* logic bridge on pd_q, estimated",
        "Cbridge pd_q vss 0.5f",
        ".option method=trap",
        reference_pad.STEP_OPTIONS,
        sim.tran(LATCH_STEP, stop, LATCH_STEP),
    ])
    return deck, stop


def latch_threshold(lead, decision):
    """Where the decision turns, from div leads (clock minus div crossing, s) and decisions.

    Returns (threshold, sense); sense is +1 when div leading (high at the clock) gives pd_q high.
    """
    lead = np.asarray(lead, dtype=float)
    decision = np.asarray(decision, dtype=bool)
    if lead.size != decision.size or lead.size < 4:
        raise ValueError("need at least 4 decisions, one a lead")
    order = np.argsort(lead)
    lead, decision = lead[order], decision[order]
    if decision[0] == decision[-1]:
        raise ValueError("the decision does not change over the leads tried")
    sense = 1 if decision[-1] else -1
    high = decision if sense > 0 else ~decision
    turns = np.flatnonzero(high[1:] != high[:-1])
    if turns.size != 1:
        raise ValueError(f"the decision turns {turns.size} times over the leads")
    index = turns[0]
    return (lead[index] + lead[index + 1]) / 2, sense


def latch_run(corner, offsets, name):
    """Leads of the clock edge over the div edge at the latch's pins, the decisions and the delays."""
    deck, stop = latch_deck(corner, offsets)
    path = corner.folder / f"{name}.sp"
    values = sim.run(deck, path, stop, ["v(ref_clk)", "v(div)", "v(pd_q)"])
    time, level = values["time"], corner.vdd / 2
    clock = measure.crossing_times(time, values["v(ref_clk)"], level, "rising")
    div = measure.crossing_times(time, values["v(div)"], level, "rising")
    clock = clock[clock > LATCH_CLOCK_PERIOD * 1.5]
    if clock.size < len(offsets) or div.size != len(offsets):
        raise sim.SimulationError(f"{path.name}: {clock.size} clock and {div.size} div edges for {len(offsets)} cycles")
    clock = clock[:len(offsets)]
    lead = clock - div
    settle = clock + 0.9 * LATCH_CLOCK_PERIOD
    decision = np.interp(settle, time, values["v(pd_q)"]) > level

    moves = np.sort(np.concatenate([measure.crossing_times(time, values["v(pd_q)"], level, edge)
                                    for edge in ("rising", "falling")]))
    delays = []
    for cycle in np.flatnonzero(decision[1:] != decision[:-1]) + 1:
        after = moves[(moves > clock[cycle]) & (moves < settle[cycle])]
        if after.size:
            delays.append(after[0] - clock[cycle])
    return lead, decision, delays


def latch(corner):
    """Latch offset in seconds (reference edge after div edge at which pd_q turns), sense and delay."""
    lead, decision, delays = latch_run(corner, LATCH_COARSE, "model_latch_coarse")
    coarse, sense = latch_threshold(lead, decision)
    # The fine run places div about the coarse threshold, from the source timing of the coarse run.
    source_lead = np.interp(coarse, lead[::-1], -LATCH_COARSE[::-1])
    lead, decision, fine_delays = latch_run(corner, -(source_lead + LATCH_FINE), "model_latch_fine")
    threshold, fine_sense = latch_threshold(lead, decision)
    if fine_sense != sense:
        raise sim.SimulationError("the latch's sense differs between its coarse and fine runs")
    if not delays:
        raise sim.SimulationError("pd_q never changed after a clock edge")
    return threshold, sense, max(delays + fine_delays)


# DIVIDER

def divider(corner):
    """div high time after its edge and the read instant, in oscillator cycles, at 4.2 GHz."""
    period = 1 / DIVIDER_HZ
    word = mmd.START_WORD
    stop = 0.1e-9 + (36 + 2 * word) * period
    _, rising, falling = mmd.divider_edges(corner, DIVIDER_HZ, [(0.0, word)], stop, True, "model_divider")
    whole = np.flatnonzero(np.round(np.diff(rising) / period) == word)
    if whole.size < 2:
        raise sim.SimulationError(f"model_divider: {whole.size} whole cycles of {word}")
    highs = [(falling[falling > rising[index]][0] - rising[index]) / period for index in whole]
    start = rising[whole[0]]

    # Read instant: the word for the second cycle changes at one arrival a probe, and the
    # cycle's length tells whether the divider had read it.
    early, late = READ_SPAN
    for step in range(READ_PROBES):
        arrival = (early + late) / 2
        edge = start + word * period
        events = [(0.0, word), (edge + arrival * period, READ_WORD)]
        probe_stop = edge + (max(word, READ_WORD) + 1) * period
        _, probe, _ = mmd.divider_edges(corner, DIVIDER_HZ, events, probe_stop, True, f"model_read_{step}")
        probe = probe[probe > edge - period / 2]
        if probe.size < 2:
            raise sim.SimulationError(f"model_read_{step}: no whole cycle after the probe")
        length = round((probe[1] - probe[0]) / period)
        if took_new_word(length, word, READ_WORD, f"model_read_{step}"):
            early = arrival
        else:
            late = arrival
    return min(highs), (early + late) / 2


def took_new_word(length, old, new, name):
    """Whether a probed cycle read the new word in full.

    A word arriving inside the read window can be taken in part, some stages on the old
    bits and some on the new, which gives a cycle of neither length (6 cycles at the slow
    corner for 16 to 12). That arrival is counted as late, so the read instant is the last
    one at which the whole word is taken.
    """
    if length == new:
        return True
    if 2 <= length <= mmd.RANGE[1]:
        return False
    raise sim.SimulationError(f"{name}: a cycle of {length}, outside any divider cycle")


# RING NOISE

def ring(corner, band, code):
    import ring_noise
    result = ring_noise.ring_noise(corner, band, code)
    return {"band": band, "code": code, "f_osc_hz": float(result["f_osc_hz"]),
            "frequency_hz": np.asarray(result["frequency_hz"], dtype=float).tolist(),
            "sources": {name: np.asarray(result["sources"][name], dtype=float).tolist()
                        for name in plant_module.NOISE_SOURCES}}


# PLANT

def reach(corner, grid, frequencies_hz):
    """Adds the neighbouring band of the grid for channels too near the ends of the band of 4.2 GHz."""
    band = grid["band_42"]
    curve = grid["frequency_hz"][grid["bands"].index(band)]
    for frequency in frequencies_hz:
        code = float(plant_module.code_for(grid["codes"], curve, frequency))
        if code < EDGE_MARGIN and band + 1 <= 15 and band + 1 not in grid["bands"]:
            add_band(corner, grid, band + 1)
        if code > 255 - EDGE_MARGIN and band >= 1 and band - 1 not in grid["bands"]:
            add_band(corner, grid, band - 1)


def dtc_ends(corner):
    """Held delays of code 0 and the top code, and the instant of the logic's code change."""
    values = dtc.changing_run(corner, dtc.END_CODES, dtc.PAD_START + dtc.REFERENCE_PERIOD / 2 + 0.2e-9,
                              "model_dtc_ends.sp")
    bottom, top, _, fall = dtc.end_codes(values, corner.vdd)
    if not top > bottom:
        raise sim.SimulationError("the DTC's top code is not later than code 0")
    return bottom, top, fall + dtc.BRIDGE_DELAY


def straight_dtc(ends):
    """DTC delays on a straight line through the end codes, for a quick lock check before the sweep."""
    bottom, top, _ = ends
    return np.linspace(bottom, top, dtc.CODES)


def dtc_table(corner, ends):
    """Delay of every code from its one-bit codes, compressed to fit the top and the check codes.

    Returns the table and the worst miss at the top and check codes. The ramp's switched
    capacitors add, but the delay grows slower than their sum (27 ps short at the top code at
    the typical corner), so the delay is taken as x - beta x^2 of the bits' summed share x,
    each bit's share solved from its own step and beta fitted on the other measured codes.
    Each code is measured in the period after its change at the logic's instant, as the loop
    meets it.
    """
    bits = [1 << bit for bit in range(dtc.BITS)]
    checks = [dtc.CODES - 1, *DTC_CHECK_CODES]
    codes = [0, 0, *bits, *checks]
    values = dtc.changing_run(corner, codes, ends[2], "model_dtc_bits.sp")
    delay = dtc.edge_delays(values["time"], values["v(ref_in)"], values["v(ref_clk)"], corner.vdd / 2, len(codes))
    measured = dict(zip(codes[1:], delay[1:]))
    steps = np.array([measured[code] - measured[0] for code in bits])
    if np.any(steps <= 0):
        raise sim.SimulationError(f"a DTC bit does not add delay: {steps * 1e12} ps")
    chosen = (np.arange(dtc.CODES)[:, None] >> np.arange(dtc.BITS)) & 1

    def table(beta):
        shares = steps if beta == 0 else (1 - np.sqrt(1 - 4 * beta * steps)) / (2 * beta)
        summed = chosen @ shares
        return measured[0] + summed - beta * summed**2

    target = np.array([measured[code] for code in checks])
    span = measured[dtc.CODES - 1] - measured[0]
    found = optimize.minimize_scalar(lambda beta: np.sum((table(beta)[checks] - target) ** 2),
                                     bounds=(0, 0.2 / span), method="bounded")
    result = table(found.x)
    if np.any(np.diff(result) <= 0):
        raise sim.SimulationError("the fitted DTC table is not monotonic")
    return result, float(np.max(np.abs(result[checks] - target)))


def lock_code(grid):
    curve = grid["frequency_hz"][grid["bands"].index(grid["band_42"])]
    return int(round(float(plant_module.code_for(grid["codes"], curve, TARGET_HZ))))


def assemble(corner, grid, delay, latch_figures, divider_figures, noise):
    offset, sense, latch_delay = latch_figures
    high, read = divider_figures
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, **grid,
            "dtc_delay_s": np.asarray(delay).tolist(), "latch_offset_s": float(offset), "latch_sense": int(sense),
            "latch_delay_s": float(latch_delay), "div_high_cycles": float(high), "read_cycles": float(read),
            "ring_noise": noise}
