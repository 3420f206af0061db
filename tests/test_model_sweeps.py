import json
from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import jitter, settings as settings_module, spur, sweeps
from rhifrac.model.logic import LaneLogic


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
    assert lock.phase_rms_ps > 1000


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


# KEPT SPUR CHANNELS

CASES = Path(__file__).parent / "cases"
SPUR_LIMIT = -35                 # the specification's spur row, dBc


def kept(name):
    case = json.loads((CASES / name).read_text())
    channel = spur.Channel(case["base"], case["integer"], case["offset_words"], case["fcw"])
    return case, channel


@pytest.mark.parametrize("name", ["spur_half_2words.json", "spur_integer_2words.json"])
def test_kept_channel_is_in_the_sweep_and_its_bins(name):
    case, channel = kept(name)
    assert channel in spur.channels()
    positions = dict(spur.line_bins(case["fcw"], case["cycles"]))
    bin_hz = 250e6 / case["cycles"]
    assert positions[1 if channel.base == "integer" else 2] * bin_hz == pytest.approx(case["line_hz"])
    if "off_grid_hz" in case:
        assert round(case["off_grid_hz"] / bin_hz) not in positions.values()


def kept_lane(plant, name, gear):
    case, channel = kept(name)
    steps = ("fine",) if gear == "tracking" else ()
    tracking = settings_module.tracking_gains(plant, settings_module.TRACKING_HZ)
    lanes = sweeps.spur_sweep(plant, tracking, logic_class=LaneLogic, cycles=case["cycles"], channels=[channel],
                              steps=steps, acquisition=gear == "acquisition")
    assert len(lanes) == 1
    return lanes[0]


# Listed misses: in the acquisition gear the proportional path moves the DAC code with every
# whole step, and the code now holds for a whole period, so the output carries a tone at f_ref / 2.
HALF_MISS = pytest.mark.xfail(strict=True, reason="listed miss: 16 + 1/2 + 2 words in the acquisition gear holds "
                                                  "-24.2 dBc at 125 MHz, off the grid")
INTEGER_MISS = pytest.mark.xfail(strict=True, reason="listed miss: 17 + 2 words in the acquisition gear holds "
                                                     "-24.4 dBc at 125 MHz, off the grid")


@pytest.mark.parametrize("name, gear", [pytest.param("spur_half_2words.json", "acquisition", marks=HALF_MISS),
                                        ("spur_half_2words.json", "tracking"),
                                        pytest.param("spur_integer_2words.json", "acquisition", marks=INTEGER_MISS),
                                        ("spur_integer_2words.json", "tracking")])
def test_kept_channel_meets_the_spur_row(plant, name, gear):
    lane = kept_lane(plant, name, gear)
    assert lane.slips == 0
    assert lane.worst_line.floor_dbc < SPUR_LIMIT - 10
    assert lane.dbc <= SPUR_LIMIT


def test_spur_figure_takes_the_worse_of_line_and_off_grid_bin_in_either_order():
    channel = spur.Channel("1/2", 16, 2, spur.channel_word("1/2", 2, 16))
    quiet = spur.Line(harmonic=2, bin=4, frequency_hz=1907.3, dbc=-50.0, floor_dbc=-60.0)
    loud = spur.Line(harmonic=2, bin=4, frequency_hz=1907.3, dbc=-30.0, floor_dbc=-60.0)
    low = spur.OffGrid(bin=2, frequency_hz=953.7, dbc=-45.0, floor_dbc=-60.0)
    high = spur.OffGrid(bin=2, frequency_hz=953.7, dbc=-20.0, floor_dbc=-60.0)

    def lane(gear, step, line, off):
        return sweeps.SpurLane(channel=channel, gear=gear, step=step, lines=[line], off_grid=off, slips=0)
    tone = lane("acquisition", "whole", quiet, high)
    steady = lane("tracking", "fine", loud, low)
    for lanes in ([tone, steady], [steady, tone]):
        assert sweeps.spur_dbc(lanes, "fine") == -20.0
        assert sweeps.worst_off_grid(lanes, "fine")[0] is tone
        assert sweeps.worst_spur(lanes, "fine")[0] is steady
    # a tracking lane of the other step size is not judged
    other = lane("tracking", "whole", quiet, spur.OffGrid(bin=2, frequency_hz=953.7, dbc=0.0, floor_dbc=-60.0))
    assert sweeps.spur_dbc([steady, other], "fine") == -30.0
    assert sweeps.spur_dbc([steady, other], "whole") == 0.0
    assert sweeps.gear_dbc([tone, steady, other], "acquisition") == -20.0
    assert sweeps.gear_dbc([other, steady, tone], "tracking") == 0.0
    assert sweeps.gear_dbc([other, steady, tone], "tracking", "fine") == -30.0
    with pytest.raises(ValueError):
        sweeps.spur_dbc([other], "fine")
