import numpy as np
import pytest

from rhifrac.model import jitter, sweeps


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
