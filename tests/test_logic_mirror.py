import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import logic
from rhifrac.model.logic import LoopLogic

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("mash111.sv", "pml.sv", "pi_filter.sv", "loop_logic.sv")]
TESTBENCH = ROOT / "tests" / "rtl" / "loop_logic_trace.sv"
CYCLES = 4096
COLUMNS = ("ratio", "dtc", "code", "phi", "integrator", "s", "m", "gear", "band", "gate_en", "running")


def word(integer, numerator=0):
    return integer << 19 | numerator


def runs(rng, cycles, longest):
    """Runs of one sign with random lengths up to longest."""
    lengths = rng.integers(1, longest + 1, size=cycles)
    signs = np.arange(cycles) % 2 == 0
    return np.repeat(signs, lengths)[:cycles]


def biased(rng, cycles):
    """Random decisions whose mean drifts between 0.3 and 0.7."""
    bias = 0.5 + 0.2 * np.sin(np.arange(cycles) / 300)
    return rng.random(cycles) < bias


# CASES
# Each case is its own lane in one mirror, with its own settings.
def cases():
    rng = np.random.default_rng(7)
    alternating = np.arange(CYCLES) % 2 == 0
    return {
        "random": ({"hold_acq": 0}, rng.random(CYCLES) < 0.5),
        "alternating_near_zero": ({"fcw": word(19, 1), "hold_acq": 0}, alternating),
        "runs_near_one": ({"fcw": word(15, 2**19 - 1), "hold_acq": 0, "ki_shift": 4}, runs(rng, CYCLES, 700)),
        "integer_channel": ({"fcw": word(17), "hold_acq": 0, "pml_preset": 5}, biased(rng, CYCLES)),
        "long_dtc_step": ({"fcw": word(16, 262144), "dtc_gain": 2**19 - 1, "pml_preset": -128,
                           "kp_mantissa": 255, "kp_shift": 0, "hold_acq": 0}, rng.random(CYCLES) < 0.5),
        "zero_dtc_gain": ({"fcw": word(18, 174763), "dtc_gain": 0, "ki_mantissa": 255, "ki_shift": 0,
                           "kp_stage_shift": 3, "ki_stage_shift": 7, "hold_acq": 0}, runs(rng, CYCLES, 300)),
        "short_dtc_step": ({"fcw": word(14, 37), "dtc_gain": 1, "preset_code": 0, "band": 15,
                            "pml_preset": 127}, biased(rng, CYCLES)),
        "long_late_run": ({"fcw": word(16, 5243), "hold_acq": 0},
                          np.concatenate([np.zeros(1200, bool), runs(rng, CYCLES - 1200, 500)])),
        "ratio_wrap": ({"fcw": 2**24 - 1, "preset_code": 255, "kp_mantissa": 1, "kp_shift": 31,
                        "ki_mantissa": 1, "ki_shift": 31, "hold_acq": 0}, runs(rng, CYCLES, 40)),
    }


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
    if rows.shape != (len(decisions), len(COLUMNS) + 2):
        pytest.fail(f"trace holds {rows.shape}, expected {(len(decisions), len(COLUMNS) + 2)}")
    # ratio dtc code phi integrator s m gear band bias_en bias_fast gate_en running
    assert np.all(rows[:, 9] == 1) and np.all(rows[:, 10] == 0)
    return np.delete(rows, [9, 10], axis=1)


@pytest.fixture(scope="module")
def rtl_traces(trace_binary, tmp_path_factory):
    traces = {}
    for name, (case, decisions) in cases().items():
        folder = tmp_path_factory.mktemp(name)
        traces[name] = rtl_trace(trace_binary, folder, settings_of(case), decisions)
    return traces


# MIRROR TRACE
def mirror_traces(model=LoopLogic):
    table = cases()
    names = list(table)
    settings = {key: np.array([settings_of(table[name][0])[key] for name in names]) for key in logic.DEFAULTS}
    decisions = np.array([table[name][1] for name in names])
    mirror = model(settings, len(names))
    rows = np.zeros((len(names), CYCLES, len(COLUMNS)), dtype=np.int64)
    for cycle in range(CYCLES):
        mirror.rise()
        ratio = mirror.ratio(decisions[:, cycle])
        mirror.fall(decisions[:, cycle])
        rows[:, cycle] = np.column_stack([
            ratio, mirror.dtc, mirror.code, mirror.phi_raw, mirror.integrator_raw, mirror.s_acc, mirror.m_acc,
            mirror.gear, mirror.band, np.full(len(names), mirror.running), np.full(len(names), mirror.running),
        ])
    return dict(zip(names, rows))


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


# TESTS
@pytest.mark.parametrize("name", list(cases()))
def test_mirror_is_bit_true(name, rtl_traces, mirrored):
    difference = first_difference(rtl_traces[name], mirrored[name])
    assert difference is None, difference


def test_cases_reach_every_path(rtl_traces):
    traces = np.concatenate(list(rtl_traces.values()))
    ratio, dtc, code, phi, integrator, gear = (traces[:, COLUMNS.index(name)] for name in
                                               ("ratio", "dtc", "code", "phi", "integrator", "gear"))
    assert ratio.min() <= 2 and ratio.max() >= 30
    assert dtc.max() == 127 and (rtl_traces["long_dtc_step"][:, 1] == 1).any()
    assert code.min() == 0 and code.max() == 255
    assert phi.max() > 256 * 2**19 and phi.min() < -256 * 2**19
    assert integrator.min() == 0 and integrator.max() == 2**40 - 1
    assert set(gear.tolist()) == {0, 1, 2, 3, 4}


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


def late_code_register(monkeypatch):
    original = LoopLogic.fall

    def fall(self, decision):
        previous = self.filter_code
        original(self, decision)
        self.filter_code, self.held_code = getattr(self, "held_code", previous), self.filter_code

    monkeypatch.setattr(LoopLogic, "fall", fall)


@pytest.mark.parametrize("fault", [late_ratio_modulator, late_dtc_register, late_code_register])
def test_mirror_with_a_late_register_is_caught(fault, monkeypatch, rtl_traces):
    fault(monkeypatch)
    wrong = mirror_traces()
    assert any(first_difference(rtl_traces[name], wrong[name]) for name in rtl_traces)
