import dataclasses
from pathlib import Path

import numpy as np

from rhifrac.model import loop

LEAST_CYCLES = 24
RUNS = 32
LATCH_NOISE = 0.02            # cycles rms, to spread the ensemble's decisions
START_SPREAD = 0.05           # cycles either side, the uncertainty of a measured start
LOG_COLUMNS = ("cycle", "d", "s", "m", "phi", "integrator", "code", "ratio", "dtc", "gear")


@dataclasses.dataclass(frozen=True)
class Agreement:
    model_error_pct: float      # the integrator's figure
    integrator_pct: float
    phi_pct: float
    cycles: int
    runs: int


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


def ensemble(plant, settings, fcw, cycles, start_input, runs=RUNS, latch_noise=LATCH_NOISE, seed=0, logic_class=None,
             start_spread=START_SPREAD):
    """phi and integrator of runs model runs from one start, rows from the first running falling edge."""
    if logic_class is None:
        from rhifrac.model.logic import LoopLogic as logic_class
    logic = logic_class(settings, runs)
    # Falls up to and with the load edge are not logged by the co-simulation.
    lead = 0
    probe = logic_class(settings, runs)
    while not getattr(probe, "running", True):
        probe.fall(np.zeros(runs, dtype=bool))
        lead += 1
    starts = start_input + start_spread * np.random.default_rng(seed).uniform(-1, 1, runs)
    record = loop.simulate(plant, logic, np.full(runs, fcw), lead + cycles, start_input=starts,
                           record=("phi", "integrator"), record_from=lead, latch_noise=latch_noise, seed=seed + 1)
    return record["phi"], record["integrator"]


def relative_error_pct(reference, members):
    """rms of reference less the ensemble mean, less the ensemble's own spread, over the rms departure.

    reference has one value a cycle, members one column a run. The spread term is what a
    reference drawn from the ensemble itself would score, so a right model scores near 0.
    """
    reference = np.asarray(reference, dtype=float)
    members = np.asarray(members, dtype=float)
    runs = members.shape[1]
    if runs < 2 or members.shape[0] != reference.size:
        raise ValueError("the ensemble needs two runs or more and one row a reference cycle")
    mean = members.mean(axis=1)
    spread = members.var(axis=1, ddof=1).mean() * (1 + 1 / runs)
    difference = np.mean((reference - mean) ** 2) - spread
    departure = np.sqrt(np.mean((reference - reference[0]) ** 2))
    if not departure > 0:
        raise ValueError("the reference does not move from its start")
    return 100 * np.sqrt(max(difference, 0.0)) / departure


def model_error_pct(plant, settings, reference, start_input, runs=RUNS, latch_noise=LATCH_NOISE, seed=0,
                    logic_class=None):
    """The model against a logged run of the loop after a frequency step, cycle by cycle.

    reference holds per-cycle 'phi' (cycles) and 'integrator' (codes) from the first running
    falling edge, as read_cycle_log gives them; settings are the logic's for that run and
    start_input the latch input in cycles at its first reference edge.
    """
    phi = np.asarray(reference["phi"], dtype=float)
    integrator = np.asarray(reference["integrator"], dtype=float)
    cycles = phi.size
    if cycles < LEAST_CYCLES or integrator.size != cycles:
        raise ValueError(f"the reference needs at least {LEAST_CYCLES} cycles of phi and integrator")
    fcw = int(np.max(settings["fcw"]))
    model_phi, model_integrator = ensemble(plant, settings, fcw, cycles, start_input, runs, latch_noise, seed,
                                           logic_class)
    integrator_pct = relative_error_pct(integrator, model_integrator)
    phi_pct = relative_error_pct(phi, model_phi)
    return Agreement(model_error_pct=integrator_pct, integrator_pct=integrator_pct, phi_pct=phi_pct,
                     cycles=cycles, runs=runs)
