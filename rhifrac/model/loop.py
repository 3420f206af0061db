import dataclasses

import numpy as np

from rhifrac.model.plant import REFERENCE_PERIOD, REFERENCE_HZ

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
    period's start, the latch input x at its delayed edge. start_input is x at the first
    reference edge. phase_noise, shape (cycles, lanes), adds free-running phase in cycles
    over each period; latch_noise, in cycles rms, adds a random latch input.
    """
    unknown = [name for name in record if name not in OWN and not hasattr(logic, name)]
    if unknown:
        raise LoopError(f"unknown record names {unknown}")
    lanes = logic.code.shape[0]
    ideal = np.broadcast_to(channel_cycles(fcw), (lanes,)).astype(float)
    table = plant.cycles_table()
    dtc_delay = plant.dtc_delay_s / REFERENCE_PERIOD
    offset = plant.latch_offset_s / REFERENCE_PERIOD
    late_after = plant.read_cycles
    latch_delay = plant.latch_delay_s / REFERENCE_PERIOD
    high = plant.div_high_cycles
    swapped = plant.latch_sense < 0
    if phase_noise is not None and phase_noise.shape != (cycles, lanes):
        raise LoopError(f"phase_noise has shape {phase_noise.shape}, expected {(cycles, lanes)}")
    random = np.random.default_rng(seed) if latch_noise else None

    kept = max(cycles - record_from, 0)
    values = {name: np.zeros((kept, lanes), dtype=bool if name in ("decision", "slip", "late") else dtype)
              for name in record}
    slips = np.zeros(lanes, dtype=np.int64)
    late_reads = np.zeros(lanes, dtype=np.int64)

    # STATE
    # phase: output phase at the period's start, div: phase of the divider's last edge,
    # both in cycles against the ideal output
    rate = table[logic.band, logic.code]
    phase = np.zeros(lanes)
    div = phase + rate * dtc_delay[logic.dtc] - start_input
    previous_ratio = np.full(lanes, 16.0)
    previous_decision = np.zeros(lanes, dtype=bool)
    noise = None

    for k in range(cycles):
        logic.rise()

        # LATCH
        # The code in force at the reference edge is the one set half a period before it.
        latch_input = phase + rate * dtc_delay[logic.dtc] - div
        seen = latch_input - rate * offset
        if random is not None:
            seen += latch_noise * random.standard_normal(lanes)
        early = seen >= 0
        level = (seen < high) & (early | (seen + previous_ratio < high))
        slip = level != early
        decision = level ^ swapped if swapped else level

        # DIVIDER
        # A decision that reaches the divider after its read leaves the previous one in the word.
        late = latch_input > late_after - rate * latch_delay
        ratio = logic.ratio(decision)
        if late.any():
            ratio = np.where(late, logic.ratio(previous_decision), ratio)
            late_reads += late

        logic.fall(decision)
        new_rate = table[logic.band, logic.code]
        if phase_noise is not None:
            noise = phase_noise[k]

        if k >= record_from:
            row = k - record_from
            for name in record:
                values[name][row] = _value(name, phase, logic, decision, slip, late, latch_input)
        if slip.any():
            slips += slip

        phase = phase + (rate + new_rate) * 0.5 - ideal
        if noise is not None:
            phase += noise
        div = div + ratio - ideal
        rate = new_rate
        previous_ratio = ratio
        previous_decision = decision

    if not np.all(np.isfinite(phase)):
        raise LoopError("the logic left the bands of the plant's grid")
    return Record(start=record_from, values=values, slips=slips, late=late_reads)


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
