import numpy as np
import pytest
from scipy import signal

from rhifrac.model import jitter, loop, settings as settings_module
from rhifrac.model.logic import LoopLogic


# INTEGRATION

def test_white_floor_integral():
    frequency = jitter.frequency_grid()
    density = np.full(frequency.size, 1e-10)
    expected = np.sqrt(1e-10 * (100e6 - 10e3)) / (2 * np.pi * 4.2e9) * 1e12
    assert jitter.jitter_ps(frequency, density) == pytest.approx(expected, rel=2e-3)
    assert abs(jitter.jitter_ps(frequency, 2 * density) - expected) > 0.1 * expected


def test_slope_integral():
    # 1/f^2 from 10 kHz to 100 MHz integrates to A (1/f1 - 1/f2).
    frequency = jitter.frequency_grid()
    density = 1e-3 / frequency**2
    expected = np.sqrt(1e-3 * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * 4.2e9) * 1e12
    assert jitter.jitter_ps(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_garbled_density():
    frequency = jitter.frequency_grid()
    density = np.full(frequency.size, 1e-10)
    density[5] = np.nan
    with pytest.raises(ValueError):
        jitter.jitter_ps(frequency, density)
    with pytest.raises(ValueError):
        jitter.jitter_ps(frequency, -np.abs(density))
    with pytest.raises(ValueError):
        jitter.jitter_ps(frequency[::-1], np.full(frequency.size, 1e-10))


def test_sources_add_as_squares():
    frequency = jitter.frequency_grid()
    figures = jitter.jitter_by_source(frequency, {"a": np.full(frequency.size, 1e-10),
                                                  "b": np.full(frequency.size, 3e-10)})
    assert figures["total"] == pytest.approx(2 * figures["a"])


# QUANTIZER

def test_gaussian_quantizer():
    x = np.random.default_rng(1).normal(0, 0.66, 200000)
    found = jitter.quantizer(x, x > 0)
    gain = np.sqrt(2 / np.pi) / 0.66
    assert found.gain == pytest.approx(gain, rel=0.01)
    assert found.regression_gain == pytest.approx(gain, rel=0.01)
    assert found.floor == pytest.approx((1 - 2 / np.pi) / gain**2, rel=0.02)
    # without the 1/K^2 the floor is 1.7 dB off
    assert abs(10 * np.log10(found.decision_noise / found.floor)) > 1


def test_quantizer_refuses_a_still_input():
    with pytest.raises(ValueError):
        jitter.quantizer(np.zeros(1000), np.ones(1000, dtype=bool))
    with pytest.raises(ValueError):
        jitter.quantizer(np.ones(10), np.ones(10, dtype=bool))


# LOOP TRANSFERS

def test_bandwidth_of_a_first_order_response():
    frequency = jitter.frequency_grid(1e3, 1e8)
    response = 1 / (1 + 1j * frequency / 123e3)
    assert jitter.bandwidth(frequency, response) == pytest.approx(123e3, rel=0.01)


def test_acquisition_gear_is_stable_and_near_5_mhz(plant):
    gains = jitter.Gains(kp=12 * 1.8e6 / plant.k_dco_hz_per_lsb, ki=0.25 * 1.8e6 / plant.k_dco_hz_per_lsb)
    assert jitter.stable(gains, plant.k_dco_hz_per_lsb, 0.62)
    frequency = jitter.frequency_grid(1e4, 1.2e8)
    closed, high_pass, _ = jitter.transfers(frequency, gains, plant.k_dco_hz_per_lsb, 0.62)
    assert 3e6 < jitter.bandwidth(frequency, closed) < 7e6
    assert np.allclose(closed + high_pass, 1)
    assert not jitter.stable(jitter.Gains(kp=400, ki=0.25), plant.k_dco_hz_per_lsb, 0.62)


# AGAINST THE TIME STEP

def _acquisition_run(plant, noise_cycles, cycles=2**15):
    fcw = round(16.437 * 2**19)
    lanes = 2
    values = settings_module.loop_settings(plant, np.full(lanes, fcw), hold_acquisition=True)
    rng = np.random.default_rng(7)
    noise = np.zeros((cycles, lanes))
    noise[:, 1] = noise_cycles * rng.standard_normal(cycles)
    record = loop.simulate(plant, LoopLogic(values, lanes), np.full(lanes, fcw), cycles, phase_noise=noise,
                           record=("phase", "phi", "latch_input", "decision"))
    return values, record


@pytest.fixture(scope="module")
def acquisition(plant):
    return _acquisition_run(plant, 0.1)


def _welch(record, settle=4096):
    frequency, density = signal.welch(record[settle:], fs=250e6, nperseg=4096, detrend="linear")
    return frequency[1:], density[1:] * (2 * np.pi) ** 2


def test_floor_at_frac_0437_matches_the_time_step(plant, acquisition):
    values, record = acquisition
    found = jitter.quantizer(record["latch_input"][4096:, 0], record["decision"][4096:, 0])
    gains = settings_module.gains(values, gear=0)
    frequency, measured = _welch(record["phase"][:, 0])
    closed, _, _ = jitter.transfers(frequency, gains, plant.k_dco_hz_per_lsb, found.gain)
    band = (frequency > 100e3) & (frequency < 100e6)
    time_step = measured[band].sum()
    transfer = (np.abs(closed[band]) ** 2 * found.floor_density).sum()
    assert 10 * np.log10(transfer / time_step) == pytest.approx(0, abs=1)
    without_gain = transfer * found.gain**2
    assert abs(10 * np.log10(without_gain / time_step)) > 1


def test_injected_noise_follows_one_minus_h(plant, acquisition):
    values, record = acquisition
    found = jitter.quantizer(record["latch_input"][4096:, 1], record["decision"][4096:, 1])
    gains = settings_module.gains(values, gear=0)
    frequency, quiet = _welch(record["phase"][:, 0])
    _, noisy = _welch(record["phase"][:, 1])
    _, high_pass, _ = jitter.transfers(frequency, gains, plant.k_dco_hz_per_lsb, found.gain)
    # 0.1 cycle rms a period is a random walk of phase
    free = (2 * np.pi * 0.1) ** 2 * 2 / 250e6 / np.abs(2 * np.sin(np.pi * frequency / 250e6)) ** 2
    band = (frequency > 100e3) & (frequency < 100e6)
    predicted = (np.abs(high_pass[band]) ** 2 * free[band]).sum()
    measured = (noisy[band] - quiet[band]).sum()
    assert 10 * np.log10(predicted / measured) == pytest.approx(0, abs=1)
