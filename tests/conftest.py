from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import plant as plant_module

MODEL_PLANT = Path(__file__).parent / "cases" / "model_plant.json"


def eight_bit(plant):
    """The case's DTC stretched to 256 codes over 5.5 periods at 3.6 GHz, its INL kept in shape."""
    delay = plant.dtc_delay_s
    line = np.linspace(delay[0], delay[-1], delay.size)
    shape = np.interp(np.linspace(0, 1, 256), np.linspace(0, 1, delay.size), (delay - line) / (delay[-1] - delay[0]))
    span = 5.5 / 3.6e9
    return plant.replace(dtc_delay_s=delay[0] + span * (np.linspace(0, 1, 256) + shape))


@pytest.fixture(scope="module")
def plant():
    return eight_bit(plant_module.load(MODEL_PLANT))
