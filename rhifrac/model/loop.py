import dataclasses
import math

import numpy as np

from rhifrac.model.plant import REFERENCE_PERIOD, REFERENCE_HZ, latest_delay_s

FRACTION_BITS = 19
OWN = ("phase", "decision", "slip", "late", "latch_input")    # any other name is read from the logic


class LoopError(RuntimeError):
    pass


def channel_cycles(fcw):
    """Oscillator cycles a reference period of a frequency word."""
    return np.asarray(fcw, dtype=np.int64) / 2**FRACTION_BITS


@dataclasses.dataclass
class Record:
    """Per-cycle values, each an array of shape (cycles, lanes), and the slip counts of the whole run."""
    start: int
    values: dict
    slips: np.ndarray
    late: np.ndarray

    def __getitem__(self, name):
        return self.values[name]


def simulate(plant, logic, fcw, cycles, *, start_input=0.0, record=("phase",), record_from=0,
             phase_noise=None, latch_noise=None, seed=0, dtype=np.float64):
    """Run the loop for cycles reference periods around the plant, the logic stepped bit-true.

    Phases are in oscillator cycles and are kept against the ideal output (k times the word)
    to hold their precision over long runs. The output phase is taken at each reference
    period's start, the latch input x at its delayed edge. The DAC code that a decision sets
    lands at the next rising edge of ref_direct and holds for that whole period, and the DTC
    code it picks delays the next reference edge. start_input is x at the first reference
    edge. phase_noise, shape (cycles, lanes), adds free-running phase in cycles
    over each period; latch_noise, in cycles rms, adds a random latch input.
    """
    unknown = [name for name in record if name not in OWN and not hasattr(logic, name)]
    if unknown:
        raise LoopError(f"unknown record names {unknown}")
    if getattr(logic, "scalar", False):
        return _simulate_lane(plant, logic, fcw, cycles, start_input, record, record_from, phase_noise, latch_noise,
                              seed, dtype)
    lanes = logic.code.shape[0]
    ideal = np.broadcast_to(channel_cycles(fcw), (lanes,)).astype(float)
    table = plant.cycles_table()
    dtc_delay = plant.dtc_delay_s / REFERENCE_PERIOD
    offset = plant.latch_offset_s / REFERENCE_PERIOD
    late_after = plant.read_cycles
    latch_delay = plant.latch_delay_s / REFERENCE_PERIOD
    high = np.array(plant.div_high_cycles)
    swapped = plant.latch_sense < 0
    if phase_noise is not None and phase_noise.shape != (cycles, lanes):
        raise LoopError(f"phase_noise has shape {phase_noise.shape}, expected {(cycles, lanes)}")
    random = np.random.default_rng(seed) if latch_noise else None

    kept = max(cycles - record_from, 0)
    values = {name: np.zeros((kept, lanes), dtype=bool if name in ("decision", "slip", "late") else dtype)
              for name in record}
    phase_values = values.get("phase")
    others = [name for name in record if name != "phase"]
    slips = np.zeros(lanes, dtype=np.int64)
    late_reads = np.zeros(lanes, dtype=np.int64)

    # RATE TERMS
    # Each band and code's rate with its latch offset, in one gather an edge
    terms = np.stack([table, table * offset]).reshape(2, -1)
    late_levels = late_after - table * latch_delay
    zero = np.zeros(lanes)
    no_flags = np.zeros(lanes, dtype=bool)
    # Codes that all leave the DTC its precharge need no watch.
    latest_allowed = latest_delay_s(plant.latch_delay_s) / REFERENCE_PERIOD
    watch_delay = bool(np.max(dtc_delay) > latest_allowed)
    band, base = None, None

    def rate_terms():
        nonlocal band, base
        if logic.band is not band:
            band = logic.band
            base = np.asarray(band) * table.shape[1]
        # rows taken by index, since unpacking an array ends on a raised IndexError
        found = terms.take(base + logic.code, axis=1)
        return found[0], found[1]

    # QUIET EDGES
    # An edge whose latch input x lies under the divider's high time and under the latest
    # read, and ahead of the previous ratio's edge, reads early exactly when x is past the
    # latch offset, and neither slips nor misses the read. Two counts find these edges; the
    # rest take the whole latch. The margin covers x's rounding against seen + its offset.
    finite = np.isfinite(terms[1])
    quiet_top = -np.inf
    if random is None and finite.any():
        quiet_top = min(float(high), float(np.min(late_levels.reshape(-1)[finite]))
                        - float(np.max(terms[1][finite])) - 1e-9)

    # STATE
    # phase: output phase at the period's start, div: phase of the divider's last edge,
    # both in cycles against the ideal output
    rate, rate_offset = rate_terms()
    phase = np.zeros(lanes)
    div = phase + rate * dtc_delay[logic.dtc] - start_input
    previous_ratio = np.full(lanes, 16.0)
    previous_decision = np.zeros(lanes, dtype=bool)
    noise = None
    latest = np.zeros(lanes)

    for k in range(cycles):
        logic.rise()

        # LATCH
        # The DTC code in force at the reference edge is the one the last decision picked.
        delay = dtc_delay[logic.dtc]
        if watch_delay:
            latest = np.maximum(latest, delay)
        latch_input = phase + rate * delay - div
        seen = latch_input - rate_offset
        if random is not None:
            seen += latch_noise * random.standard_normal(lanes)
        early = seen >= zero
        quiet = not np.count_nonzero(seen >= quiet_top) and not np.count_nonzero(seen + previous_ratio < high)
        if quiet:
            level, slip, late = early, no_flags, no_flags
        else:
            # An edge ahead of div's edge falls in the previous divider period, which began
            # the previous ratio earlier.
            level = (seen < high) & (early | (seen + previous_ratio < high))
            slip = level != early
            late = latch_input > late_after - rate * latch_delay
        decision = ~level if swapped else level

        # DIVIDER
        # A decision that reaches the divider after its read leaves the previous one in the word.
        ratio = logic.ratio(decision)
        if not quiet and np.count_nonzero(late):
            ratio = np.where(late, logic.ratio(previous_decision), ratio)
            late_reads += late

        logic.fall(decision)
        new_rate, rate_offset = rate_terms()
        if phase_noise is not None:
            noise = phase_noise[k]

        if k >= record_from:
            row = k - record_from
            if phase_values is not None:
                phase_values[row] = phase
            for name in others:
                values[name][row] = _value(name, phase, logic, decision, slip, late, latch_input)
        if not quiet:
            slips += slip

        phase = phase + rate - ideal
        if noise is not None:
            phase += noise
        div = div + ratio - ideal
        rate = new_rate
        previous_ratio = ratio
        previous_decision = decision

    if not np.all(np.isfinite(phase)):
        raise LoopError("the logic left the bands of the plant's grid")
    if np.any(latest > latest_allowed):
        raise LoopError(_late_code(latest.max(), plant))
    return Record(start=record_from, values=values, slips=slips, late=late_reads)


def _late_code(delay, plant):
    return (f"a DTC code in use fires {delay * REFERENCE_PERIOD * 1e9:.2f} ns after the reference edge, so pd_q "
            f"leaves the DTC less than its precharge (latest {latest_delay_s(plant.latch_delay_s) * 1e9:.2f} ns)")


def _simulate_lane(plant, logic, fcw, cycles, start_input, record, record_from, phase_noise, latch_noise, seed,
                   dtype):
    """simulate() for a one-lane logic in Python numbers, step for step the same arithmetic."""
    ideal = float(np.broadcast_to(channel_cycles(fcw), (1,))[0])
    table = plant.cycles_table()
    dtc_delay = (plant.dtc_delay_s / REFERENCE_PERIOD).tolist()
    offset = plant.latch_offset_s / REFERENCE_PERIOD
    late_after = plant.read_cycles
    latch_delay = plant.latch_delay_s / REFERENCE_PERIOD
    high = plant.div_high_cycles
    swapped = plant.latch_sense < 0
    if phase_noise is not None and phase_noise.shape != (cycles, 1):
        raise LoopError(f"phase_noise has shape {phase_noise.shape}, expected {(cycles, 1)}")
    noises = None if phase_noise is None else phase_noise[:, 0].tolist()
    random = np.random.default_rng(seed) if latch_noise else None
    rates = table[logic.band].tolist()

    kept = max(cycles - record_from, 0)
    values = {name: np.zeros((kept, 1), dtype=bool if name in ("decision", "slip", "late") else dtype)
              for name in record}
    columns = [(name, values[name][:, 0]) for name in record]
    slips = late_reads = 0

    # STATE
    latest_allowed = latest_delay_s(plant.latch_delay_s) / REFERENCE_PERIOD
    rate = rates[logic.code]
    phase = 0.0
    div = phase + rate * dtc_delay[logic.dtc] - float(np.broadcast_to(start_input, (1,))[0])
    previous_ratio = 16.0
    previous_decision = False
    latest = 0.0

    for k in range(cycles):
        logic.rise()

        # LATCH
        delay = dtc_delay[logic.dtc]
        latest = max(latest, delay)
        latch_input = phase + rate * delay - div
        seen = latch_input - rate * offset
        if random is not None:
            seen += float(latch_noise * random.standard_normal(1)[0])
        early = seen >= 0
        level = seen < high and (early or seen + previous_ratio < high)
        slip = level != early
        decision = level != swapped

        # DIVIDER
        late = latch_input > late_after - rate * latch_delay
        ratio = logic.ratio(decision)
        if late:
            ratio = logic.ratio(previous_decision)
            late_reads += 1

        logic.fall(decision)
        new_rate = rates[logic.code]

        if k >= record_from:
            row = k - record_from
            for name, column in columns:
                column[row] = _value(name, phase, logic, decision, slip, late, latch_input)
        slips += slip

        phase = phase + rate - ideal
        if noises is not None:
            phase += noises[k]
        div = div + ratio - ideal
        rate = new_rate
        previous_ratio = ratio
        previous_decision = decision

    if not math.isfinite(phase):
        raise LoopError("the logic left the bands of the plant's grid")
    if latest > latest_allowed:
        raise LoopError(_late_code(latest, plant))
    return Record(start=record_from, values=values, slips=np.array([slips]), late=np.array([late_reads]))


def _value(name, phase, logic, decision, slip, late, latch_input):
    if name == "phase":
        return phase
    if name == "decision":
        return decision
    if name == "slip":
        return slip
    if name == "late":
        return late
    if name == "latch_input":
        return latch_input
    return getattr(logic, name)


def output_frequency_hz(fcw):
    return channel_cycles(fcw) * REFERENCE_HZ
