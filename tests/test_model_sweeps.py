from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import jitter, plant as plant_module, sweeps

CASE = Path(__file__).parent / "cases" / "model_plant.json"


@pytest.fixture(scope="module")
def plant():
    return eight_bit(plant_module.load(CASE))


def eight_bit(plant):
    """The case's DTC stretched to 256 codes over 5.5 periods at 3.6 GHz, its INL kept in shape."""
    delay = plant.dtc_delay_s
    line = np.linspace(delay[0], delay[-1], delay.size)
    shape = np.interp(np.linspace(0, 1, 256), np.linspace(0, 1, delay.size), (delay - line) / (delay[-1] - delay[0]))
    span = 5.5 / 3.6e9
    return plant.replace(dtc_delay_s=delay[0] + span * (np.linspace(0, 1, 256) + shape))


def test_lock_check_passes_the_case(plant):
    lock = sweeps.lock_check(plant)
    assert lock.locked
    assert lock.slips == 0
    assert lock.error_ppm < 10


def test_swapped_latch_fails_on_slips_and_frequency(plant):
    lock = sweeps.lock_check(plant.replace(latch_sense=-1))
    assert not lock.locked
    assert lock.error_ppm > 1000
    assert lock.slips > 500
    assert lock.jitter_ps > 1000


def test_short_high_time_fails(plant):
    lock = sweeps.lock_check(plant.replace(div_high_cycles=2.0))
    assert not lock.locked


def choice(bandwidth, total):
    return sweeps.Choice(tracking={}, gains=jitter.Gains(kp=0, ki=0), bandwidth_hz=bandwidth,
                         figures={"total": total}, sources={})


def test_best_takes_the_least_jitter_in_range_in_either_order():
    inside_low, inside_high, outside = choice(20e3, 4.0), choice(300e3, 3.0), choice(3e6, 1.0)
    assert sweeps.best([inside_low, inside_high, outside]) is inside_high
    assert sweeps.best([outside, inside_high, inside_low]) is inside_high
    with pytest.raises(ValueError):
        sweeps.best([outside])


def test_fine_steps_scale_the_pml_gain():
    quantizer = jitter.Quantizer(sigma=0.05, gain=16.0, regression_gain=16.0, decision_noise=0.4, floor=0.4 / 256)
    whole = sweeps.Floor(step="whole", quantizer=quantizer, phi_error=(), code_error=(), slips=0, fine_share=0.0)
    fine = sweeps.Floor(step="fine", quantizer=quantizer, phi_error=(), code_error=(), slips=0, fine_share=1.0)
    half = sweeps.Floor(step="fine", quantizer=quantizer, phi_error=(), code_error=(), slips=0, fine_share=0.5)
    assert whole.pml_gain == 16.0
    assert fine.pml_gain == 1.0
    assert half.pml_gain == pytest.approx(16 * (0.5 + 0.5 / 16))
