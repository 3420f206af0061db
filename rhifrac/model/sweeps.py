import dataclasses

import numpy as np
from scipy import signal

from rhifrac.model import jitter, loop, settings as settings_module, spur
from rhifrac.model.plant import REFERENCE_HZ

CHANNEL_42 = round(16.8 * 2**19)
LOCK_CYCLES = 4096
LOCK_PPM = 100
LOCK_SPAN_CYCLES = 8
FLOOR_SETTLE = 2**12
FLOOR_CYCLES = 2**15
SPUR_SETTLE = 2**15
BANDWIDTH_RANGE = (10e3, 1e6)
TRACKING_GEAR = settings_module.STAGES


def _logic_class():
    from rhifrac.model.logic import LoopLogic
    return LoopLogic


# LOCK

@dataclasses.dataclass(frozen=True)
class Lock:
    locked: bool
    error_ppm: float
    span_cycles: float
    slips: int
    code: float


def lock_check(plant, logic_class=None):
    """The 4.2 GHz channel in the acquisition gear from its preset, judged over its second half."""
    logic_class = logic_class or _logic_class()
    fcw = np.array([CHANNEL_42])
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=True)
    record = loop.simulate(plant, logic_class(values, 1), fcw, LOCK_CYCLES, record=("phase", "code", "slip"))
    late = record["phase"][LOCK_CYCLES // 2:, 0]
    slips = int(record["slip"][LOCK_CYCLES // 2:, 0].sum())
    index = np.arange(late.size)
    slope = np.polyfit(index, late, 1)[0]
    error = abs(slope) / loop.channel_cycles(CHANNEL_42) * 1e6
    span = float(np.ptp(late - slope * index))
    # A loop that holds its frequency while every decision is misread has locked on the
    # wrong edge of div (a swapped latch does this), so slips count against lock too.
    locked = bool(error < LOCK_PPM and span < LOCK_SPAN_CYCLES and slips == 0)
    return Lock(locked=locked, error_ppm=float(error), span_cycles=span, slips=slips,
                code=float(record["code"][LOCK_CYCLES // 2:, 0].mean()))


# QUANTIZER FLOOR

@dataclasses.dataclass(frozen=True)
class Floor:
    step: str
    quantizer: jitter.Quantizer
    phi_error: tuple             # (frequency, one-sided rad^2/Hz) of phi against the true phase
    code_error: tuple            # (frequency, one-sided codes^2/Hz) of the DAC's sigma-delta
    slips: int


def floor_run(plant, step="whole", logic_class=None, cycles=FLOOR_CYCLES):
    """The 4.2 GHz channel in the tracking gear of the logic's own stage shifts, sample by sample."""
    logic_class = logic_class or _logic_class()
    fcw = np.array([CHANNEL_42])
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=False)
    if step == "fine":
        values["fine_steps"] = 1
    names = ("phase", "phi", "latch_input", "decision", "code", "integrator")
    record = loop.simulate(plant, logic_class(values, 1), fcw, FLOOR_SETTLE + cycles, record=names,
                           record_from=FLOOR_SETTLE)
    column = {name: record[name][:, 0].astype(float) for name in names}
    found = jitter.quantizer(column["latch_input"], column["decision"])
    phi_error = jitter.error_spectrum(column["phi"], column["phase"])
    gains = settings_module.gains(values, TRACKING_GEAR)
    residue = column["code"] - (column["integrator"] - gains.kp * column["phi"])
    frequency, density = signal.welch(residue - residue.mean(), fs=REFERENCE_HZ, nperseg=4096)
    return Floor(step=step, quantizer=found, phi_error=phi_error, code_error=(frequency[1:], density[1:]),
                 slips=int(record.slips[0]))


# JITTER AGAINST THE TRACKING BANDWIDTH

@dataclasses.dataclass(frozen=True)
class Choice:
    stage_shifts: dict
    gains: jitter.Gains
    bandwidth_hz: float
    figures: dict                # ps by source and total
    sources: dict                # S_phi by source on the grid


def jitter_sweep(plant, floor, frequency=None):
    """Jitter by source for every stable tracking gear that the logic's stage shifts give."""
    frequency = jitter.frequency_grid() if frequency is None else frequency
    wide = jitter.frequency_grid(1e3, 120e6)
    base = settings_module.loop_settings(plant, np.array([CHANNEL_42]), hold_acquisition=False)
    choices = []
    for shifts, gains in settings_module.tracking_choices(base):
        if not jitter.stable(gains, plant.k_dco_hz_per_lsb, floor.quantizer.gain):
            continue
        closed, _, _ = jitter.transfers(wide, gains, plant.k_dco_hz_per_lsb, floor.quantizer.gain)
        try:
            width = jitter.bandwidth(wide, closed)
        except ValueError:
            continue
        sources = jitter.output_noise(frequency, gains, plant, floor.quantizer.gain, floor.phi_error, floor.code_error)
        choices.append(Choice(stage_shifts=shifts, gains=gains, bandwidth_hz=width,
                              figures=jitter.jitter_by_source(frequency, sources), sources=sources))
    return sorted(choices, key=lambda choice: choice.bandwidth_hz)


def tracking_bandwidth(plant, floor, stage_shifts):
    """-3 dB bandwidth of the tracking gear of some stage shifts, from the linear loop."""
    base = settings_module.loop_settings(plant, np.array([CHANNEL_42]), hold_acquisition=False,
                                         stage_shifts=stage_shifts)
    wide = jitter.frequency_grid(1e3, 120e6)
    closed, _, _ = jitter.transfers(wide, settings_module.gains(base, TRACKING_GEAR), plant.k_dco_hz_per_lsb,
                                    floor.quantizer.gain)
    return jitter.bandwidth(wide, closed)


def best(choices, bandwidth_range=BANDWIDTH_RANGE):
    inside = [choice for choice in choices if bandwidth_range[0] <= choice.bandwidth_hz <= bandwidth_range[1]]
    if not inside:
        raise ValueError("no tracking gear of the logic falls in the bandwidth range")
    return min(inside, key=lambda choice: choice.figures["total"])


# SPURS

@dataclasses.dataclass(frozen=True)
class SpurLane:
    base: str
    offset_words: int
    fcw: int
    gear: str
    lines: list
    slips: int


def spur_sweep(plant, stage_shifts, logic_class=None, cycles=spur.RUN_CYCLES, settle=SPUR_SETTLE, channels=None):
    """Every channel of the sweep in the acquisition gear and in the tracking gear, lines at their bins."""
    logic_class = logic_class or _logic_class()
    channels = spur.channels() if channels is None else channels
    lanes = [(base, offset, word, gear) for gear in ("acquisition", "tracking") for base, offset, word in channels]
    fcw = np.array([lane[2] for lane in lanes], dtype=np.int64)
    hold = np.array([lane[3] == "acquisition" for lane in lanes])
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=False, stage_shifts=stage_shifts)
    values["hold_acq"] = hold.astype(np.int64)
    record = loop.simulate(plant, logic_class(values, len(lanes)), fcw, settle + cycles, record=("phase",),
                           record_from=settle, dtype=np.float32)
    results = []
    for index, (base, offset, word, gear) in enumerate(lanes):
        lines = spur.measure_lines(record["phase"][:, index].astype(float), word)
        results.append(SpurLane(base=base, offset_words=offset, fcw=int(word), gear=gear, lines=lines,
                                slips=int(record.slips[index])))
    return results


def worst_spur(lanes):
    found = spur.worst({index: lane.lines for index, lane in enumerate(lanes)})
    return lanes[found[0]], found[1]
