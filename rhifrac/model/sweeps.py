import dataclasses

import numpy as np
from scipy import signal

from rhifrac.model import jitter, loop, settings as settings_module, spur
from rhifrac.model.plant import REFERENCE_HZ

CHANNEL_42 = round(16.8 * 2**19)
LOCK_CYCLES = 4096
LOCK_PPM = 100
LOCK_SPAN_CYCLES = 8
FLOOR_SETTLE = 2**13
FLOOR_CYCLES = 2**15
SPUR_SETTLE = 2**14
BANDWIDTH_RANGE = (10e3, 1e6)
TRACKING_GEAR = settings_module.STAGES
FINE_STEP = 1 / 16


def _logic_class(lanes=2):
    from rhifrac.model.logic import LaneLogic, LoopLogic
    return LaneLogic if lanes == 1 else LoopLogic


# LOCK

@dataclasses.dataclass(frozen=True)
class Lock:
    locked: bool
    error_ppm: float
    span_cycles: float
    slips: int
    code: float
    phase_rms_ps: float          # output phase against the ideal over the judged half, a noiseless run


def lock_check(plant, logic_class=None):
    """The 4.2 GHz channel in the acquisition gear from its preset, judged over its second half."""
    logic_class = logic_class or _logic_class(1)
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
    rms = float(np.sqrt(np.mean((late - late.mean()) ** 2)))
    return Lock(locked=locked, error_ppm=float(error), span_cycles=span, slips=slips,
                code=float(record["code"][LOCK_CYCLES // 2:, 0].mean()),
                phase_rms_ps=rms / loop.output_frequency_hz(CHANNEL_42) * 1e12)


# QUANTIZER FLOOR

@dataclasses.dataclass(frozen=True)
class Floor:
    step: str
    quantizer: jitter.Quantizer
    phi_error: tuple             # (frequency, one-sided rad^2/Hz) of phi against the true phase
    code_error: tuple            # (frequency, one-sided codes^2/Hz) of the DAC's sigma-delta
    slips: int
    fine_share: float            # share of the recorded edges in fine steps

    @property
    def step_cycles(self):
        """Mean PML step over the recorded edges, cycles."""
        return 1 - self.fine_share * (1 - FINE_STEP)

    @property
    def pml_gain(self):
        """Loop gain of the PML, the quantizer's gain times its step."""
        return self.quantizer.gain * self.step_cycles


def floor_run(plant, step="whole", logic_class=None, cycles=FLOOR_CYCLES, tracking=None):
    """The 4.2 GHz channel in a tracking gear, whole or fine PML steps, sample by sample."""
    logic_class = logic_class or _logic_class(1)
    fcw = np.array([CHANNEL_42])
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=False, tracking=tracking,
                                           fine_steps=int(step == "fine"))
    names = ("phase", "phi", "latch_input", "decision", "code", "integrator", "fine")
    record = loop.simulate(plant, logic_class(values, 1), fcw, FLOOR_SETTLE + cycles, record=names,
                           record_from=FLOOR_SETTLE)
    column = {name: record[name][:, 0].astype(float) for name in names}
    found = jitter.quantizer(column["latch_input"], column["decision"])
    phi_error = jitter.error_spectrum(column["phi"], column["phase"])
    gains = settings_module.gains(values, TRACKING_GEAR)
    residue = column["code"] - (column["integrator"] - gains.kp * column["phi"])
    frequency, density = signal.welch(residue - residue.mean(), fs=REFERENCE_HZ, nperseg=4096)
    return Floor(step=step, quantizer=found, phi_error=phi_error, code_error=(frequency[1:], density[1:]),
                 slips=int(record.slips[0]), fine_share=float(record["fine"][:, 0].mean()))


# JITTER AGAINST THE TRACKING BANDWIDTH

@dataclasses.dataclass(frozen=True)
class Choice:
    tracking: dict               # the tracking gear's words
    gains: jitter.Gains
    bandwidth_hz: float
    figures: dict                # ps by source and total
    sources: dict                # S_phi by source on the grid


def jitter_sweep(plant, floor, frequency=None):
    """Jitter by source for every stable tracking gear of the choices."""
    frequency = jitter.frequency_grid() if frequency is None else frequency
    wide = jitter.frequency_grid(1e3, 120e6)
    choices = []
    for tracking, gains in settings_module.tracking_choices(plant):
        if not jitter.stable(gains, plant.k_dco_hz_per_lsb, floor.pml_gain):
            continue
        closed, _, _ = jitter.transfers(wide, gains, plant.k_dco_hz_per_lsb, floor.pml_gain)
        try:
            width = jitter.bandwidth(wide, closed)
        except ValueError:
            continue
        sources = jitter.output_noise(frequency, gains, plant, floor.pml_gain, floor.phi_error, floor.code_error)
        choices.append(Choice(tracking=tracking, gains=gains, bandwidth_hz=width,
                              figures=jitter.jitter_by_source(frequency, sources), sources=sources))
    return sorted(choices, key=lambda choice: choice.bandwidth_hz)


def tracking_bandwidth(plant, floor, tracking):
    """-3 dB bandwidth of a tracking gear, from the linear loop."""
    wide = jitter.frequency_grid(1e3, 120e6)
    closed, _, _ = jitter.transfers(wide, settings_module.gains(tracking, TRACKING_GEAR), plant.k_dco_hz_per_lsb,
                                    floor.pml_gain)
    return jitter.bandwidth(wide, closed)


def best(choices, bandwidth_range=BANDWIDTH_RANGE):
    inside = [choice for choice in choices if bandwidth_range[0] <= choice.bandwidth_hz <= bandwidth_range[1]]
    if not inside:
        raise ValueError("no tracking gear of the logic falls in the bandwidth range")
    return min(inside, key=lambda choice: choice.figures["total"])


# SPURS

@dataclasses.dataclass(frozen=True)
class SpurLane:
    channel: spur.Channel
    gear: str
    step: str
    lines: list
    off_grid: spur.OffGrid
    slips: int

    @property
    def fcw(self):
        return self.channel.fcw

    @property
    def worst_line(self):
        return max(self.lines, key=lambda line: line.dbc)

    @property
    def dbc(self):
        """The worse of the lane's highest line and its off-grid bin."""
        return max(self.worst_line.dbc, self.off_grid.dbc)


def spur_sweep(plant, tracking, logic_class=None, cycles=spur.RUN_CYCLES, settle=SPUR_SETTLE, channels=None,
               steps=("whole",), acquisition=True):
    """Every channel of the sweep in the acquisition gear and in the tracking gear of each step size.

    tracking holds the tracking gear's words, or words by step size.
    """
    logic_class = logic_class or _logic_class()
    channels = spur.channels() if channels is None else channels
    by_step = tracking if set(tracking) <= {"whole", "fine"} else {step: tracking for step in ("whole", "fine")}
    gears = [("acquisition", "whole")] * acquisition + [("tracking", step) for step in steps]
    lanes = [(channel, gear, step) for gear, step in gears for channel in channels]
    fcw = np.array([channel.fcw for channel, _, _ in lanes], dtype=np.int64)
    values = settings_module.loop_settings(plant, fcw, hold_acquisition=False)
    for name in settings_module.TRACKING_KEYS:
        values[name] = np.array([(by_step[step] if step in by_step else next(iter(by_step.values())))[name]
                                 for _, _, step in lanes], dtype=np.int64)
    values["hold_acq"] = np.array([gear == "acquisition" for _, gear, _ in lanes], dtype=np.int64)
    values["fine_steps"] = np.array([step == "fine" for _, _, step in lanes], dtype=np.int64)
    record = loop.simulate(plant, logic_class(values, len(lanes)), fcw, settle + cycles, record=("phase",),
                           record_from=settle, dtype=np.float32)
    results = []
    for index, (channel, gear, step) in enumerate(lanes):
        lines, off_grid = spur.measure(record["phase"][:, index].astype(float), channel.fcw)
        results.append(SpurLane(channel=channel, gear=gear, step=step, lines=lines, off_grid=off_grid,
                                slips=int(record.slips[index])))
    return results


def judged_lanes(lanes, step=None):
    """The acquisition lanes and the tracking lanes of one step size (all when None)."""
    kept = [lane for lane in lanes if step is None or lane.gear == "acquisition" or lane.step == step]
    if not kept:
        raise ValueError(f"no lanes in the acquisition gear or in {step} steps")
    return kept


def worst_spur(lanes, step=None):
    """Worst line over the judged lanes, as (lane, line)."""
    kept = judged_lanes(lanes, step)
    found = spur.worst({index: lane.lines for index, lane in enumerate(kept)})
    return kept[found[0]], found[1]


def worst_off_grid(lanes, step=None):
    """Highest off-grid bin over the judged lanes, as (lane, bin)."""
    lane = max(judged_lanes(lanes, step), key=lambda lane: lane.off_grid.dbc)
    return lane, lane.off_grid


def spur_dbc(lanes, step=None):
    """The spur figure, the worse of the highest line and the highest off-grid bin."""
    return max(worst_spur(lanes, step)[1].dbc, worst_off_grid(lanes, step)[1].dbc)


def gear_dbc(lanes, gear, step=None):
    """The spur figure of one gear's lanes, of one step size when given."""
    kept = [lane for lane in lanes if lane.gear == gear and (step is None or lane.step == step)]
    if not kept:
        raise ValueError(f"no lanes in the {gear} gear" + (f" in {step} steps" if step else ""))
    return max(lane.dbc for lane in kept)
