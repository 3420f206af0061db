import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtc  # noqa: E402
import latch  # noqa: E402
import loop  # noqa: E402

# DTC FIGURES


def test_dtc_straight_line_has_no_inl():
    delay = 100e-12 + 6e-12 * np.arange(dtc.CODES)
    figures = dtc.dtc_figures(delay)
    assert figures["span"] == pytest.approx(255 * 6e-12)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"]


def test_dtc_bow_reads_its_size():
    codes = np.arange(dtc.CODES)
    bow = 15.3e-12 * np.sin(np.pi * codes / 255)             # 1% of the 1530 ps span at mid-code
    figures = dtc.dtc_figures(6e-12 * codes + bow)
    assert figures["inl_span_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["monotonic"]


def test_dtc_step_back_is_not_monotonic():
    delay = 6e-12 * np.arange(dtc.CODES)
    delay[64] = delay[62]
    assert not dtc.dtc_figures(delay)["monotonic"]


def test_dtc_needs_every_code():
    with pytest.raises(ValueError):
        dtc.dtc_figures(np.arange(100) * 1e-12)
    delay = np.arange(dtc.CODES) * 6e-12
    delay[3] = np.nan
    with pytest.raises(ValueError):
        dtc.dtc_figures(delay)


# LATCH DECISIONS

def latch_waves(pattern, delays, period=4e-9, step=1e-12):
    time = np.arange(0, (len(pattern) + 0.5) * period, step)
    phase = (time - 0.1e-9) % period
    clock = ((time >= 0.1e-9) & (phase < period / 2)).astype(float) * 0.7
    q = np.zeros_like(time)
    for cycle, (bit, delay) in enumerate(zip(pattern, delays)):
        q[time >= cycle * period + 0.1e-9 + delay] = 0.7 * bit
    return time, clock, q


def test_latch_worst_delay_either_order():
    pattern = [1, 0, 1, 0]
    for delays in ([0, 30e-12, 50e-12, 40e-12], [0, 50e-12, 30e-12, 40e-12]):
        time, clock, q = latch_waves(pattern, delays)
        worst, correct = latch.decisions(time, clock, q, 0.35, pattern)
        assert worst == pytest.approx(50e-12, abs=2e-12)
        assert correct


def test_latch_wrong_decision_is_caught():
    time, clock, q = latch_waves([1, 0, 0, 1], [0, 40e-12, 40e-12, 40e-12])
    assert not latch.decisions(time, clock, q, 0.35, [1, 0, 1, 1])[1]


def test_latch_missing_edges_fail():
    time, clock, q = latch_waves([1, 0], [0, 40e-12])
    with pytest.raises(ValueError):
        latch.decisions(time, clock, q, 0.35, [1, 0, 1, 0, 1])


# STAND-IN EDGES

def test_phase_edges_of_a_known_frequency():
    time = np.linspace(0, 10e-9, 20001)
    phase = 4.2e9 * time + 0.3
    edges = loop.phase_edges(time, phase)
    assert edges[0] == pytest.approx(0.7 / 4.2e9, rel=1e-6)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / 4.2e9), rel=1e-6)
