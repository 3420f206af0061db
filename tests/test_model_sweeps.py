from pathlib import Path

import pytest

from rhifrac.model import jitter, plant as plant_module, sweeps

CASE = Path(__file__).parent / "cases" / "model_plant.json"


@pytest.fixture(scope="module")
def plant():
    return plant_module.load(CASE)


def test_lock_check_passes_the_case(plant):
    lock = sweeps.lock_check(plant)
    assert lock.locked
    assert lock.slips == 0
    assert lock.error_ppm < 10


def test_swapped_latch_fails_on_slips(plant):
    # The loop holds its frequency on div's falling edge, so only the slips show the fault.
    lock = sweeps.lock_check(plant.replace(latch_sense=-1))
    assert not lock.locked
    assert lock.error_ppm < 10
    assert lock.slips > 500


def test_short_high_time_fails(plant):
    lock = sweeps.lock_check(plant.replace(div_high_cycles=2.0))
    assert not lock.locked


def choice(bandwidth, total):
    return sweeps.Choice(stage_shifts={}, gains=jitter.Gains(kp=0, ki=0), bandwidth_hz=bandwidth,
                         figures={"total": total}, sources={})


def test_best_takes_the_least_jitter_in_range_in_either_order():
    inside_low, inside_high, outside = choice(20e3, 4.0), choice(300e3, 3.0), choice(3e6, 1.0)
    assert sweeps.best([inside_low, inside_high, outside]) is inside_high
    assert sweeps.best([outside, inside_high, inside_low]) is inside_high
    with pytest.raises(ValueError):
        sweeps.best([outside])
