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
CYCLES = 6144
COLUMNS = ("ratio", "dtc", "code", "phi", "integrator", "s", "m", "gear", "band", "running", "gain", "y",
           "error1", "error2", "fine")
MODULATOR_START = 3          # first rising edge whose ratio carries a modulator output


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


# CLOSED LOOP
def closed_loop(settings, lanes, cycles, true_gain, lead=0.3, noise=0.02, seed=3, model=LoopLogic,
                jump_at=None, jump=0.0):
    """Mirror in a reference-rate loop with an ideal oscillator, DTC and latch.

    true_gain is the DTC's real gain in codes per oscillator cycle. lead is the oscillator's
    phase ahead of the divider's count at the undelayed reference edge, in cycles. The ring
    runs 12 codes below its lock code at 1.8 MHz per LSB, and from edge jump_at on faster
    by jump cycles a reference period. Returns the mirror and the decisions and gain
    estimates of every edge.
    """
    rng = np.random.default_rng(seed)
    mirror = model(settings, lanes)
    frequency = mirror.settings["fcw"] / 2**19
    per_code = 1.8e6 / 250e6
    free = frequency - 12 * per_code
    lead = np.full(lanes, lead)
    decisions = np.zeros((cycles, lanes), dtype=bool)
    gains = np.zeros((cycles, lanes))
    for cycle in range(cycles):
        mirror.rise()
        latch = lead + mirror.dtc / true_gain + noise * rng.standard_normal(lanes)
        decision = latch > 0
        ratio = mirror.ratio(decision)
        mirror.fall(decision)
        lead += free + per_code * (mirror.code - 128) - ratio
        if jump_at is not None and cycle >= jump_at:
            lead += jump
        decisions[cycle], gains[cycle] = decision, mirror.gain
    return mirror, decisions, gains


# CASES
# Each case is its own lane in one mirror, with its own settings.
def cases():
    rng = np.random.default_rng(7)
    alternating = np.arange(CYCLES) % 2 == 0
    table = {
        "random": ({"hold_acq": 0}, rng.random(CYCLES) < 0.5),
        "alternating_near_zero": ({"fcw": word(19, 1), "hold_acq": 0, "dither_seed": 1}, alternating),
        "runs_near_one": ({"fcw": word(15, 2**19 - 1), "hold_acq": 0, "ki_shift": 4, "lms_shift": 3,
                           "lms_final_shift": 4},
                          runs(rng, CYCLES, 700)),
        "integer_channel": ({"fcw": word(17), "hold_acq": 0, "pml_preset": 5, "kp_track_shift": 4,
                             "ki_track_mantissa": 255, "ki_track_shift": 14}, biased(rng, CYCLES)),
        "late_start_long_dtc": ({"fcw": word(16, 262144), "dtc_gain": 110 << 16, "pml_preset": -128,
                                 "kp_mantissa": 255, "kp_shift": 0, "hold_acq": 0, "dither_seed": 0xFFFFFFFF},
                                np.concatenate([np.ones(40, bool), [False], rng.random(CYCLES - 41) < 0.5])),
        "gain_at_top": ({"fcw": word(18, 174763), "dtc_gain": 2**24 - 3, "lms_shift": 1, "lms_final_shift": 0,
                         "ki_mantissa": 255,
                         "ki_shift": 0, "kp_stage_shift": 3, "ki_stage_shift": 7, "hold_acq": 0},
                        runs(rng, CYCLES, 300, first=False)),
        "low_code": ({"fcw": word(14, 37), "dtc_gain": 1 << 16, "preset_code": 0, "band": 15, "pml_preset": -3,
                      "kp_mantissa": 205, "kp_shift": 10, "ki_mantissa": 0, "hold_acq": 1},
                     alternating),
        "high_code": ({"fcw": word(15, 300001), "preset_code": 255, "pml_preset": 3, "kp_mantissa": 205,
                       "kp_shift": 10, "ki_mantissa": 0, "hold_acq": 1}, alternating),
        "long_late_run": ({"fcw": word(16, 5243), "hold_acq": 0, "lms_shift": 0, "lms_final_shift": 31},
                          np.concatenate([np.zeros(1200, bool), runs(rng, CYCLES - 1200, 500)])),
        "ratio_wrap": ({"fcw": 2**24 - 1, "preset_code": 255, "kp_mantissa": 1, "kp_shift": 31,
                        "ki_mantissa": 1, "ki_shift": 31, "hold_acq": 0, "dither_seed": 12345}, runs(rng, CYCLES, 40)),
    }
    loop_settings = {"fcw": word(16, 419430), "hold_acq": 0, "dtc_gain": 24 << 16,
                     "kp_track_mantissa": 192, "kp_track_shift": 9, "ki_track_mantissa": 160, "ki_track_shift": 19}
    _, decisions, _ = closed_loop(loop_settings, 1, CYCLES, true_gain=40)
    table["closed_loop"] = (loop_settings, decisions[:, 0])

    # fine steps from the tracking gear, left on a frequency jump and taken again
    fine_settings = {**loop_settings, "dtc_gain": 40 << 16, "fine_steps": 1}
    _, decisions, _ = closed_loop(fine_settings, 1, CYCLES, true_gain=40, jump_at=4000, jump=0.1)
    table["fine_closed_loop"] = (fine_settings, decisions[:, 0])

    # fine steps across whole cycles both ways, left by runs up and down
    wander = runs(rng, 1300, 9)
    table["fine_sequence"] = ({"fcw": word(17, 99999), "hold_acq": 0, "fine_steps": 1, "dither_seed": 77},
                              np.concatenate([alternating[:2600], np.ones(20, bool), alternating[:2080], wander,
                                              np.zeros(17, bool), alternating[:CYCLES - 6017]]))
    return table


def settings_of(case):
    return {**logic.DEFAULTS, **case}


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


def rtl_trace(binary, folder, settings, decisions):
    case = folder / "case.txt"
    trace = folder / "trace.txt"
    lines = [f"{name} {value}" for name, value in settings.items()]
    lines += [f"cycles {len(decisions)}", *("1" if decision else "0" for decision in decisions)]
    case.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(binary), f"+input={case}", f"+output={trace}"],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"trace run failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    rows = np.loadtxt(trace, dtype=np.int64, ndmin=2)
    if rows.shape != (len(decisions), len(COLUMNS) + 3):
        pytest.fail(f"trace holds {rows.shape}, expected {(len(decisions), len(COLUMNS) + 3)}")
    bias_en, bias_fast, gate_en = rows[:, -3:].T
    assert np.all(bias_en == 1) and np.all(bias_fast == 0)
    assert np.array_equal(gate_en, rows[:, COLUMNS.index("running")])
    return rows[:, :len(COLUMNS)]


@pytest.fixture(scope="module")
def rtl_traces(trace_binary, tmp_path_factory):
    traces = {}
    for name, (case, decisions) in cases().items():
        folder = tmp_path_factory.mktemp(name)
        traces[name] = rtl_trace(trace_binary, folder, settings_of(case), decisions)
    return traces


# MIRROR TRACE
def mirror_traces(names=None, model=LoopLogic):
    table = cases()
    names = list(table) if names is None else names
    settings = {key: np.array([settings_of(table[name][0])[key] for name in names]) for key in logic.DEFAULTS}
    decisions = np.array([table[name][1] for name in names])
    return dict(zip(names, traces(model, settings, decisions)))


def traces(model, settings, decisions):
    """Trace rows of every lane of a mirror driven by decisions of shape (lanes, cycles)."""
    lanes, cycles = decisions.shape
    mirror = model(settings, lanes)
    rows = np.zeros((lanes, cycles, len(COLUMNS)), dtype=np.int64)
    for cycle in range(cycles):
        mirror.rise()
        ratio = mirror.ratio(decisions[:, cycle])
        mirror.fall(decisions[:, cycle])
        rows[:, cycle] = np.column_stack([
            ratio, mirror.dtc, mirror.code, mirror.phi_raw, mirror.integrator_raw, mirror.s_raw, mirror.m_raw,
            mirror.gear, mirror.band, mirror.running, np.round(mirror.gain * 2**16), mirror.y,
            mirror.error1, mirror.error2, mirror.fine,
        ])
    return rows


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


# BIT-TRUE
@pytest.mark.parametrize("name", list(cases()))
def test_mirror_is_bit_true(name, rtl_traces, mirrored):
    difference = first_difference(rtl_traces[name], mirrored[name])
    assert difference is None, difference


@pytest.mark.parametrize("name", ["random", "closed_loop", "low_code"])
def test_mirror_of_one_lane_is_bit_true(name, rtl_traces):
    difference = first_difference(rtl_traces[name], mirror_traces([name])[name])
    assert difference is None, difference


@pytest.mark.parametrize("name", list(cases()))
def test_lane_mirror_is_bit_true(name, rtl_traces):
    difference = first_difference(rtl_traces[name], mirror_traces([name], model=LaneLogic)[name])
    assert difference is None, difference


def test_lane_mirror_follows_the_array_mirror_over_long_runs():
    # Once the gain estimate takes its last step, the array mirror leaves out the wrap of S,
    # the top of the gain, the limits of phi and the top DTC code where they cannot be
    # reached, which the lane mirror checks on every edge.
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
        lane = {key: value[index] for key, value in settings.items()}
        lane_rows = traces(LaneLogic, lane, decisions[:, index][None])[0]
        difference = first_difference(array_rows[index], lane_rows)
        assert difference is None, f"lane {index}: {difference}"

    # fine steps left and taken again inside the plain blocks
    fine = column(array_rows[0], "fine")[13000:]
    assert np.count_nonzero(np.diff(fine) == -1) >= 1 and np.count_nonzero(np.diff(fine) == 1) >= 1


def test_cases_reach_every_path(rtl_traces):
    traces = np.concatenate(list(rtl_traces.values()))
    ratio, dtc, code, phi, integrator, gain = (column(traces, name) for name in
                                               ("ratio", "dtc", "code", "phi", "integrator", "gain"))
    assert ratio.min() <= 2 and ratio.max() >= 30
    assert dtc.max() == 255 and (column(rtl_traces["low_code"], "dtc")[MODULATOR_START:] < 5).all()
    assert code.min() == 0 and code.max() == 255
    assert phi.max() > 128 * 2**19 and phi.min() < -128 * 2**19
    assert integrator.min() == 0 and integrator.max() == 2**40 - 1
    assert set(column(traces, "gear").tolist()) == {0, 1, 2, 3, 4}

    # the load waits for the decisions to alternate
    starts = {name: int(np.argmax(column(trace, "running"))) for name, trace in rtl_traces.items()}
    assert starts["random"] < 10 and starts["late_start_long_dtc"] == 40

    # gain estimate rises, falls, holds and saturates
    steps = np.diff(column(rtl_traces["random"], "gain")[starts["random"]:])
    assert (steps > 0).any() and (steps < 0).any()
    assert np.all(column(rtl_traces["integer_channel"], "gain") == settings_of(cases()["integer_channel"][0])["dtc_gain"])
    assert column(rtl_traces["gain_at_top"], "gain").max() == 2**24 - 1

    # fine steps taken, left up and down and taken again, with every carry of S
    fine = np.concatenate([column(trace, "fine") for trace in rtl_traces.values()])
    assert np.count_nonzero(np.diff(fine) == 1) >= 4 and np.count_nonzero(np.diff(fine) == -1) >= 3
    sequence = rtl_traces["fine_sequence"]
    y_in_ratio = np.concatenate([[0], column(sequence, "y")[:-1]])
    fine_before = np.concatenate([[0], column(sequence, "fine")[:-1]]) == 1
    carry = (column(sequence, "ratio") - 17 - y_in_ratio + 16) % 32 - 16
    assert set(carry[fine_before].tolist()) == {-1, 0, 1} and set(carry[~fine_before].tolist()) == {-1, 1}

    # both orders of the sigma-delta
    low = rtl_traces["low_code"]
    assert set(column(low, "code")[starts["low_code"] + 10:].tolist()) == {0, 1}
    high = rtl_traces["high_code"]
    assert set(column(high, "code")[starts["high_code"] + 10:].tolist()) == {254, 255}
    error1, error2 = column(traces, "error1"), column(traces, "error2")
    assert ((code > 2) & (code < 253) & (error1 != error2) & (error2 != 0)).any()


def test_m_is_the_modulator_error_from_reset(rtl_traces):
    table = cases()
    for name, trace in rtl_traces.items():
        frac = settings_of(table[name][0])["fcw"] & (2**19 - 1)
        y_in_ratio = np.concatenate([[0], column(trace, "y")[:-1]])
        error = np.cumsum(np.where(np.arange(CYCLES) >= MODULATOR_START, (y_in_ratio << 19) - frac, 0))
        assert np.array_equal(column(trace, "m"), error), name
        assert np.abs(column(trace, "m")).max() < 2 * 2**19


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
        if self.reset_count >= 2 and 0 < self.index < logic.BLOCK:
            self.m_sign = self.block_sign[self.index]
        original(self, decision)

    monkeypatch.setattr(LoopLogic, "fall", fall)


def early_return_to_whole_steps(monkeypatch):
    monkeypatch.setattr(logic, "RUN_LIMIT", logic.RUN_LIMIT - 1)


@pytest.mark.parametrize("fault", [late_ratio_modulator, late_dtc_register, early_lms_pairing,
                                   early_return_to_whole_steps])
def test_mirror_with_a_late_register_is_caught(fault, monkeypatch, rtl_traces):
    fault(monkeypatch)
    wrong = mirror_traces()
    assert any(first_difference(rtl_traces[name], wrong[name]) for name in rtl_traces)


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


def lms_error(model=LoopLogic, cycles=30000):
    settings = {"fcw": LMS_CHANNELS, "hold_acq": 0, "dtc_gain": int(LMS_START * 2**16)}
    _, _, gains = closed_loop(settings, len(LMS_CHANNELS), cycles, true_gain=LMS_TRUTH, model=model)
    return gains / LMS_TRUTH - 1


def test_gain_estimate_settles_within_3_percent_from_40_percent_off():
    error = lms_error()
    assert np.all(np.abs(error[10]) > 0.25)
    assert np.abs(error[15000:]).max() < 0.03          # from 60 us at 250 MHz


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

    settings = {"fcw": word(16, 419430), "hold_acq": 0, "dtc_gain": 40 << 16, "fine_steps": np.array([0, 1]),
                "kp_track_mantissa": 192, "kp_track_shift": 9, "ki_track_mantissa": 160, "ki_track_shift": 19}
    mirror, _, _ = closed_loop(settings, 2, 4400, true_gain=40, model=Record, jump_at=4000, jump=0.1)
    phi = np.array([phi for phi, _ in mirror.record])
    fine = np.array([fine for _, fine in mirror.record])
    whole_steps, fine_steps = phi[3000:4000].var(axis=0)
    assert whole_steps > 0.2 and fine_steps < whole_steps / 30
    assert not fine[:, 0].any() and fine[2100:4000, 1].all()
    assert not fine[4000 + 16:, 1].any()
