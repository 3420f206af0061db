import dataclasses
import functools
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import logic
from rhifrac.model.logic import LaneLogic, LoopLogic

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("mash111.sv", "pml.sv", "pi_filter.sv", "loop_logic.sv")]
TESTBENCH = ROOT / "tests" / "rtl" / "loop_logic_trace.sv"
WRAPPER = ROOT / "benches" / "cosim" / "rhifrac_logic_cosim.sv"
WRAPPER_BENCH = ROOT / "tests" / "rtl" / "rhifrac_logic_cosim_trace.sv"
CYCLES = 6144
STUCK_CYCLES = 50000
COLUMNS = ("ratio", "dtc", "code", "phi", "integrator", "s", "m", "gear", "running", "gain", "y",
           "error1", "error2", "fine", "fallback", "integrator_code")
CONTROL_NAMES = tuple(logic.CONTROLS)
MODULATOR_START = 2          # first row whose ratio carries a modulator output
SET_UP = ("setup_edges", "idle_edges")    # the wrapper's, not the core's
ONE = 2**19                  # a cycle of phi, Q.19


def word(integer, numerator=0):
    return integer << 19 | numerator


def runs(rng, cycles, longest, first=True):
    """Runs of one sign with random lengths up to longest."""
    lengths = rng.integers(1, longest + 1, size=cycles)
    signs = np.arange(cycles) % 2 == (0 if first else 1)
    return np.repeat(signs, lengths)[:cycles]


def biased(rng, cycles):
    """Random decisions whose mean drifts between 0.3 and 0.7."""
    bias = 0.5 + 0.2 * np.sin(np.arange(cycles) / 300)
    return rng.random(cycles) < bias


def settings_of(case):
    return {**logic.DEFAULTS, **case}


# CONTROLS
def preset_controls(settings, cycles):
    """The controls of the preset start a cycle, as the co-simulation wrapper drives them."""
    settings = settings_of(settings)
    rows = np.zeros((cycles, len(CONTROL_NAMES)), dtype=np.int64)
    column = {name: index for index, name in enumerate(CONTROL_NAMES)}
    rows[:, column["hold_acq"]] = settings["hold_acq"]
    rows[:, column["fine_enable"]] = settings["fine_steps"]
    rows[1:, column["loop_enable"]] = 1
    for name, value in (("realign", 1), ("integrator_load", 1), ("load_code", settings["preset_code"])):
        rows[1, column[name]] = value
    return rows


def schedule(settings, cycles, events):
    """Controls from the preset start with events {cycle: {name: value}} on top; levels hold."""
    rows = preset_controls(settings, cycles)
    column = {name: index for index, name in enumerate(CONTROL_NAMES)}
    for cycle in sorted(events):
        for name, value in events[cycle].items():
            if name in logic.PULSES:
                rows[cycle, column[name]] = value
            else:
                rows[cycle:, column[name]] = value
    return rows


def drive(mirror, row, previous):
    """Hand the mirror the controls of one cycle: every level that changed and every pulse that is set.

    row and previous have shape (lanes, controls), or (controls,) for one lane.
    """
    row, previous = np.atleast_2d(row), np.atleast_2d(previous)
    values = {}
    for index, name in enumerate(CONTROL_NAMES):
        if name in logic.PULSES:
            if row[:, index].any():
                values[name] = row[:, index]
        elif not np.array_equal(row[:, index], previous[:, index]):
            values[name] = row[:, index]
    if values:
        mirror.control(**({name: int(value[0]) for name, value in values.items()}
                          if getattr(mirror, "scalar", False) else values))


# CLOSED LOOP
def closed_loop(settings, lanes, cycles, true_gain, lead=0.3, noise=0.02, seed=3, model=LoopLogic,
                jump_at=None, jump=0.0, controls=None, forced=None):
    """Mirror in a reference-rate loop with an ideal oscillator, DTC and latch.

    true_gain is the DTC's real gain in codes per oscillator cycle. lead is the oscillator's
    phase ahead of the divider's count at the undelayed reference edge, in cycles. The ring
    runs 12 codes below its lock code at 1.8 MHz per LSB, and from edge jump_at on faster
    by jump cycles a reference period. The DAC code of a period is the one set at its
    rising edge. controls, shape (cycles, controls), drive the mirror instead of its preset
    start, and forced decisions of 0 or 1 replace the latch's where given (-1 elsewhere).
    Returns the mirror and the decisions and gain estimates of every edge.
    """
    rng = np.random.default_rng(seed)
    mirror = model(settings, lanes, preset_start=controls is None)
    frequency = mirror.settings["fcw"] / 2**19
    per_code = 1.8e6 / 250e6
    free = frequency - 12 * per_code
    lead = np.full(lanes, lead)
    decisions = np.zeros((cycles, lanes), dtype=bool)
    gains = np.zeros((cycles, lanes))
    previous = np.zeros(len(CONTROL_NAMES), dtype=np.int64)
    for cycle in range(cycles):
        mirror.rise()
        latch = lead + mirror.dtc / true_gain + noise * rng.standard_normal(lanes)
        decision = latch > 0
        if forced is not None and forced[cycle] >= 0:
            decision = np.full(lanes, bool(forced[cycle]))
        ratio = mirror.ratio(decision)
        code = mirror.code
        if controls is not None:
            drive(mirror, np.tile(controls[cycle], (lanes, 1)), np.tile(previous, (lanes, 1)))
            previous = controls[cycle]
        mirror.fall(decision)
        lead += free + per_code * (code - 128) - ratio
        if jump_at is not None and cycle >= jump_at:
            lead += jump
        decisions[cycle], gains[cycle] = decision, mirror.gain
    return mirror, decisions, gains


# CASES
@dataclasses.dataclass
class Case:
    settings: dict
    decisions: np.ndarray
    controls: np.ndarray = None      # a row of controls a cycle, or None for the mirror's preset start
    late: bool = False               # pd_q after the falling edge


FORCED_FROM = 1300
LOOP_SETTINGS = {"fcw": word(16, 419430), "hold_acq": 0, "dtc_gain": 24 << 16,
                 "kp_track_mantissa": 192, "kp_track_shift": 9, "ki_track_mantissa": 160, "ki_track_shift": 19}


@functools.cache
def preset_cases():
    """Cases of the preset start, each a lane of one mirror."""
    rng = np.random.default_rng(7)
    alternating = np.arange(CYCLES) % 2 == 0
    table = {
        "random": Case({"hold_acq": 0}, rng.random(CYCLES) < 0.5),
        "alternating_near_zero": Case({"fcw": word(19, 1), "hold_acq": 0, "dither_seed": 1}, alternating),
        "runs_near_one": Case({"fcw": word(15, 2**19 - 1), "hold_acq": 0, "ki_shift": 4, "lms_shift": 3,
                               "lms_final_shift": 4}, runs(rng, CYCLES, 700)),
        "integer_channel": Case({"fcw": word(17), "hold_acq": 0, "pml_preset": 5, "kp_track_shift": 4,
                                 "ki_track_mantissa": 255, "ki_track_shift": 14}, biased(rng, CYCLES)),
        "late_start_long_dtc": Case({"fcw": word(16, 262144), "dtc_gain": 110 << 16, "pml_preset": -128,
                                     "kp_mantissa": 255, "kp_shift": 0, "hold_acq": 0, "dither_seed": 0xFFFFFFFF},
                                    np.concatenate([np.ones(40, bool), [False], rng.random(CYCLES - 41) < 0.5])),
        "gain_at_top": Case({"fcw": word(18, 174763), "dtc_gain": 2**24 - 3, "lms_shift": 1, "lms_final_shift": 0,
                             "ki_mantissa": 255, "ki_shift": 0, "kp_stage_shift": 3, "ki_stage_shift": 7,
                             "hold_acq": 0, "fine_steps": 1}, alternating),
        "low_code": Case({"fcw": word(14, 37), "dtc_gain": 1 << 16, "preset_code": 0, "band": 15, "pml_preset": -2,
                          "kp_mantissa": 205, "kp_shift": 10, "ki_mantissa": 0, "hold_acq": 1}, alternating),
        "high_code": Case({"fcw": word(15, 300001), "preset_code": 255, "pml_preset": 3, "kp_mantissa": 205,
                           "kp_shift": 10, "ki_mantissa": 0, "hold_acq": 1}, alternating),
        "long_late_run": Case({"fcw": word(16, 5243), "hold_acq": 0, "lms_shift": 0, "lms_final_shift": 31},
                              np.concatenate([np.zeros(1200, bool), runs(rng, CYCLES - 1200, 500)])),
        "ratio_wrap": Case({"fcw": 2**24 - 1, "preset_code": 255, "kp_mantissa": 1, "kp_shift": 31,
                            "ki_mantissa": 1, "ki_shift": 31, "hold_acq": 0, "dither_seed": 12345},
                           runs(rng, CYCLES, 40)),
        "late_decision": Case({"fcw": word(17, 99999), "hold_acq": 0, "fine_steps": 1, "dtc_gain": 52 << 16},
                              rng.random(CYCLES) < 0.5, late=True),
    }
    _, decisions, _ = closed_loop(LOOP_SETTINGS, 1, CYCLES, true_gain=40)
    table["closed_loop"] = Case(LOOP_SETTINGS, decisions[:, 0])

    # one-sign decisions from the third gear stage on: the gear falls back once phi passes
    # 8 cycles, and the integrator stops while phi passes 128. The DAC starts at the lock
    # code with a slow integrator, so it stays off its rails.
    forced = np.full(CYCLES, -1)
    forced[FORCED_FROM:FORCED_FROM + 400] = 1
    fallback_settings = {**LOOP_SETTINGS, "dtc_gain": 40 << 16, "preset_code": 140, "ki_mantissa": 1,
                         "ki_shift": 12}
    _, decisions, _ = closed_loop(fallback_settings, 1, CYCLES, true_gain=40, forced=forced)
    table["fallback"] = Case(fallback_settings, decisions[:, 0])

    # fine steps from the tracking gear, left on a frequency jump and taken again
    fine_settings = {**LOOP_SETTINGS, "dtc_gain": 40 << 16, "fine_steps": 1}
    _, decisions, _ = closed_loop(fine_settings, 1, CYCLES, true_gain=40, jump_at=4000, jump=0.1)
    table["fine_closed_loop"] = Case(fine_settings, decisions[:, 0])

    # fine steps across whole cycles both ways, left by runs up and down
    wander = runs(rng, 1300, 9)
    table["fine_sequence"] = Case({"fcw": word(17, 99999), "hold_acq": 0, "fine_steps": 1, "dither_seed": 77},
                                  np.concatenate([alternating[:2600], np.ones(20, bool), alternating[:2080], wander,
                                                  np.zeros(17, bool), alternating[:CYCLES - 6017]]))
    return table


CONTROL_CYCLES = 8192
CONTROL_EVENTS = {
    # loop open from the start, the integrator loaded, added to and saturated both ways
    1: {"loop_enable": 0, "realign": 0, "integrator_load": 0},
    50: {"integrator_load": 1, "load_code": 100},
    60: {"integrator_add": 1, "add_codes": 896},                    # +3.5 codes
    70: {"integrator_add": 1, "add_codes": -200 * 256},
    80: {"integrator_load": 1, "load_code": 120},
    85: {"integrator_add": 1, "add_codes": 300 * 256},
    90: {"integrator_load": 1, "load_code": 128},
    # closed, through the tracking gear, then each control in turn
    100: {"loop_enable": 1, "realign": 1},
    2300: {"restage": 1},
    2400: {"clear_s": 1},
    2500: {"integrator_add": 1, "add_codes": -2 * 256},
    2600: {"ratio_override": 1, "ratio_value": 16},
    2650: {"ratio_override": 0},
    2900: {"hold_acq": 1},
    3000: {"hold_acq": 0},
    3700: {"realign": 1},
    3900: {"loop_enable": 0},
    3930: {"loop_enable": 1, "realign": 1},
    6500: {"fine_enable": 0},
    6600: {"fine_enable": 1},
    7500: {"integrator_load": 1, "load_code": 90},
}
CONTROL_SETTINGS = {"fcw": word(16, 419430), "hold_acq": 0, "fine_steps": 1, "dtc_gain": 40 << 16, "pml_preset": 3}
REALIGN_AT = 4000


@functools.cache
def control_cases():
    """Cases with every control driven from outside, each a lane of one mirror."""
    controls = schedule(CONTROL_SETTINGS, CONTROL_CYCLES, CONTROL_EVENTS)
    _, decisions, _ = closed_loop(CONTROL_SETTINGS, 1, CONTROL_CYCLES, true_gain=40, controls=controls, seed=5)
    realign_settings = {**CONTROL_SETTINGS, "fcw": word(18, 174763), "dtc_gain": 30 << 16}
    realign = schedule(realign_settings, CONTROL_CYCLES, {REALIGN_AT: {"realign": 1}})
    _, realigned, _ = closed_loop(realign_settings, 1, CONTROL_CYCLES, true_gain=40, controls=realign, seed=6)
    return {
        "controls": Case(CONTROL_SETTINGS, decisions[:, 0], controls),
        # fine steps learn, a realign keeps the estimate, whole steps hold it until fine again
        "lms_realign": Case(realign_settings, realigned[:, 0], realign),
    }


@functools.cache
def wrapper_cases():
    """The preset start driven as the co-simulation wrapper drives it."""
    return {"preset_by_controls": Case(LOOP_SETTINGS, preset_cases()["closed_loop"].decisions,
                                       preset_controls(LOOP_SETTINGS, CYCLES))}


@functools.cache
def stuck_cases():
    """The latch stuck late from the second edge on, for long enough that S meets its limit."""
    decisions = np.zeros(STUCK_CYCLES, dtype=bool)
    decisions[:2] = True
    return {"stuck_late": Case({"fcw": word(16, 419430), "hold_acq": 1}, decisions)}


GROUPS = {"preset": preset_cases, "controls": control_cases, "wrapper": wrapper_cases, "stuck": stuck_cases}


def all_cases():
    return {name: case for group in GROUPS.values() for name, case in group().items()}


# RTL TRACE
@pytest.fixture(scope="module")
def trace_binary(tmp_path_factory):
    verilator = shutil.which("verilator")
    if verilator is None:
        pytest.fail("verilator is not on the path, so the mirror cannot be checked")
    folder = tmp_path_factory.mktemp("trace")
    command = [verilator, "--binary", "-Wall", "--timescale", "1ns/1ps", "--top-module", "loop_logic_trace",
               "-Mdir", str(folder / "obj"), "-o", "trace", "-j", "2", *map(str, RTL), str(TESTBENCH)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        pytest.fail(f"verilator failed:\n{built.stdout[-3000:]}\n{built.stderr[-3000:]}")
    return folder / "obj" / "trace"


def case_controls(case):
    return preset_controls(case.settings, len(case.decisions)) if case.controls is None else case.controls


def rtl_trace(binary, folder, case):
    path = folder / "case.txt"
    trace = folder / "trace.txt"
    settings = settings_of(case.settings)
    # The core's bench starts on the reference itself, with no set-up clock.
    assert settings["setup_edges"] == 0
    lines = [f"{name} {value}" for name, value in settings.items() if name not in SET_UP]
    lines += [f"preset_start {int(case.controls is None)}", f"late_decision {int(case.late)}",
              f"cycles {len(case.decisions)}"]
    controls = case_controls(case)
    lines += [" ".join(map(str, [int(decision), *row])) for decision, row in zip(case.decisions, controls)]
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(binary), f"+input={path}", f"+output={trace}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"trace run failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    rows = np.loadtxt(trace, dtype=np.int64, ndmin=2)
    if rows.shape != (len(case.decisions), len(COLUMNS)):
        pytest.fail(f"trace holds {rows.shape}, expected {(len(case.decisions), len(COLUMNS))}")
    return rows


@pytest.fixture(scope="module")
def rtl_traces(trace_binary, tmp_path_factory):
    traces = {}
    for name, case in all_cases().items():
        traces[name] = rtl_trace(trace_binary, tmp_path_factory.mktemp(name), case)
    return traces


# MIRROR TRACE
def group_traces(table, names=None, model=LoopLogic):
    """Mirror rows of the cases named, all of one group, as lanes of one mirror."""
    names = list(table) if names is None else names
    cases = [table[name] for name in names]
    settings = {key: np.array([settings_of(case.settings)[key] for case in cases]) for key in logic.DEFAULTS}
    decisions = np.array([case.decisions for case in cases])
    controls = None if cases[0].controls is None else np.array([case.controls for case in cases])
    return dict(zip(names, traces(model, settings, decisions, controls)))


def traces(model, settings, decisions, controls=None):
    """Trace rows of every lane of a mirror driven by decisions of shape (lanes, cycles)."""
    lanes, cycles = decisions.shape
    if model is LaneLogic:
        return np.array([lane_rows(settings, decisions, controls, lane) for lane in range(lanes)])
    mirror = model(settings, lanes, preset_start=controls is None)
    rows = np.zeros((lanes, cycles, len(COLUMNS)), dtype=np.int64)
    previous = None if controls is None else np.zeros(controls[:, 0].shape, dtype=np.int64)
    for cycle in range(cycles):
        mirror.rise()
        ratio = mirror.ratio(decisions[:, cycle])
        if controls is not None:
            drive(mirror, controls[:, cycle], previous)
            previous = controls[:, cycle]
        mirror.fall(decisions[:, cycle])
        rows[:, cycle] = np.column_stack([
            ratio, mirror.dtc, mirror.code, mirror.phi_raw, mirror.integrator_raw, mirror.s_raw, mirror.m_raw,
            mirror.gear, mirror.running, np.round(mirror.gain * 2**16), mirror.y, mirror.error1, mirror.error2,
            mirror.fine, mirror.fallback, mirror.integrator_code,
        ])
    return rows


def lane_rows(settings, decisions, controls, lane):
    mirror = LaneLogic({key: value[lane] for key, value in settings.items()}, preset_start=controls is None)
    rows = np.zeros((decisions.shape[1], len(COLUMNS)), dtype=np.int64)
    previous = None if controls is None else np.zeros(controls.shape[2], dtype=np.int64)
    for cycle, decision in enumerate(decisions[lane]):
        mirror.rise()
        ratio = mirror.ratio(decision)
        if controls is not None:
            drive(mirror, controls[lane, cycle], previous)
            previous = controls[lane, cycle]
        mirror.fall(decision)
        rows[cycle] = [ratio, mirror.dtc, mirror.code, mirror.phi_raw, mirror.integrator_raw, mirror.s_raw,
                       mirror.m_raw, mirror.gear, mirror.running, round(mirror.gain * 2**16), mirror.y,
                       mirror.error1, mirror.error2, mirror.fine, mirror.fallback, mirror.integrator_code]
    return rows


def mirror_traces(model=LoopLogic):
    found = {}
    for group in GROUPS.values():
        found.update(group_traces(group(), model=model))
    return found


@pytest.fixture(scope="module")
def mirrored():
    return mirror_traces()


def first_difference(expected, actual):
    """Text naming the first cycle and columns where two traces differ, or None."""
    differs = expected != actual
    if not differs.any():
        return None
    cycle = int(np.argmax(differs.any(axis=1)))
    columns = [COLUMNS[index] for index in np.flatnonzero(differs[cycle])]
    return (f"cycle {cycle}, {', '.join(columns)}: rtl {expected[cycle].tolist()} "
            f"mirror {actual[cycle].tolist()}")


def column(traces, name):
    return traces[:, COLUMNS.index(name)]


def group_of(name):
    return next(group() for group in GROUPS.values() if name in group())


# BIT-TRUE
@pytest.mark.parametrize("name", list(all_cases()))
def test_mirror_is_bit_true(name, rtl_traces, mirrored):
    difference = first_difference(rtl_traces[name], mirrored[name])
    assert difference is None, difference


@pytest.mark.parametrize("name", ["random", "closed_loop", "low_code", "controls", "fallback"])
def test_mirror_of_one_lane_is_bit_true(name, rtl_traces):
    difference = first_difference(rtl_traces[name], group_traces(group_of(name), [name])[name])
    assert difference is None, difference


@pytest.mark.parametrize("name", [name for name in all_cases() if name != "stuck_late"])
def test_lane_mirror_is_bit_true(name, rtl_traces):
    difference = first_difference(rtl_traces[name], group_traces(group_of(name), [name], model=LaneLogic)[name])
    assert difference is None, difference


def test_preset_start_is_the_wrapper_controls(rtl_traces):
    # Until the first edge out of reset the wrapper's DAC code is preset_code, the core's zero.
    by_controls, preset = rtl_traces["preset_by_controls"], rtl_traces["closed_loop"]
    assert column(by_controls, "code")[0] == 0 and column(preset, "code")[0] == 128
    assert np.array_equal(by_controls[1:], preset[1:])


def test_lane_mirror_follows_the_array_mirror_over_long_runs():
    # Once the blocks are plain, the array mirror leaves out the limits of S, the top of the
    # gain, the limits of phi and of the DTC code where they cannot be reached, which the
    # lane mirror checks on every edge.
    base = {"hold_acq": 0, "dtc_gain": 40 << 16, "kp_track_mantissa": 192, "kp_track_shift": 9,
            "ki_track_mantissa": 160, "ki_track_shift": 19}
    lanes = [dict(base, fcw=word(16, 419430), fine_steps=1),
             dict(base, fcw=word(17, 99999), fine_steps=1, dither_seed=77),
             dict(base, fcw=word(16, 419430)),
             dict(base, fcw=word(18, 174763), hold_acq=1),
             dict(base, fcw=word(15, 2**19 - 5243), fine_steps=1, lms_shift=12)]
    settings = {key: np.array([settings_of(lane)[key] for lane in lanes]) for key in logic.DEFAULTS}
    mirror, decisions, _ = closed_loop(settings, len(lanes), 20000, true_gain=40, jump_at=13000, jump=0.1)
    assert mirror.plain_block and mirror.dtc_inside and mirror.phi_inside
    array_rows = traces(LoopLogic, settings, decisions.T)
    for index in range(len(lanes)):
        lane = {key: value[index:index + 1] for key, value in settings.items()}
        lane_rows_found = traces(LaneLogic, lane, decisions[:, index][None])[0]
        difference = first_difference(array_rows[index], lane_rows_found)
        assert difference is None, f"lane {index}: {difference}"

    # fine steps left and taken again inside the plain blocks
    fine = column(array_rows[0], "fine")[13000:]
    assert np.count_nonzero(np.diff(fine) == -1) >= 1 and np.count_nonzero(np.diff(fine) == 1) >= 1


# CO-SIMULATION WRAPPER
WRAPPER_CASES = {
    "acquisition": {**LOOP_SETTINGS, "hold_acq": 1, "band": 11, "preset_code": 150, "setup_edges": 1},
    "fine_steps": {**LOOP_SETTINGS, "dtc_gain": 40 << 16, "fine_steps": 1, "setup_edges": 3},
}
WRAPPER_CYCLES = 3000
SETUP_PULSES = 40
HAND_OVER = re.compile(r"hand-over after idle_edges=(\d+) setup_edges=(\d+) dtc=(\d+) ratio=(\d+)")


@pytest.fixture(scope="module")
def wrapper_binary(tmp_path_factory):
    verilator = shutil.which("verilator")
    if verilator is None:
        pytest.fail("verilator is not on the path, so the wrapper cannot be checked")
    folder = tmp_path_factory.mktemp("wrapper")
    command = [verilator, "--binary", "-Wall", "--timescale", "1ns/1ps", "--top-module", "rhifrac_logic_cosim_trace",
               "-Mdir", str(folder / "obj"), "-o", "trace", "-j", "2", *map(str, sorted((ROOT / "rtl").glob("*.sv"))),
               str(WRAPPER), str(WRAPPER_BENCH)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        pytest.fail(f"verilator failed:\n{built.stdout[-3000:]}\n{built.stderr[-3000:]}")
    return folder / "obj" / "trace"


def run_wrapper(binary, folder, settings, decisions, pulses=SETUP_PULSES, extra=()):
    """The wrapper's trace rows and its printed lines, with decisions as pd_q after the set-up clock."""
    (folder / "decisions.txt").write_text("\n".join([str(decisions.size), *map(str, decisions.astype(int))]) + "\n")
    # idle_edges is the wrapper's count, which it checks only where a run gives it.
    arguments = [f"+{key}={value}" for key, value in settings_of(settings).items()
                 if key != "idle_edges" or key in settings]
    result = subprocess.run([str(binary), "+decisions=decisions.txt", "+trace=trace.txt", "+log:cycles.log",
                             f"+setup_pulses={pulses}", *arguments, *extra], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"wrapper run failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return np.loadtxt(folder / "trace.txt", dtype=np.int64, ndmin=2), result.stdout


@pytest.mark.parametrize("name", list(WRAPPER_CASES))
def test_wrapper_runs_the_set_up_start_of_the_mirror(name, wrapper_binary, tmp_path):
    from rhifrac import measure
    settings = WRAPPER_CASES[name]
    _, decisions, _ = closed_loop(settings, 1, WRAPPER_CYCLES, true_gain=40)
    decisions = decisions[:, 0]
    rows, printed = run_wrapper(wrapper_binary, tmp_path, settings, decisions)
    assert rows.shape == (decisions.size, 8)
    assert "error" not in printed
    found = HAND_OVER.search(printed)
    assert found, printed
    idle, enabled = int(found[1]), int(found[2])
    assert enabled == settings_of(settings)["setup_edges"] and idle > 0

    mirror = LoopLogic({**settings, "idle_edges": idle}, 1)
    assert int(mirror.dtc[0]) == int(found[3]) and int(mirror.ratio(False)[0]) == int(found[4])
    expected = np.zeros((decisions.size, 8), dtype=np.int64)
    phi, integrator, running = [], [], []
    gate = 0
    for cycle, decision in enumerate(decisions):
        mirror.rise()
        ratio, code, held = int(mirror.ratio(decision)[0]), int(mirror.code[0]), int(mirror.dtc[0])
        now_running = int(mirror.running[0])
        mirror.fall(np.array([decision]))
        expected[cycle] = [ratio, mirror.dtc[0], code, settings_of(settings)["band"], 1, 0, gate, held]
        # the sequencer registers the gate from running a rising edge later
        gate = now_running
        phi.append(mirror.phi[0])
        integrator.append(mirror.integrator[0])
        running.append(bool(mirror.running[0]))
    difference = first_difference_of(expected, rows, ("ratio", "dtc", "code", "band", "bias_en", "bias_fast", "gate_en",
                                                      "dtc_at_edge"))
    assert difference is None, difference
    # the DTC holds the code that the realigning core asks for from the reference's first edge
    assert rows[0, 7] > 0 and expected[0, 2] == settings_of(settings)["preset_code"]

    # the cycle log starts at the edge after the load, with the decision that edge took
    log = measure.read_cycle_log(tmp_path / "cycles.log", ("cycle", "d", "s", "m", "phi", "integrator", "code",
                                                             "ratio", "dtc", "gear", "gain", "fine"))
    load = running.index(True)
    logged = slice(load + 1, load + 1 + log["phi"].size)
    assert log["phi"].size == decisions.size - load - 1
    assert np.array_equal(log["d"] > 0, decisions[logged])
    assert np.allclose(log["phi"], phi[logged], atol=1e-6) and np.allclose(log["integrator"], integrator[logged], atol=1e-6)


def test_mirror_set_up_counts_are_caught(wrapper_binary, tmp_path):
    # One idle edge more or fewer in the mirror moves the modulator and the dither by an edge.
    settings = WRAPPER_CASES["acquisition"]
    decisions = np.arange(40) % 2 == 0
    _, printed = run_wrapper(wrapper_binary, tmp_path, settings, decisions)
    idle = int(HAND_OVER.search(printed)[1])
    reference = LoopLogic({**settings, "idle_edges": idle}, 1)
    for wrong in (idle - 1, idle + 1):
        mirror = LoopLogic({**settings, "idle_edges": wrong}, 1)
        assert int(mirror.dtc[0]) != int(reference.dtc[0]) or int(mirror.m_raw[0]) != int(reference.m_raw[0])


@pytest.mark.parametrize("case", ["short_set_up", "no_set_up_edges", "refused_word", "idle_edges_given"])
def test_wrapper_reports_a_start_it_cannot_make(case, wrapper_binary, tmp_path):
    settings = dict(WRAPPER_CASES["acquisition"])
    pulses, extra = SETUP_PULSES, ()
    if case == "short_set_up":
        pulses = 12
    elif case == "no_set_up_edges":
        settings["setup_edges"] = 0
    elif case == "refused_word":
        settings["fcw"] = 10066330           # 19.2 x 2^19 rounded up, past the highest word taken
    else:
        extra = ("+idle_edges=3",)
    _, printed = run_wrapper(wrapper_binary, tmp_path, settings, np.arange(8) % 2 == 0, pulses, extra)
    errors = [line for line in printed.splitlines() if line.startswith("error:")]
    assert len(errors) >= 1, printed


def first_difference_of(expected, actual, names):
    differs = expected != actual
    if not differs.any():
        return None
    cycle = int(np.argmax(differs.any(axis=1)))
    columns = [names[index] for index in np.flatnonzero(differs[cycle])]
    return f"cycle {cycle}, {', '.join(columns)}: rtl {actual[cycle].tolist()} mirror {expected[cycle].tolist()}"


# PATHS
def test_cases_reach_every_path(rtl_traces):
    traces = np.concatenate(list(rtl_traces.values()))
    ratio, dtc, code, phi, integrator, gain = (column(traces, name) for name in
                                               ("ratio", "dtc", "code", "phi", "integrator", "gain"))
    assert ratio.min() <= 2 and ratio.max() >= 30
    assert dtc.max() == 255 and (column(rtl_traces["low_code"], "dtc")[MODULATOR_START:] < 5).all()
    assert code.min() == 0 and code.max() == 255
    assert phi.max() > 128 * ONE and phi.min() < -128 * ONE
    assert integrator.min() == 0 and integrator.max() == 2**40 - 1
    assert set(column(traces, "gear").tolist()) == {0, 1, 2, 3, 4}

    # the load waits for the decisions to alternate
    starts = {name: int(np.argmax(column(trace, "running"))) for name, trace in rtl_traces.items()}
    assert starts["random"] < 10 and starts["late_start_long_dtc"] == 40

    # gain estimate rises, falls and saturates in fine steps
    steps = np.diff(column(rtl_traces["fine_closed_loop"], "gain"))
    assert (steps > 0).any() and (steps < 0).any()
    assert column(rtl_traces["gain_at_top"], "gain").max() == 2**24 - 1

    # fine steps taken, left up and down and taken again, with every carry of S
    fine = np.concatenate([column(trace, "fine") for trace in rtl_traces.values()])
    assert np.count_nonzero(np.diff(fine) == 1) >= 4 and np.count_nonzero(np.diff(fine) == -1) >= 3
    sequence = rtl_traces["fine_sequence"]
    y_in_ratio = np.concatenate([[0], column(sequence, "y")[:-1]])
    fine_before = np.concatenate([[0], column(sequence, "fine")[:-1]]) == 1
    carry = (column(sequence, "ratio") - 17 - y_in_ratio + 16) % 32 - 16
    stepping = np.arange(len(sequence)) >= 2
    assert set(carry[fine_before].tolist()) == {-1, 0, 1}
    assert set(carry[~fine_before & stepping].tolist()) == {-1, 1}

    # both orders of the sigma-delta
    low = rtl_traces["low_code"]
    assert set(column(low, "code")[starts["low_code"] + 10:].tolist()) == {0, 1}
    high = rtl_traces["high_code"]
    assert set(column(high, "code")[starts["high_code"] + 10:].tolist()) == {254, 255}
    error1, error2 = column(traces, "error1"), column(traces, "error2")
    assert ((code > 2) & (code < 253) & (error1 != error2) & (error2 != 0)).any()


def test_m_is_the_modulator_error_from_reset(rtl_traces):
    table = all_cases()
    for name, trace in rtl_traces.items():
        frac = settings_of(table[name].settings)["fcw"] & (2**19 - 1)
        y_in_ratio = np.concatenate([[0], column(trace, "y")[:-1]])
        cycles = len(trace)
        error = np.cumsum(np.where(np.arange(cycles) >= MODULATOR_START, (y_in_ratio << 19) - frac, 0))
        assert np.array_equal(column(trace, "m"), error), name
        assert np.abs(column(trace, "m")).max() < 2 * 2**19


def test_ratio_resets_to_the_integer_part_and_aligns_in_whole_cycles(rtl_traces):
    trace = rtl_traces["random"]
    decisions = preset_cases()["random"].decisions
    ratio = column(trace, "ratio")
    assert ratio[0] == 16 and ratio[1] == 16
    start = int(np.argmax(column(trace, "running")))
    aligning = np.arange(2, start + 2)
    assert np.array_equal(ratio[aligning] - 16 - np.concatenate([[0], column(trace, "y")])[aligning],
                          np.where(decisions[aligning], 1, -1))


# CLAMP
def test_dtc_code_stays_under_five_and_a_half_cycles_of_the_gain(rtl_traces):
    # The delay asked stays under 5.06 cycles, because |M| < 2, so on the cases the clamp
    # never binds and only code 255 does.
    for name, trace in rtl_traces.items():
        gain = column(trace, "gain")
        limit = np.minimum((gain * 11) >> 17, 255)
        assert np.all(column(trace, "dtc")[1:] <= limit[:-1]), name


@pytest.mark.parametrize("model", [LoopLogic, LaneLogic])
def test_dtc_clamp_binds_past_five_and_a_half_cycles(model, monkeypatch):
    # OFFSET raised by two cycles puts the delay asked past 5.5 cycles at the top of the dither,
    # which only the mirror can show.
    monkeypatch.setattr(logic, "OFFSET", 4 << 19)
    gain = 40 << 16
    settings = {"fcw": word(16, 419430), "dtc_gain": gain, "hold_acq": 1}
    mirror = model(settings, 1) if model is LaneLogic else model(settings, 1)
    codes = []
    for decision in np.arange(3000) % 2 == 0:
        mirror.rise()
        mirror.fall(np.array([decision]) if model is LoopLogic else decision)
        codes.append(int(np.asarray(mirror.dtc).reshape(-1)[0]))
    assert max(codes) == (gain * 11) >> 17 == 220
    assert codes.count(220) > 10


# S SATURATION
def test_s_saturates_with_the_latch_stuck_late(rtl_traces):
    trace = rtl_traces["stuck_late"]
    s, phi, code = column(trace, "s"), column(trace, "phi"), column(trace, "code")
    assert s.min() == logic.S_MIN and np.count_nonzero(s == logic.S_MIN) > 15000
    assert np.all(np.diff(s[2:]) <= 0)
    assert phi[3:].max() < 0
    start = int(np.argmax(column(trace, "running")))
    assert np.all(code[start + 200:] == 255)


def test_s_wrapping_is_caught(rtl_traces, monkeypatch):
    monkeypatch.setattr(logic, "S_MIN", -(1 << 20))
    wrong = group_traces(stuck_cases(), model=LaneLogic)["stuck_late"]
    assert first_difference(rtl_traces["stuck_late"], wrong) is not None


# GAIN ESTIMATE IN FINE STEPS
def test_gain_estimate_moves_only_after_fine_steps(rtl_traces):
    for name, trace in rtl_traces.items():
        gain, fine, running = column(trace, "gain"), column(trace, "fine"), column(trace, "running")
        moved = np.flatnonzero(np.diff(gain) != 0) + 1
        assert np.all((fine[moved - 1] == 1) & (running[moved - 1] == 1)), name


def test_gain_estimate_holds_through_a_realign(rtl_traces):
    trace = rtl_traces["lms_realign"]
    gain, fine, running = column(trace, "gain"), column(trace, "fine"), column(trace, "running")
    assert np.ptp(gain[:REALIGN_AT]) > 0 and fine[REALIGN_AT - 1] == 1
    assert running[REALIGN_AT] == 0 and running[REALIGN_AT + 10] == 1
    back = REALIGN_AT + int(np.argmax(fine[REALIGN_AT + 1:])) + 1
    assert back > REALIGN_AT + 2000
    assert np.all(gain[REALIGN_AT:back + 1] == gain[REALIGN_AT])
    assert gain[REALIGN_AT] != settings_of(control_cases()["lms_realign"].settings)["dtc_gain"]


# FALLBACK AND ANTI-WINDUP
def test_fallback_past_8_cycles_and_no_windup(rtl_traces):
    trace = rtl_traces["fallback"]
    gear, phi, integrator = column(trace, "gear"), column(trace, "phi"), column(trace, "integrator")
    edge = int(np.argmax(column(trace, "fallback")))
    assert FORCED_FROM < edge < FORCED_FROM + 20
    assert gear[edge - 1] >= 2 and gear[edge] == 0
    assert abs(phi[edge]) > 8 * ONE and np.all(np.abs(phi[FORCED_FROM - 300:edge]) <= 8 * ONE)
    assert 0 < integrator[1:].min() and integrator.max() < 255 << 32
    clamped = np.flatnonzero((phi > 2**26 - 1) | (phi < -(2**26)))
    integrating = np.flatnonzero((np.abs(phi) > 64 * ONE) & (np.abs(phi) < 127 * ONE))
    assert clamped.size > 100 and integrating.size > 100
    assert np.all(integrator[clamped] == integrator[clamped - 1])
    assert np.all(integrator[integrating] != integrator[integrating - 1])


def test_fallback_at_16_cycles_is_caught(rtl_traces, monkeypatch):
    monkeypatch.setattr(logic, "FALLBACK_PHI", 16 * ONE)
    wrong = group_traces(preset_cases(), ["fallback"], model=LaneLogic)["fallback"]
    assert first_difference(rtl_traces["fallback"], wrong) is not None


# CONTROLS
def rows_of(trace, start, stop, name):
    return column(trace, name)[start:stop]


def test_loop_open_holds_the_loop_and_follows_the_integrator(rtl_traces):
    trace = rtl_traces["controls"]
    code, integrator, s = column(trace, "code"), column(trace, "integrator"), column(trace, "s")
    running, ratio, y = column(trace, "running"), column(trace, "ratio"), column(trace, "y")
    gear = column(trace, "gear")
    assert not running[1:101].any()
    assert np.all(ratio[2:101] == 16 + np.concatenate([[0], y])[2:101])
    assert np.all(s[1:101] == 0)
    assert code[50] == 100 and integrator[60] == (100 << 32) + (7 << 31) and code[60] == 103
    assert integrator[70] == 0 and code[70] == 0
    assert integrator[85] == 2**40 - 1 and code[85] == 255 and code[90] == 128
    # held with the loop open after running; the edge that opens it still takes its decision
    assert running[3899] and not running[3900:3930].any()
    assert np.all(s[3900:3930] == s[3900]) and np.all(integrator[3900:3930] == integrator[3900])
    assert np.all(gear[3900:3930] == 0)
    assert np.all(code[3901:3930] == integrator[3900] >> 32)


def test_controls_each_do_their_part(rtl_traces):
    trace = rtl_traces["controls"]
    fine, gear, s, running = (column(trace, name) for name in ("fine", "gear", "s", "running"))
    ratio, integrator, code = column(trace, "ratio"), column(trace, "integrator"), column(trace, "code")
    preset = (settings_of(CONTROL_SETTINGS)["pml_preset"] + 2) << 4
    # restage
    assert gear[2299] == 4 and fine[2299] and gear[2300] == 0 and not fine[2300]
    # clear_s
    assert s[2400] == preset and s[2399] != preset
    # integrator_add while running lands on the code at once
    assert integrator[2500] - integrator[2499] < -(1 << 32)
    # ratio override holds S and the loop, and the loop realigns after it
    assert np.all(ratio[2601:2651] == 16) and not running[2600:2650].any()
    assert np.all(s[2600:2650] == s[2600]) and running[2650:2700].any()
    # hold_acq holds the gear and its count
    restart = 2650 + int(np.argmax(running[2650:]))
    assert restart + 512 < 2900 + 512 < 3700
    assert np.all(gear[2900:3000] == 0) and gear[restart + 520] == 0 and gear[3000 + 520] == 1
    # realign drops running for the alignment only
    assert running[3699] and not running[3700] and running[3700:3720].any()
    # fine_enable refuses fine steps and S returns to whole cycles
    assert fine[6499] == 1 and not fine[6500:6600].any() and np.all(s[6500:6600] % 16 == 0)
    assert fine[6600:6800].any()
    # a load while running
    assert code[7500] == 90 and integrator[7500] == 90 << 32


# FAULTS
def late_ratio_modulator(monkeypatch):
    original = LoopLogic.rise

    def rise(self):
        current = self.y
        self.y = getattr(self, "held_y", current)
        original(self)
        self.y, self.held_y = current, current

    monkeypatch.setattr(LoopLogic, "rise", rise)


def late_dtc_register(monkeypatch):
    original = LoopLogic.fall

    def fall(self, decision):
        previous = self.dtc
        original(self, decision)
        self.dtc, self.held_dtc = getattr(self, "held_dtc", previous), self.dtc

    monkeypatch.setattr(LoopLogic, "fall", fall)


def early_lms_pairing(monkeypatch):
    original = LoopLogic.fall

    def fall(self, decision):
        if self.reset_count >= 1 and 0 < self.index < logic.BLOCK:
            self.m_sign = self.block_sign[self.index]
        original(self, decision)

    monkeypatch.setattr(LoopLogic, "fall", fall)


def early_return_to_whole_steps(monkeypatch):
    monkeypatch.setattr(logic, "RUN_LIMIT", logic.RUN_LIMIT - 1)


@pytest.mark.parametrize("fault", [late_ratio_modulator, late_dtc_register, early_lms_pairing,
                                   early_return_to_whole_steps])
def test_mirror_with_a_late_register_is_caught(fault, monkeypatch, rtl_traces):
    fault(monkeypatch)
    wrong = {}
    for group in (preset_cases, control_cases):
        wrong.update(group_traces(group()))
    assert any(first_difference(rtl_traces[name], wrong[name]) for name in wrong)


# MODULATOR
def test_m_counts_from_reset_over_long_runs():
    fractions = np.array([0, 1, 2**18, 2**19 - 1, 174763, 5243, 419430, 3])
    registers = (np.zeros(len(fractions), dtype=np.int64),) * 8
    outputs, errors = [], []
    for _ in range(20):
        y, m, registers = logic.modulator_block(registers, fractions, 1000)
        outputs.append(y)
        errors.append(m)
    y, m = np.vstack(outputs), np.vstack(errors)
    counted = np.vstack([np.zeros((1, len(fractions)), dtype=np.int64), np.cumsum((y << 19) - fractions, axis=0)[:-1]])
    assert np.array_equal(m, counted)
    assert y.min() >= -3 and y.max() <= 4 and np.abs(m).max() < 2**20
    assert np.all(np.abs(m[:, 0]) == 0) and np.abs(m[:, 2]).max() > 2**18


# DAC SIGMA-DELTA
def run_sigma_delta(levels):
    error1 = error2 = np.zeros(levels.shape[1], dtype=np.int64)
    codes = np.zeros(levels.shape, dtype=np.int64)
    for index, level in enumerate(levels):
        codes[index], error = logic.sigma_delta(level, error1, error2)
        assert np.all((error >= 0) & (error < 2**16))
        error1, error2 = error, error1
    return codes


def test_sigma_delta_is_second_order_inside_and_first_order_at_the_ends():
    inside = np.array([1.0, 1.5, 100.123, 127.999, 253.99]) * 2**16
    ends = np.array([0.0, 0.3, 0.9999, 254.0, 254.6, 255.0]) * 2**16
    levels = np.round(np.concatenate([inside, ends])).astype(np.int64)
    codes = run_sigma_delta(np.tile(levels, (4096, 1)))
    assert codes.min() == 0 and codes.max() == 255
    excess = (codes << 16) - levels
    once, twice = np.cumsum(excess, axis=0), np.cumsum(np.cumsum(excess, axis=0), axis=0)
    assert np.abs(twice[:, :len(inside)]).max() < 2**16
    assert np.abs(once[:, len(inside):]).max() < 2**16
    assert np.all(np.abs(codes - (levels >> 16)) <= 2)
    assert np.ptp(codes[:, 2]) >= 3


def test_sigma_delta_recovers_at_once_from_the_ends():
    segments = [255 * 2**16, round(200.3 * 2**16), 0, round(3.7 * 2**16)]
    path = np.repeat(segments, 1000)
    codes = run_sigma_delta(path[:, None])[:, 0]
    assert np.all(codes[:1000] == 255) and np.all(codes[2000:3000] == 0)
    excess = ((codes << 16) - path).reshape(4, 1000)
    assert np.abs(np.cumsum(excess, axis=1)).max() < 2 * 2**16


def test_sigma_delta_loses_under_a_code_a_change_of_order():
    # slow triangles across 254 and across 1, as the filter moves
    steps = np.arange(4000)
    triangle = np.abs((steps % 1000) - 500) / 500
    for low in (252.5 * 2**16, 0):
        path = np.round(low + 2.5 * 2**16 * triangle).astype(np.int64)
        codes = run_sigma_delta(path[:, None])[:, 0]
        changes = np.count_nonzero(np.diff((path >= 2**16) & (path < 254 * 2**16)))
        assert 4 <= changes <= 8
        assert np.abs(np.cumsum((codes << 16) - path)).max() < (changes + 2) * 2**16


# GAIN ESTIMATE
LMS_START = 24.0
LMS_TRUTH = np.array([LMS_START / 0.6, LMS_START / 1.4] * 4)         # delay per code 1/c +-40%
LMS_CHANNELS = np.repeat([word(16, 419430), word(19, 104858), word(14, 2**19 - 5243), word(17, 174763)], 2)


def lms_error(model=LoopLogic, cycles=30000, fine_steps=1):
    settings = {"fcw": LMS_CHANNELS, "hold_acq": 0, "dtc_gain": int(LMS_START * 2**16), "fine_steps": fine_steps,
                "kp_track_mantissa": 192, "kp_track_shift": 9, "ki_track_mantissa": 160, "ki_track_shift": 19}
    _, _, gains = closed_loop(settings, len(LMS_CHANNELS), cycles, true_gain=LMS_TRUTH, model=model)
    return gains / LMS_TRUTH - 1


def test_gain_estimate_settles_within_3_percent_from_40_percent_off():
    error = lms_error()
    assert np.all(np.abs(error[10]) > 0.25)
    assert np.abs(error[20000:]).max() < 0.03          # from 80 us at 250 MHz


def test_gain_estimate_holds_in_whole_steps():
    error = lms_error(cycles=6000, fine_steps=0)
    assert np.all(error == error[0])


def test_gain_estimate_with_the_opposite_sign_runs_away(monkeypatch):
    original = LoopLogic.fall

    def fall(self, decision):
        self.m_sign = -self.m_sign
        original(self, decision)

    monkeypatch.setattr(LoopLogic, "fall", fall)
    assert np.all(np.abs(lms_error(cycles=15000)[-1]) > 0.1)


# FINE STEPS
def test_fine_steps_shrink_the_phase_error_and_leave_on_a_jump():
    class Record(LoopLogic):
        def fall(self, decision):
            super().fall(decision)
            self.record = getattr(self, "record", []) + [(self.phi, self.fine)]

    settings = {**LOOP_SETTINGS, "dtc_gain": 40 << 16, "fine_steps": np.array([0, 1])}
    mirror, _, _ = closed_loop(settings, 2, 4400, true_gain=40, model=Record, jump_at=4000, jump=0.1)
    phi = np.array([phi for phi, _ in mirror.record])
    fine = np.array([fine for _, fine in mirror.record])
    whole_steps, fine_steps = phi[3000:4000].var(axis=0)
    assert whole_steps > 0.2 and fine_steps < whole_steps / 30
    assert not fine[:, 0].any() and fine[2100:4000, 1].all()
    # 17 edges after the jump, one more than when the DAC code landed half a period earlier
    assert fine[4000 + 16, 1] and not fine[4000 + 17:, 1].any()
