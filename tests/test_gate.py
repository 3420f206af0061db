import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gate  # noqa: E402
from rhifrac import sim  # noqa: E402

# PULSE COUNT


def square(frequency, stop=10e-9, high_from=0.0, high_until=None):
    time = np.linspace(0, stop, 200001)
    value = np.where((time * frequency) % 1 < 0.5, 0.7, 0.0)
    value[time < high_from] = 0.0
    if high_until is not None:
        value[time > high_until] = 0.0
    return time, value


def test_pulses_of_a_known_clock():
    time, value = square(1e9)
    assert gate.pulses_in(time, value, 0.35, 2.05e-9, 6.05e-9) == 4
    time, value = square(2e9)
    assert gate.pulses_in(time, value, 0.35, 2.05e-9, 6.05e-9) == 8


def test_a_stopped_clock_has_no_pulse_and_falls_are_not_counted():
    time, value = square(1e9, high_until=3.2e-9)
    assert gate.pulses_in(time, value, 0.35, 3.4e-9, 9e-9) == 0
    # the stop at 3.2 ns is a fall inside the window, not a pulse
    assert gate.pulses_in(time, value, 0.35, 3.1e-9, 9e-9) == 0


def test_a_runt_under_the_level_is_not_a_pulse():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 1.05e-9), 0.2, 0.0)
    assert gate.pulses_in(time, value, 0.35, 0.5e-9, 3e-9) == 0


def test_pulse_window_must_lie_inside_the_waveform():
    time, value = square(1e9)
    with pytest.raises(ValueError):
        gate.pulses_in(time, value, 0.35, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        gate.pulses_in(time, value, 0.35, 6e-9, 5e-9)
    value[100] = np.nan
    with pytest.raises(ValueError):
        gate.pulses_in(time, value, 0.35, 2e-9, 6e-9)


# MISMATCH COPIES

NETLIST = """* cells
.subckt other a b
Nother a b vss vss nmos_lvt nfin=1 l=21n
.ends other
.subckt clkgate a b vdd vss
Nfirst b a vss vss nmos_lvt nfin=2 l=21n $ sized
Nsecond b a vdd vdd pmos_lvt nfin=1 l=21n
Cw_b b vss 1f
.ends clkgate
"""


def test_every_device_takes_its_own_shift_in_a_renamed_copy():
    copy = gate.with_mismatch(NETLIST, "clkgate", "clkgate_seed3", {"Nfirst": 0.012, "Nsecond": -0.007})
    lines = copy.splitlines()
    assert lines[0].split()[:2] == [".subckt", "clkgate_seed3"]
    assert lines[-1].split() == [".ends", "clkgate_seed3"]
    first = next(line for line in lines if line.startswith("Nfirst"))
    second = next(line for line in lines if line.startswith("Nsecond"))
    assert "delvtrand=0.012 " in first and first.index("delvtrand") < first.index("$")
    assert "delvtrand=-0.007" in second
    assert "Nother" not in copy and "delvtrand" not in next(line for line in lines if line.startswith("Cw_b"))


def test_device_names_of_the_gate():
    assert gate.devices(NETLIST, "clkgate") == ["Nfirst", "Nsecond"]


def test_a_device_without_a_shift_or_a_shift_without_a_device_fails():
    with pytest.raises(sim.SimulationError):
        gate.with_mismatch(NETLIST, "clkgate", "copy", {"Nfirst": 0.01})
    with pytest.raises(sim.SimulationError):
        gate.with_mismatch(NETLIST, "clkgate", "copy", {"Nfirst": 0.01, "Nsecond": 0.0, "Nthird": 0.0})


def test_a_missing_gate_fails():
    with pytest.raises(sim.SimulationError):
        gate.with_mismatch(NETLIST, "nokit_gate", "copy", {})
    with pytest.raises(sim.SimulationError):
        gate.devices(NETLIST.replace("Nfirst", "*").replace("Nsecond", "*"), "clkgate")
