import dataclasses
from pathlib import Path

import numpy as np

from rhifrac.model import loop
from rhifrac.model.plant import REFERENCE_HZ

# THE STEP
# The loop bench starts the transistor run some codes from the lock code with the PI held
# SLOW_STAGES gear stages down, so the oscillator runs fast and phi ramps at about
# K_dco * step / f_ref a cycle. A latch offset shifts phi and leaves its slope. The step is
# sized for a ramp of RAMP_CYCLES, because at 0.38 cycle a period some starts overload the
# PML, whose phi then ramps at one cycle a period whatever the gain.
RAMP_CYCLES = 0.3
STEP_RANGE = (16, 32)
SLOW_STAGES = 2
LEAST_CYCLES = 32             # cycles of phi after the load, at least
LEAST_MOVE = 1.0              # cycles phi must move over the window to give a slope
LEAD_LIMIT = 32               # edges allowed before the load
LOG_COLUMNS = ("cycle", "d", "s", "m", "phi", "integrator", "code", "ratio", "dtc", "gear")

# SELF-TESTS
# A start is a latch input at the first reference edge and a dither seed.
START_INPUTS = -0.5 + (np.arange(16) + 0.5) / 16
DITHER_SEEDS = (0, 0x1F2E3D4C, 0x0BADCAFE, 0x13579BDF)
GAIN_ERROR = 0.3
OFFSET_CYCLES = 0.05
SEPARATED_PCT = 20            # a 30% K_dco error must score over this
MATCHED_PCT = 5               # a 0.05-cycle latch offset must score under this


def step_codes(k_dco_hz_per_lsb):
    """DAC codes of the frequency step for a ramp of phi of about RAMP_CYCLES a reference cycle."""
    if not k_dco_hz_per_lsb > 0:
        raise ValueError(f"K_dco must be positive, not {k_dco_hz_per_lsb}")
    return int(np.clip(round(RAMP_CYCLES * REFERENCE_HZ / k_dco_hz_per_lsb), *STEP_RANGE))


@dataclasses.dataclass(frozen=True)
class Agreement:
    model_error_pct: float
    slope_model: float            # cycles of phi a reference cycle
    slope_transistors: float
    cycles: int


def read_cycle_log(path):
    """The co-simulated logic's cycle log as arrays by column, one row a running falling edge."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != LOG_COLUMNS:
        raise ValueError(f"{path.name}: the header is not {' '.join(LOG_COLUMNS)}")
    try:
        rows = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path.name}: a row is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(LOG_COLUMNS) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path.name}: rows must hold {len(LOG_COLUMNS)} finite numbers")
    return {name: rows[:, index] for index, name in enumerate(LOG_COLUMNS)}


def slope(phi):
    """Least-squares slope of phi against the cycle, one value a reference cycle."""
    phi = np.asarray(phi, dtype=float)
    if phi.ndim != 1 or phi.size < LEAST_CYCLES:
        raise ValueError(f"a slope needs {LEAST_CYCLES} cycles of phi or more, not {phi.size}")
    if not np.all(np.isfinite(phi)):
        raise ValueError("phi holds NaN or inf")
    index = np.arange(phi.size) - (phi.size - 1) / 2
    return float(index @ (phi - phi.mean()) / (index @ index))


def error_pct(model, reference):
    """|s_model / s_reference - 1| in per cent."""
    reference_slope = slope(reference)
    if abs(reference_slope) * (np.size(reference) - 1) < LEAST_MOVE:
        raise ValueError(f"phi moves {abs(reference_slope) * (np.size(reference) - 1):.2f} cycles over the window, "
                         f"under the {LEAST_MOVE} cycle that a slope needs")
    return 100 * abs(slope(model) / reference_slope - 1)


def phi_after_load(plant, settings, fcw, cycles, start_input, logic_class=None, first=None):
    """phi of model runs from the fall after each lane's load, one column a start.

    first, one fall index a lane, places the rows at another run's load instead, as the
    transistor run's log does.
    """
    if logic_class is None:
        from rhifrac.model.logic import LoopLogic as logic_class
    start_input = np.atleast_1d(np.asarray(start_input, dtype=float))
    lanes = start_input.size
    record = loop.simulate(plant, logic_class(settings, lanes), np.broadcast_to(fcw, (lanes,)), LEAD_LIMIT + cycles,
                           start_input=start_input, record=("phi", "running"))
    if first is None:
        running = np.broadcast_to(record["running"], (LEAD_LIMIT + cycles, lanes)).astype(bool)
        if not running[:LEAD_LIMIT].any(axis=0).all():
            raise ValueError(f"a run did not load within {LEAD_LIMIT} edges")
        first = running.argmax(axis=0) + 1
    first = np.broadcast_to(first, (lanes,))
    rows = first[None, :] + np.arange(cycles)[:, None]
    return record["phi"][rows, np.arange(lanes)[None, :]], first


def model_error_pct(plant, settings, reference, start_input, logic_class=None):
    """The model against a logged run of the loop after the frequency step, by the slope of phi.

    reference holds per-cycle 'phi' (cycles) from the first running falling edge, as
    read_cycle_log gives it; settings are the logic's for that run and start_input the latch
    input in cycles at its first reference edge. The model is the deterministic time step
    from the same start with the same settings, so the same modulator and dither sequence.
    """
    phi = np.asarray(reference["phi"], dtype=float)
    if phi.size < LEAST_CYCLES:
        raise ValueError(f"the reference needs at least {LEAST_CYCLES} cycles of phi, not {phi.size}")
    fcw = int(np.max(settings["fcw"]))
    model, _ = phi_after_load(plant, settings, fcw, phi.size, start_input, logic_class)
    return Agreement(model_error_pct=error_pct(model[:, 0], phi), slope_model=slope(model[:, 0]),
                     slope_transistors=slope(phi), cycles=phi.size)


# SELF-TESTS

def scaled_gain(plant, settings, factor):
    """The plant with K_dco scaled about the code of the settings' channel."""
    fcw = int(np.max(settings["fcw"]))
    band = int(np.max(settings["band"]))
    code = float(plant.code_for(band, loop.output_frequency_hz(fcw)))
    centre = plant.frequency(band, code)
    return plant.replace(frequency_hz=centre + factor * (plant.frequency_hz - centre),
                         k_dco_hz_per_lsb=plant.k_dco_hz_per_lsb * factor)


def with_offset(plant, settings, cycles):
    fcw = int(np.max(settings["fcw"]))
    return plant.replace(latch_offset_s=plant.latch_offset_s + cycles / float(loop.output_frequency_hz(fcw)))


def starts():
    """Every start of the self-tests as (latch input, dither seed)."""
    return [(float(start), seed) for seed in DITHER_SEEDS for start in START_INPUTS]


@dataclasses.dataclass(frozen=True, repr=False)
class SelfTest:
    starts: list                 # (latch input, dither seed) a start
    scores: dict                 # case name to per cent a start
    cycles: int

    def misses(self, case):
        """Starts at which a case is not told right."""
        scores = self.scores[case]
        wrong = scores <= SEPARATED_PCT if case.startswith("kdco") else scores >= MATCHED_PCT
        return [start for start, miss in zip(self.starts, wrong) if miss]

    def share(self, case):
        return 1 - len(self.misses(case)) / len(self.starts)


def self_test(plant, settings, cycles=LEAST_CYCLES, chosen=None, logic_class=None):
    """The metric over many starts: 30% K_dco errors either way against a 0.05-cycle latch offset.

    settings are the logic's for one lane, as the loop bench runs it; each start takes them with
    its own dither seed. The reference is the plant itself, aligned on its own load.
    """
    chosen = starts() if chosen is None else chosen
    lanes = len(chosen)
    values = {name: np.full(lanes, np.asarray(value).reshape(-1)[0]) for name, value in settings.items()}
    values["dither_seed"] = np.array([seed for _, seed in chosen], dtype=np.int64)
    inputs = np.array([start for start, _ in chosen])
    fcw = int(np.max(settings["fcw"]))
    truth, first = phi_after_load(plant, values, fcw, cycles, inputs, logic_class)
    models = {"kdco_high": scaled_gain(plant, settings, 1 + GAIN_ERROR),
              "kdco_low": scaled_gain(plant, settings, 1 - GAIN_ERROR),
              "offset": with_offset(plant, settings, OFFSET_CYCLES)}
    scores = {}
    for case, model in models.items():
        phi, _ = phi_after_load(model, values, fcw, cycles, inputs, logic_class, first=first)
        scores[case] = np.array([error_pct(phi[:, lane], truth[:, lane]) for lane in range(lanes)])
    return SelfTest(starts=chosen, scores=scores, cycles=cycles)


# LOOP BENCH

def transistor_cycles(lead_cycles):
    """Reference periods the transistor run covers: the edges before the load, the window and the last edge."""
    return lead_cycles + LEAST_CYCLES + 0.6


def loop_bench_figures(plant, settings, log, start_input, logic_class=None):
    """The agreement figures that the loop bench prints, name to value, and the self-test behind them."""
    found = model_error_pct(plant, settings, log, start_input, logic_class)
    tests = self_test(plant, settings, cycles=found.cycles)
    figures = {"model_error_pct": found.model_error_pct, "model_phi_slope": found.slope_model,
               "transistor_phi_slope": found.slope_transistors, "agreement_cycles": found.cycles}
    for case in tests.scores:
        figures[f"selftest_{case}_share"] = tests.share(case)
    return figures, found, tests
