import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_settle  # noqa: E402


def exponential(tau, final=0.30, vdd=0.70, stop=1.0e-6):
    time = np.linspace(0, stop, 20001)
    start = bias_settle.ENABLE_AT
    level = np.where(time < start, vdd, final + (vdd - final) * np.exp(-(time - start) / tau))
    return time, level


@pytest.mark.parametrize("tau", [20e-9, 45e-9])
def test_exponential_settles_at_its_known_time(tau):
    time, level = exponential(tau)
    # |v - final| = 0.4 exp(-t/tau) falls to 1% of the 0.4 V drive at t = tau ln 100
    assert bias_settle.settling_time(time, level, 0.70) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_a_run_that_still_moves_fails():
    time, level = exponential(400e-9)
    with pytest.raises(ValueError):
        bias_settle.settling_time(time, level, 0.70)


@pytest.mark.parametrize("damage", ["short", "nan", "backwards"])
def test_garbled_waveforms_fail(damage):
    time, level = exponential(20e-9)
    if damage == "short":
        time, level = time[:5], level[:5]
    elif damage == "nan":
        level = level.copy()
        level[100] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        bias_settle.settling_time(time, level, 0.70)
