import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402

# MEAN OVER WHOLE CYCLES


def test_cycle_mean_of_a_sine_on_an_offset():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.5 + 0.1 * np.sin(2 * np.pi * 1e9 * time)
    edges = np.arange(1, 8) * 1e-9
    assert tuning.cycle_mean(time, value, edges) == pytest.approx(0.5, abs=1e-6)


def test_cycle_mean_of_a_duty_cycle():
    time = np.linspace(0, 4e-9, 40001)
    value = np.where((time % 1e-9) < 0.25e-9, 1.0, 0.0)
    assert tuning.cycle_mean(time, value, [0.0, 1e-9, 2e-9, 3e-9]) == pytest.approx(0.25, abs=1e-3)


def test_cycle_mean_needs_edges_inside_the_waveform():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        tuning.cycle_mean(time, time, [0.5e-9])
    with pytest.raises(ValueError):
        tuning.cycle_mean(time, time, [0.5e-9, 2e-9])


# NOISE BY BLOCK

NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise_n.xdac.nswitch0", "onoise_n.xdac.nswitch0_1overf", "onoise_n.xdac.nswitch0_id",
         "onoise_r.xdac.runit0", "onoise_r.xdac.runit0_1overf", "onoise_r.xdac.runit0_thermal",
         "onoise_r.xring.rheader", "onoise_r.xring.rheader_1overf", "onoise_r.xring.rheader_thermal",
         "onoise_n.xring.nmain1p_p", "onoise_n.xring.nmain1p_p_1overf"]


def table(dac_switch, dac_resistor, header, ring):
    frequency = np.array([1e3, 1e4, 1e5])
    row = lambda value: np.full(3, value)
    columns = [frequency, row(1.0), row(2.0),
               row(dac_switch), row(dac_switch), row(0.0),
               row(dac_resistor), row(0.0), row(dac_resistor),
               row(header), row(0.0), row(header),
               row(ring), row(ring)]
    return np.column_stack(columns)


def test_noise_groups_sum_in_power_and_skip_parts_and_totals():
    groups = tuning.noise_by_block(NAMES, table(3e-12, 4e-12, 7e-12, 9e-9), {"dac": "xdac.", "header": "xring.rheader"})
    assert groups["dac"] == pytest.approx(np.full(3, 5e-12))
    assert groups["header"] == pytest.approx(np.full(3, 7e-12))


def test_noise_group_with_no_device_fails():
    with pytest.raises(ValueError, match="xbias"):
        tuning.noise_by_block(NAMES, table(1e-12, 1e-12, 1e-12, 1e-12), {"bias": "xbias."})


def test_noise_table_that_does_not_match_its_names_fails():
    with pytest.raises(ValueError):
        tuning.noise_by_block(NAMES[:-1], table(1e-12, 1e-12, 1e-12, 1e-12), {"dac": "xdac."})
    garbled = table(1e-12, 1e-12, 1e-12, 1e-12)
    garbled[1, 3] = np.nan
    with pytest.raises(ValueError):
        tuning.noise_by_block(NAMES, garbled, {"dac": "xdac."})


def test_spot_interpolates_against_log_frequency():
    frequency = np.array([1e3, 1e4, 1e5])
    density = np.array([3e-12, 2e-12, 1e-12])
    assert tuning.spot(frequency, density, 1e4) == pytest.approx(2e-12)
    assert tuning.spot(frequency, density, np.sqrt(1e4 * 1e5)) == pytest.approx(1.5e-12)
    with pytest.raises(ValueError):
        tuning.spot(frequency, density, 1e6)
    with pytest.raises(ValueError):
        tuning.spot(frequency[::-1], density, 1e4)


# DAC OVER EVERY CODE


def test_code_currents_add_the_bits():
    bits = [1e-7] + [1e-7 + 5e-5 * (1 << bit) for bit in range(8)]
    currents = tuning.code_currents(bits)
    assert currents[0] == pytest.approx(1e-7)
    assert currents[5] == pytest.approx(1e-7 + 5 * 5e-5)
    assert currents[255] == pytest.approx(1e-7 + 255 * 5e-5)
    with pytest.raises(ValueError):
        tuning.code_currents(bits[:-1])


def test_straight_dac_has_no_dnl():
    step, dnl, monotonic = tuning.dac_figures(2e-6 + 5e-5 * np.arange(256))
    assert step == pytest.approx(5e-5)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert monotonic


def test_weak_top_bit_reads_as_a_step_back():
    # bit 7 at 126.5 units: code 127 to 128 falls by half a step
    bits = [0.0] + [float(1 << bit) for bit in range(7)] + [126.5]
    step, dnl, monotonic = tuning.dac_figures(tuning.code_currents(bits))
    assert not monotonic
    assert dnl == pytest.approx(0.5 / step + 1)


def test_strong_top_bit_is_monotonic_with_its_dnl():
    bits = [0.0] + [float(1 << bit) for bit in range(7)] + [128.5]
    step, dnl, monotonic = tuning.dac_figures(tuning.code_currents(bits))
    assert monotonic
    assert step == pytest.approx(255.5 / 255)
    assert dnl == pytest.approx(1.5 / step - 1, rel=0.01)


def test_dac_that_does_not_rise_fails():
    with pytest.raises(ValueError):
        tuning.dac_figures(-np.arange(256.0))
    with pytest.raises(ValueError):
        tuning.dac_figures(np.arange(255.0))
