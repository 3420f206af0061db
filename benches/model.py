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
from rhifrac.model import jitter, plant as plant_module, settings as settings_module, spur, sweeps  # noqa: E402
import bias_settle  # noqa: E402
import logic as logic_bench  # noqa: E402
import logic_plants  # noqa: E402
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

def block_runs(corner, clock):
    """The plant without its ring noise, and the lock check made before the long runs."""
    latch = model_blocks.latch(corner)
    grid = model_blocks.tuning_grid(corner)
    ends = model_blocks.dtc_ends(corner)
    clock.lap("blocks")

    # QUICK LOCK CHECK
    # A straight-line DTC and the divider's design timing catch a loop that cannot lock before
    # the divider and DTC runs. The lock run gives the same figures with the measured divider.
    straight = model_blocks.straight_dtc(ends)
    quick = plant_module.from_dict(model_blocks.assemble(corner, grid, straight, latch, model_blocks.DESIGN_DIVIDER,
                                                         None), noise=False)
    lock = sweeps.lock_check(quick)
    clock.lap("lock")
    if not lock.locked:
        return quick, lock, None

    divider = model_blocks.divider(corner)
    print(f"div_high_cycles = {divider[0]:.3f}")
    print(f"div_read_cycles = {divider[1]:.3f}")
    clock.lap("blocks")
    delay, miss = model_blocks.dtc_table(corner, ends)
    print(f"dtc_fit_ps = {miss * 1e12:.3f}")
    clock.lap("dtc")
    blocks = model_blocks.assemble(corner, grid, delay, latch, divider, None)
    (corner.folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    plant = plant_module.from_dict(blocks, noise=False)
    lock = sweeps.lock_check(plant)
    clock.lap("lock")
    return plant, lock, blocks


def with_ring_noise(corner, blocks):
    noise = model_blocks.ring(corner, blocks["band_42"], model_blocks.lock_code(blocks))
    plant = plant_module.from_dict(dict(blocks, ring_noise=noise))
    plant_module.dump(plant, corner.folder / "plant.json")
    return plant


class Clock:
    """CPU seconds of each part of the bench, children included."""

    def __init__(self):
        self.started = self.last = cpu_seconds()
        self.parts = {}

    def lap(self, name):
        now = cpu_seconds()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.last
        self.last = now

    @property
    def total(self):
        return self.last - self.started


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

STEPS = ("whole", "fine")
END_CODES = (0, 255)
GEARS = {"acquisition": 0, "tracking": sweeps.TRACKING_GEAR}
TRACKING_STEP = "fine" if settings_module.FINE_STEPS else "whole"


def gear_number(lane):
    return GEARS[lane.gear]


def unlocked(corner, plant, lock, clock):
    """A loop that does not lock ends the bench with its lock figures and no jitter or spurs.

    The failed lock is a result of the design, not of the simulation, so model_locked = 0 fails its
    row and the bench exits 0; the rows of the figures left unprinted fail as not measured.
    """
    print(f"lock_span_cycles = {lock.span_cycles:.2f}")
    print(f"cpu_minutes = {clock.total / 60:.2f}")
    summary = {"corner": corner.name, "lock": lock.__dict__, "cpu_s": clock.parts}
    (corner.folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    note(f"the loop does not lock ({lock.error_ppm:.1f} ppm, span {lock.span_cycles:.2f} cycles, {lock.slips} slips "
         f"in {sweeps.LOCK_CYCLES // 2} cycles, latch sense {plant.latch_sense:+d}), so the DTC sweep, the ring "
         "noise, the cold start, the jitter and the spur sweep were not run")


def main():
    corner = sim.corner()
    clock = Clock()

    plant, lock, blocks = block_runs(corner, clock)
    print(f"lock_error_ppm = {lock.error_ppm:.2f}")
    print(f"lock_slips = {lock.slips}")
    print(f"model_locked = {int(lock.locked)}")
    if not lock.locked:
        unlocked(corner, plant, lock, clock)
        return

    # EVERY BAND
    # The cold start and the spur sweep's channels need every band. The end codes alone give each
    # band a straight line, about 0.5% off at mid-code at tt, for 16 runs fewer than three codes;
    # the loop's gains keep the oscillator gain of the band of 4.2 GHz.
    every = logic_plants.every_band(corner, blocks, codes=END_CODES).replace(k_dco_hz_per_lsb=plant.k_dco_hz_per_lsb)
    clock.lap("blocks")

    # COLD START
    # The logic's own start-up, search included, around the plant with every band. A start
    # that cannot run leaves coldstart_us unprinted and fails the bench after the other figures.
    coldstart, coldstart_failure = None, None
    try:
        settle = bias_settle.bias_settle_s(corner)
        print(f"bias_settle_ns = {settle * 1e9:.1f}")
        coldstart = logic_bench.coldstart_us(every, settle, corner.folder)
    except (sim.SimulationError, plant_module.PlantError, logic_bench.BenchError, ValueError) as error:
        coldstart_failure = error
        note(f"cold start failed: {error}")
    clock.lap("cold start")

    # QUANTIZER FLOOR
    floors = {step: sweeps.floor_run(plant, step) for step in STEPS}
    clock.lap("floor")

    # JITTER
    # Without the ring noise the spur sweep runs the default tracking gear, and the bench
    # still fails after printing the spurs.
    missing = None
    try:
        plant = with_ring_noise(corner, blocks)
    except (sim.SimulationError, plant_module.PlantError, ValueError) as error:
        missing = error
        note(f"ring noise failed, so no jitter: {error}")
    clock.lap("ring noise")
    if missing is None:
        options, chosen = {}, {}
        for step in STEPS:
            # The floor moves a little with the tracking gear, so it is measured again in the
            # gear chosen on the first floor.
            first = sweeps.best(sweeps.jitter_sweep(plant, floors[step]))
            floors[step] = sweeps.floor_run(plant, step, tracking=first.tracking)
            options[step] = sweeps.jitter_sweep(plant, floors[step])
            chosen[step] = sweeps.best(options[step])
            for option in options[step]:
                note(f"{step} steps, tracking {option.bandwidth_hz / 1e3:8.1f} kHz (Kp {option.gains.kp:.4g}, "
                     f"Ki {option.gains.ki:.4g}): "
                     + ", ".join(f"{name} {value:.2f}" for name, value in option.figures.items()) + " ps")
        clock.lap("jitter")
        draw(corner.folder / "phase_noise.png", chosen[TRACKING_STEP], floors[TRACKING_STEP], plant)
        tracking = {step: chosen[step].tracking for step in STEPS}
        tracking_hz = {step: chosen[step].bandwidth_hz for step in STEPS}
    else:
        default = settings_module.tracking_gains(plant, settings_module.TRACKING_HZ)
        tracking = {step: default for step in STEPS}
        tracking_hz = {step: sweeps.tracking_bandwidth(plant, floors[step], default) for step in STEPS}

    # SPURS
    # Tracking runs in the logic's own step size only, to save the CPU of a third of the lanes.
    lanes = sweeps.spur_sweep(every, tracking, steps=(TRACKING_STEP,))
    clock.lap("spurs")
    for step in STEPS:
        note(f"spur sweep, {step} steps in the tracking gear of {tracking_hz[step] / 1e3:.1f} kHz ({tracking[step]})")
    for lane in lanes:
        line, off = lane.worst_line, lane.off_grid
        note(f"spur {lane.gear:11s} {lane.step:5s} {lane.channel.name:22s} (fcw {lane.fcw}): "
             f"line {line.dbc:7.2f} dBc at {line.frequency_hz / 1e3:9.2f} kHz (k = {line.harmonic}, floor "
             f"{line.floor_dbc:7.2f}), off the grid {off.dbc:7.2f} dBc at {off.frequency_hz / 1e3:9.2f} kHz "
             f"(floor {off.floor_dbc:7.2f}), {lane.slips} slips")
    for name, seconds in clock.parts.items():
        note(f"cpu {name}: {seconds / 60:.2f} min")

    summary = {
        "corner": corner.name, "lock": lock.__dict__, "tracking_step": TRACKING_STEP,
        "quantizer": {step: dict(floors[step].quantizer.__dict__, fine_share=floors[step].fine_share,
                                 slips=floors[step].slips) for step in STEPS},
        "spurs": [dict(lane.channel.__dict__, gear=lane.gear, step=lane.step, slips=lane.slips,
                       lines=[line.__dict__ for line in lane.lines], off_grid=lane.off_grid.__dict__)
                  for lane in lanes],
        "tracking": {step: {"words": tracking[step], "bandwidth_hz": tracking_hz[step]} for step in STEPS},
        "cpu_s": clock.parts,
    }
    if missing is None:
        summary["jitter"] = {step: [{"tracking": option.tracking, "bandwidth_hz": option.bandwidth_hz,
                                     "kp": option.gains.kp, "ki": option.gains.ki, "ps": option.figures}
                                    for option in options[step]] for step in STEPS}
    (corner.folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float))

    floor = floors[TRACKING_STEP]
    worst_lane, worst_line = sweeps.worst_spur(lanes, TRACKING_STEP)
    off_lane, off_grid = sweeps.worst_off_grid(lanes, TRACKING_STEP)
    judged = sweeps.judged_lanes(lanes, TRACKING_STEP)
    note(f"worst line {worst_line.dbc:.2f} dBc at {worst_line.frequency_hz / 1e3:.2f} kHz on {worst_lane.channel.name} "
         f"in the {worst_lane.gear} gear, {worst_lane.step} steps")
    note(f"worst off-grid bin {off_grid.dbc:.2f} dBc at {off_grid.frequency_hz / 1e3:.2f} kHz on {off_lane.channel.name} "
         f"in the {off_lane.gear} gear, {off_lane.step} steps")
    if missing is None:
        choice = chosen[TRACKING_STEP]
        print(f"jitter_ps = {choice.figures['total']:.3f}")
        for name, value in choice.figures.items():
            if name != "total":
                print(f"jitter_{name}_ps = {value:.3f}")
        for step in STEPS:
            print(f"jitter_{step}_steps_ps = {chosen[step].figures['total']:.3f}")
    print(f"tracking_khz = {tracking_hz[TRACKING_STEP] / 1e3:.1f}")
    for step in STEPS:
        print(f"tracking_{step}_steps_khz = {tracking_hz[step] / 1e3:.1f}")
    print(f"quantizer_gain = {floor.quantizer.gain:.4f}")
    print(f"pml_gain = {floor.pml_gain:.4f}")
    print(f"latch_sigma_cycles = {floor.quantizer.sigma:.4f}")
    print(f"fine_share = {floors['fine'].fine_share:.4f}")
    print(f"spur_dbc = {sweeps.spur_dbc(lanes, TRACKING_STEP):.2f}")
    print(f"spur_line_dbc = {worst_line.dbc:.2f}")
    print(f"spur_floor_dbc = {worst_line.floor_dbc:.2f}")
    print(f"worst_channel_fcw = {worst_lane.fcw}")
    print(f"worst_line_khz = {worst_line.frequency_hz / 1e3:.3f}")
    print(f"worst_gear = {gear_number(worst_lane)}")
    print(f"spur_off_grid_dbc = {off_grid.dbc:.2f}")
    print(f"off_grid_floor_dbc = {off_grid.floor_dbc:.2f}")
    print(f"off_grid_channel_fcw = {off_lane.fcw}")
    print(f"off_grid_khz = {off_grid.frequency_hz / 1e3:.3f}")
    print(f"off_grid_gear = {gear_number(off_lane)}")
    print(f"spur_acquisition_dbc = {sweeps.gear_dbc(lanes, 'acquisition'):.2f}")
    print(f"spur_tracking_dbc = {sweeps.gear_dbc(lanes, 'tracking', TRACKING_STEP):.2f}")
    print(f"spur_highest_floor_dbc = {max(line.floor_dbc for lane in judged for line in lane.lines):.2f}")
    print(f"spur_slips = {sum(lane.slips for lane in lanes)}")
    print(f"spur_cycles = {spur.RUN_CYCLES}")
    for name, seconds in clock.parts.items():
        print(f"cpu_{name.replace(' ', '_')}_minutes = {seconds / 60:.2f}")
    if coldstart is not None:
        print(f"coldstart_us = {coldstart:.3f}")
    print(f"cpu_minutes = {clock.total / 60:.2f}")
    if missing is not None:
        raise sim.SimulationError(f"no jitter, the ring noise failed: {missing}")
    if coldstart_failure is not None:
        raise sim.SimulationError(f"no cold start: {coldstart_failure}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, plant_module.PlantError, ValueError, OSError, ImportError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
