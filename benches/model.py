#!/usr/bin/env python3
import json
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rhifrac import sim  # noqa: E402
from rhifrac.model import jitter, loop, plant as plant_module, settings as settings_module, spur, sweeps  # noqa: E402
import model_blocks  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def note(text):
    print(f"note: {text}", file=sys.stderr)


# BLOCK RUNS

def block_runs(corner):
    """The plant without its ring noise, and the lock check made before the long runs."""
    latch = model_blocks.latch(corner)
    grid = model_blocks.tuning_grid(corner)
    channels = [loop.output_frequency_hz(word) for _, _, word in spur.channels()]
    model_blocks.reach(corner, grid, channels + [loop.output_frequency_hz(sweeps.CHANNEL_42)])
    divider = model_blocks.divider(corner)

    # A quick check on a straight-line DTC catches a loop that cannot lock before the DTC sweep.
    straight = model_blocks.straight_dtc(corner)
    quick = plant_module.from_dict(model_blocks.assemble(corner, grid, straight, latch, divider, None), noise=False)
    lock = sweeps.lock_check(quick)
    if not lock.locked:
        return quick, lock, None

    delay = model_blocks.dtc.dtc_delays(corner)
    blocks = model_blocks.assemble(corner, grid, delay, latch, divider, None)
    (corner.folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    plant = plant_module.from_dict(blocks, noise=False)
    return plant, sweeps.lock_check(plant), blocks


def with_ring_noise(corner, blocks):
    noise = model_blocks.ring(corner, blocks["band_42"], model_blocks.lock_code(blocks))
    plant = plant_module.from_dict(dict(blocks, ring_noise=noise))
    plant_module.dump(plant, corner.folder / "plant.json")
    return plant


# PLOT

def draw(path, choice, floor, plant):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    frequency = jitter.frequency_grid()
    for name, density in choice.sources.items():
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density / 2, 1e-30)),
                      label=f"{name} {choice.figures[name]:.2f} ps")
    total = sum(choice.sources.values())
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.5,
                  label=f"total {choice.figures['total']:.2f} ps")
    axes.set_xlabel("offset from 4.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"{plant.corner}, tracking {choice.bandwidth_hz / 1e3:.0f} kHz, {floor.step} steps (model)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# BENCH

def main():
    corner = sim.corner()
    started = cpu_seconds()

    plant, lock, blocks = block_runs(corner)
    print(f"lock_error_ppm = {lock.error_ppm:.2f}")
    print(f"lock_slips = {lock.slips}")
    if not lock.locked:
        print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")
        raise sim.SimulationError(f"the model loop does not lock: {lock.error_ppm:.1f} ppm, span "
                                  f"{lock.span_cycles:.2f} cycles, {lock.slips} slips in {sweeps.LOCK_CYCLES // 2} "
                                  f"cycles (latch sense {plant.latch_sense:+d})")

    spent = {"block_runs": cpu_seconds() - started}

    # QUANTIZER FLOOR
    steps = ["whole"] + (["fine"] if fine_steps_offered() else [])
    floors = {step: sweeps.floor_run(plant, step) for step in steps}
    tracking_step = steps[-1]
    floor = floors[tracking_step]

    # JITTER
    # The spur sweep runs the chosen tracking gear; without the ring noise it runs the
    # logic's own stage shifts, and the bench still fails after printing the spurs.
    missing = None
    before = cpu_seconds()
    try:
        plant = with_ring_noise(corner, blocks)
    except (sim.SimulationError, plant_module.PlantError, ValueError) as error:
        missing = error
        note(f"ring noise failed, so no jitter: {error}")
    spent["ring_noise"] = cpu_seconds() - before
    if missing is None:
        sweeps_by_step = {step: sweeps.jitter_sweep(plant, floors[step]) for step in steps}
        chosen = {step: sweeps.best(sweeps_by_step[step]) for step in steps}
        choice = chosen[tracking_step]
        for step in steps:
            for option in sweeps_by_step[step]:
                note(f"{step} steps, tracking {option.bandwidth_hz / 1e3:8.1f} kHz "
                     f"(kp_stage_shift {option.stage_shifts['kp_stage_shift']}, ki_stage_shift "
                     f"{option.stage_shifts['ki_stage_shift']}): "
                     + ", ".join(f"{name} {value:.2f}" for name, value in option.figures.items()) + " ps")
        draw(corner.folder / "phase_noise.png", choice, floor, plant)
        stage_shifts, tracking_hz = choice.stage_shifts, choice.bandwidth_hz
    else:
        stage_shifts = dict(settings_module.STAGE_SHIFTS)
        tracking_hz = sweeps.tracking_bandwidth(plant, floor, stage_shifts)

    # SPURS
    before = cpu_seconds()
    lanes = sweeps.spur_sweep(plant, stage_shifts)
    spent["spur_sweep"] = cpu_seconds() - before
    worst_lane, worst_line = sweeps.worst_spur(lanes)
    note(f"spur sweep in the tracking gear of kp_stage_shift {stage_shifts['kp_stage_shift']}, "
         f"ki_stage_shift {stage_shifts['ki_stage_shift']} ({tracking_hz / 1e3:.1f} kHz)")
    for lane in lanes:
        line = max(lane.lines, key=lambda found: found.dbc)
        note(f"spur {lane.gear:11s} {lane.base:7s} +{lane.offset_words:4d} words (fcw {lane.fcw}): "
             f"{line.dbc:7.2f} dBc at {line.frequency_hz / 1e3:9.2f} kHz (k = {line.harmonic}), "
             f"floor {line.floor_dbc:7.2f} dBc, {lane.slips} slips")
    spent["total"] = cpu_seconds() - started
    note("cpu " + ", ".join(f"{name} {value / 60:.2f}" for name, value in spent.items()) + " min")

    summary = {
        "corner": corner.name, "lock": lock.__dict__,
        "quantizer": {step: floors[step].quantizer.__dict__ for step in steps},
        "spurs": [{"base": lane.base, "offset_words": lane.offset_words, "fcw": lane.fcw, "gear": lane.gear,
                   "slips": lane.slips, "lines": [line.__dict__ for line in lane.lines]} for lane in lanes],
        "spur_stage_shifts": stage_shifts, "cpu_s": spent,
    }
    if missing is None:
        summary["jitter"] = {step: [{"stage_shifts": option.stage_shifts, "bandwidth_hz": option.bandwidth_hz,
                                     "kp": option.gains.kp, "ki": option.gains.ki, "ps": option.figures}
                                    for option in sweeps_by_step[step]] for step in steps}
        summary["chosen"] = {step: {"stage_shifts": chosen[step].stage_shifts,
                                    "bandwidth_hz": chosen[step].bandwidth_hz, "ps": chosen[step].figures}
                             for step in steps}
    (corner.folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float))

    if missing is None:
        print(f"jitter_ps = {choice.figures['total']:.3f}")
        for name, value in choice.figures.items():
            if name != "total":
                print(f"jitter_{name}_ps = {value:.3f}")
        if len(steps) > 1:
            print(f"jitter_whole_steps_ps = {chosen['whole'].figures['total']:.3f}")
    print(f"tracking_khz = {tracking_hz / 1e3:.1f}")
    print(f"quantizer_gain = {floor.quantizer.gain:.4f}")
    print(f"latch_sigma_cycles = {floor.quantizer.sigma:.4f}")
    print(f"spur_dbc = {worst_line.dbc:.2f}")
    print(f"spur_floor_dbc = {worst_line.floor_dbc:.2f}")
    print(f"worst_channel_fcw = {worst_lane.fcw}")
    print(f"worst_line_khz = {worst_line.frequency_hz / 1e3:.3f}")
    print(f"worst_gear = {sweeps.TRACKING_GEAR if worst_lane.gear == 'tracking' else 0}")
    print(f"spur_slips = {sum(lane.slips for lane in lanes)}")
    print(f"cpu_minutes = {spent['total'] / 60:.2f}")
    if missing is not None:
        raise sim.SimulationError(f"no jitter, the ring noise failed: {missing}")


def fine_steps_offered():
    from rhifrac.model import logic
    return "fine_steps" in getattr(logic, "DEFAULTS", {})


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, plant_module.PlantError, ValueError, OSError, ImportError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
