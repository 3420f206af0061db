import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtc  # noqa: E402

CODES = np.arange(dtc.CODES)
STEP = 6e-12                                   # a 1530 ps span over 255 codes
PERIOD = dtc.REFERENCE_PERIOD


def line(step=STEP):
    return 150e-12 + step * CODES


# SPAN, INL AND MONOTONICITY

def test_straight_line():
    figures = dtc.dtc_figures(line())
    assert figures["span"] == pytest.approx(255 * STEP)
    assert figures["lsb"] == pytest.approx(STEP)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_span_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"]


def test_bow_over_the_span():
    bow = 15.3e-12 * np.sin(np.pi * CODES / 255)            # 1% of the span at mid-code
    figures = dtc.dtc_figures(line() + bow)
    assert figures["inl_span_pct"] == pytest.approx(1.0, rel=0.001)
    assert figures["monotonic"]


def test_window_bow_is_its_chord_error():
    # A parabola's chord error over n codes is q (n/2)^2 for even n. The slope
    # falls from 6.26 to 5.75 ps a code, so the longest window runs 48 codes.
    q = 1e-15
    delay = line() + q * CODES * (255 - CODES)
    assert dtc.window_inl(delay) == pytest.approx(q * 24 * 24, rel=1e-6)
    assert dtc.dtc_figures(delay)["inl_pct"] == pytest.approx(q * 24 * 24 / dtc.SHORTEST_PERIOD * 100, rel=1e-6)


def test_local_step_missed_by_the_span_fit():
    # 3 ps raised over codes 120 to 135: 0.2% of the span, 1.44% of a 4.8 GHz period
    delay = line()
    delay[120:136] += 3e-12
    figures = dtc.dtc_figures(delay)
    assert figures["inl_span_pct"] < 1
    assert figures["inl_pct"] == pytest.approx(3e-12 / dtc.SHORTEST_PERIOD * 100, rel=0.02)


def test_worst_window_in_either_order():
    for early, late in ((2e-12, 3e-12), (3e-12, 2e-12)):
        delay = line()
        delay[50] += early
        delay[200] += late
        assert dtc.window_inl(delay) == pytest.approx(3e-12, rel=1e-6)


def test_step_back_is_not_monotonic():
    delay = line()
    delay[64] = delay[62]
    assert not dtc.dtc_figures(delay)["monotonic"]


def test_flat_step_is_not_monotonic():
    delay = line()
    delay[129] = delay[128]
    assert not dtc.dtc_figures(delay)["monotonic"]


def test_delays_missing_or_garbled():
    with pytest.raises(ValueError):
        dtc.dtc_figures(line()[:200])
    for bad in (np.nan, np.inf):
        delay = line()
        delay[3] = bad
        with pytest.raises(ValueError):
            dtc.dtc_figures(delay)
    with pytest.raises(ValueError):
        dtc.dtc_figures(line()[::-1])                       # top code earlier than code 0
    with pytest.raises(ValueError):
        dtc.window_inl(line(0.5e-12))                       # no run of codes spans a window


def test_longest_code_in_use():
    assert dtc.longest_in_use(line(6e-12)) == 255           # 1530 ps at 255, 1524 ps at 254
    assert dtc.longest_in_use(line(7e-12)) == 219           # 1533 ps
    assert dtc.longest_in_use(line(5e-12)) == 255           # never reached: the top code


def test_worst_difference_either_sign_and_order():
    held = line()
    for first, second in ((0.4e-12, -0.7e-12), (-0.7e-12, 0.4e-12)):
        changing = held.copy()
        changing[10] += first
        changing[240] += second
        assert dtc.worst_difference(changing, held) == pytest.approx(0.7e-12)
    with pytest.raises(ValueError):
        dtc.worst_difference(held[:10], held)


# WAVEFORMS

def clock_waves(delays, highs, cycles, step=1e-12, peaks=None):
    time = np.arange(0, (cycles + 0.5) * PERIOD, step)
    reference = np.zeros_like(time)
    clock = np.zeros_like(time)
    for cycle in range(cycles):
        start = cycle * PERIOD + 0.25e-9
        reference[(time >= start) & (time < start + 2e-9)] = 0.7
        rise = start + delays[cycle]
        peak = 0.7 if peaks is None else peaks[cycle]
        clock[(time >= rise) & (time < rise + highs[cycle])] = peak
    return time, reference, clock


def test_edge_delays_and_high_times():
    delays = [0.2e-9, 1.7e-9, 0.9e-9]
    highs = [1.8e-9, 0.3e-9, 1.1e-9]
    time, reference, clock = clock_waves(delays, highs, 3)
    assert dtc.edge_delays(time, reference, clock, 0.35, 3) == pytest.approx(delays, abs=1e-12)
    starts = 0.25e-9 + np.arange(3) * PERIOD
    assert dtc.high_times(time, clock, 0.35, starts) == pytest.approx(highs, abs=1e-12)


def test_edge_delays_missing_edges_fail():
    time, reference, clock = clock_waves([0.2e-9, 0.3e-9], [1e-9, 1e-9], 2)
    with pytest.raises(ValueError):
        dtc.edge_delays(time, reference, clock, 0.35, 3)
    clock[time > PERIOD] = 0
    with pytest.raises(ValueError):
        dtc.edge_delays(time, reference, clock, 0.35, 2)


def test_clean_pulses_and_runts():
    starts = 0.25e-9 + np.arange(4) * PERIOD
    time, _, clock = clock_waves([0.5e-9] * 4, [0.5e-9] * 4, 4)
    assert dtc.unclean_windows(time, clock, 0.07, 0.63, starts) == 0
    for runt in (0, 3):
        peaks = [0.7] * 4
        peaks[runt] = 0.4
        time, _, clock = clock_waves([0.5e-9] * 4, [0.5e-9] * 4, 4, peaks=peaks)
        assert dtc.unclean_windows(time, clock, 0.07, 0.63, starts) == 1
    time, _, clock = clock_waves([0.5e-9] * 4, [0.5e-9] * 4, 4)
    clock[(time > PERIOD + 1.5e-9) & (time < PERIOD + 1.6e-9)] = 0.7      # a second pulse
    assert dtc.unclean_windows(time, clock, 0.07, 0.63, starts) == 1
    clock[(time > 2 * PERIOD) & (time < 3 * PERIOD)] = 0                  # a missing pulse
    assert dtc.unclean_windows(time, clock, 0.07, 0.63, starts) == 2
    with pytest.raises(ValueError):
        dtc.unclean_windows(time[:-1], clock, 0.07, 0.63, starts)


# VISITS

def test_visits_split_by_code():
    order = list(range(dtc.CODES - 1, -1, -1))
    count = [3 if code % 5 == 0 else 2 for code in order]
    values = [np.nan]                                        # warm-up period
    for code, repeat in zip(order, count):
        values += [code + 0.1, code + 0.2, code + 0.3][:repeat]
    first, second, last = dtc.split_visits(values, order, count)
    assert first == pytest.approx(CODES + 0.1)
    assert second == pytest.approx(CODES + 0.2)
    assert last == pytest.approx(CODES + np.where(CODES % 5 == 0, 0.3, 0.2))
    assert dtc.split_visits(values, order, count, np.max) == pytest.approx(last)


def test_visits_garbled():
    order = list(range(dtc.CODES))
    count = [2] * dtc.CODES
    values = np.zeros(1 + 2 * dtc.CODES)
    with pytest.raises(ValueError):
        dtc.split_visits(values[:-1], order, count)
    with pytest.raises(ValueError):
        dtc.split_visits(values, order[:-1] + [0], count)
    with pytest.raises(ValueError):
        dtc.split_visits(values, order, [4] + count[1:-1] + [1])
    with pytest.raises(ValueError):
        dtc.split_visits(values, order, [1] + count[1:])


# STIMULUS

def test_code_changes_at_the_given_instant():
    lines = dtc.changing_sources([0, 1, 1, 3], 2.4e-9, 0.7)
    bit0 = next(text for text in lines if text.startswith("Vdtc0 "))
    bit1 = next(text for text in lines if text.startswith("Vdtc1 "))
    bit7 = next(text for text in lines if text.startswith("Vdtc7 "))
    assert "pwl(0 0 2.39e-09 0 2.41e-09 0.7)" in bit0
    assert "pwl(0 0 1.0391e-08 0 1.0411e-08 0.7)" in bit1          # cycle 2's change, 1 ps stagger
    assert "pwl(0 0)" in bit7


def test_third_visit_only_for_late_codes():
    # the change at 2.4 ns, edges from 0.45 ns (code 0) to 3.45 ns (code 255)
    assert dtc.visits(0, 0.2e-9, 3.2e-9, 0.25e-9, 2.4e-9) == 2
    assert dtc.visits(140, 0.2e-9, 3.2e-9, 0.25e-9, 2.4e-9) == 2      # edge at 2.10 ns
    assert dtc.visits(160, 0.2e-9, 3.2e-9, 0.25e-9, 2.4e-9) == 3      # edge at 2.33 ns, inside the margin
    assert dtc.visits(255, 0.2e-9, 3.2e-9, 0.25e-9, 2.4e-9) == 3


def test_codes_met_once_have_no_second_visit():
    order = list(range(dtc.CODES))
    count = [2 if code in (0, 7) else 1 for code in order]
    values = [np.nan]
    for code, repeat in zip(order, count):
        values += [code + 0.1, code + 0.2][:repeat]
    first, second, last = dtc.split_visits(values, order, count)
    assert first == pytest.approx(CODES + 0.1)
    assert second[[0, 7]] == pytest.approx([0.2, 7.2])
    assert np.isnan(second[1]) and last[1] == pytest.approx(1.1)


def test_plan_meets_every_code_once_and_holds_a_spread():
    order, count = dtc.plan(0.2e-9, 3.2e-9, 0.25e-9, 2.4e-9)
    assert sorted(order) == list(range(dtc.CODES))
    held = {code for code, repeat in zip(order, count) if repeat > 1}
    assert held == set(dtc.held_codes())
    assert {0, 8, 128, 248, 255} <= held and 1 not in held
    assert dict(zip(order, count))[255] == 3 and dict(zip(order, count))[0] == 2
    assert sum(count) < 1.3 * dtc.CODES


def test_settle_compares_only_the_held_codes():
    after = np.linspace(0, 2e-9, dtc.CODES)
    held = np.full(dtc.CODES, np.nan)
    held[[0, 8]] = after[[0, 8]] + np.array([0.1e-12, -0.3e-12])
    assert dtc.worst_difference(after, held, [0, 8]) == pytest.approx(0.3e-12)
    assert dtc.worst_difference(held, after, [8, 0]) == pytest.approx(0.3e-12)
    with pytest.raises(ValueError):
        dtc.worst_difference(after, held, [0, 8, 16])
    with pytest.raises(ValueError):
        dtc.worst_difference(after, held, [])
