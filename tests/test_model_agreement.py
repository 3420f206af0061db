import numpy as np
import pytest

from rhifrac.model import agreement, loop, settings as settings_module

FCW = round(16.8 * 2**19)
SLOW_STAGES = 2               # the PI held at the gains of the second gear stage
STEP_CODES = 16
STARTS = np.array([-0.5, -0.4, -0.3, -0.2, 0.2, 0.3, 0.4, 0.5])   # first latch input, cycles


@pytest.fixture(scope="module")
def step_settings(plant):
    values = settings_module.loop_settings(plant, np.array([FCW]), hold_acquisition=True, code_offset=STEP_CODES)
    values["kp_shift"] = values["kp_shift"] + SLOW_STAGES * int(values["kp_stage_shift"])
    values["ki_shift"] = values["ki_shift"] + SLOW_STAGES * int(values["ki_stage_shift"])
    return {name: np.asarray(value).reshape(-1)[0] for name, value in values.items()}


def scaled_gain(plant, factor):
    """The plant with K_dco scaled about the channel's own code."""
    code = float(plant.code_for(plant.band_42, loop.output_frequency_hz(FCW)))
    centre = plant.frequency(plant.band_42, code)
    return plant.replace(frequency_hz=centre + factor * (plant.frequency_hz - centre),
                         k_dco_hz_per_lsb=plant.k_dco_hz_per_lsb * factor)


def scores(truth, model, settings, cycles):
    """The model's error against single runs of the truth, one a start."""
    found = []
    for start in STARTS:
        phi, integrator = agreement.ensemble(truth, settings, FCW, cycles, start, runs=2, seed=101, start_spread=0)
        reference = {"phi": phi[:, 0], "integrator": integrator[:, 0]}
        found.append(agreement.model_error_pct(model, settings, reference, start).model_error_pct)
    return np.array(found)


# THE METRIC

def test_known_relative_error():
    cycles = np.arange(30, dtype=float)
    members = np.tile(cycles[:, None], (1, 4))
    assert agreement.relative_error_pct(1.2 * cycles, members) == pytest.approx(100 * 0.2 / 1.2)
    assert agreement.relative_error_pct(cycles, members) == pytest.approx(0)


def test_spread_is_taken_out():
    rng = np.random.default_rng(2)
    trend = np.arange(40, dtype=float)
    members = trend[:, None] + rng.normal(0, 3, (40, 400))
    reference = trend + rng.normal(0, 3, 40)
    assert agreement.relative_error_pct(reference, members) < 3
    assert agreement.relative_error_pct(reference + 0.3 * trend, members) > 20


def test_too_few_cycles(plant, step_settings):
    short = {"phi": np.zeros(23), "integrator": np.zeros(23)}
    with pytest.raises(ValueError):
        agreement.model_error_pct(plant, step_settings, short, 0.3)


def test_cycle_log(tmp_path):
    path = tmp_path / "cycles.log"
    path.write_text("cycle d s m phi integrator code ratio dtc gear\n"
                    "0 1 1 0.200000 0.150000 116.000000 116 17 12 0\n"
                    "1 -1 0 -0.300000 -0.700000 115.990000 115 15 40 0\n")
    log = agreement.read_cycle_log(path)
    assert log["integrator"].tolist() == [116.0, 115.99]
    assert log["phi"].tolist() == [0.15, -0.7]

    path.write_text("cycle d s m phi integrator code ratio dtc\n0 1 1 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        agreement.read_cycle_log(path)
    path.write_text("cycle d s m phi integrator code ratio dtc gear\n0 1 1 0 x 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        agreement.read_cycle_log(path)


# SELF-TESTS OF THE MODEL

# Listed miss: a 0.05-cycle latch offset scores 5.3% over 24 cycles, and stays in as an
# expected failure. A 30% low K_dco scored 17.2% over 48 cycles while the DAC code landed at
# mid-period; with the code a full period after its decision it scores a median of 31.3%.


@pytest.mark.parametrize("factor", [1.3, 0.7])
def test_kdco_error_scores_over_20_pct_in_48_cycles(plant, step_settings, factor):
    found = scores(plant, scaled_gain(plant, factor), step_settings, 48)
    assert np.median(found) > 20


def test_latch_offset_scores_under_5_pct_in_48_cycles(plant, step_settings):
    offset = plant.replace(latch_offset_s=0.05 / loop.output_frequency_hz(FCW))
    assert scores(plant, offset, step_settings, 48).max() < 5


@pytest.mark.xfail(strict=True, reason="listed miss: a 0.05-cycle latch offset scores 5.3% over 24 cycles")
def test_latch_offset_scores_under_5_pct_in_24_cycles(plant, step_settings):
    offset = plant.replace(latch_offset_s=0.05 / loop.output_frequency_hz(FCW))
    assert scores(plant, offset, step_settings, 24).max() < 5


@pytest.mark.parametrize("factor", [1.3, 0.7])
def test_kdco_error_scores_over_20_pct_in_24_cycles(plant, step_settings, factor):
    found = scores(plant, scaled_gain(plant, factor), step_settings, 24)
    assert np.median(found) > 20
