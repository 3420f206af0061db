import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import latch  # noqa: E402

STEP = 0.5e-12
LEVEL = 0.35


def div_wave(high_from=1e-9, high_to=6e-9, stop=10e-9):
    time = np.arange(0, stop, STEP)
    div = np.where((time >= high_from) & (time < high_to), 0.7, 0.0)
    return time, div


def kick(time, div, edge, size, length=60e-12):
    """Add a triangular move of size volts that starts at edge and lasts length."""
    shape = np.clip(1 - np.abs(time - edge - length / 2) / (length / 2), 0, None)
    return div + size * shape


# KICKBACK

def test_kickback_reads_a_known_dip():
    time, div = div_wave()
    div = kick(time, div, 3e-9, -0.030)
    worst, high, low = latch.kickback(time, div, [3e-9], LEVEL)
    assert worst == pytest.approx(0.030, abs=0.5e-3)
    assert (high, low) == (1, 0)


def test_kickback_worst_dip_either_order():
    for first, second in ((-0.020, -0.045), (-0.045, -0.020)):
        time, div = div_wave()
        div = kick(time, kick(time, div, 2.5e-9, first), 4.5e-9, second)
        worst, high, _ = latch.kickback(time, div, [2.5e-9, 4.5e-9], LEVEL)
        assert worst == pytest.approx(0.045, abs=0.5e-3)
        assert high == 2


def test_kickback_takes_the_rise_of_a_low_div():
    time, div = div_wave()
    div = kick(time, kick(time, div, 3e-9, -0.010), 8e-9, 0.025)
    worst, high, low = latch.kickback(time, div, [3e-9, 8e-9], LEVEL)
    assert worst == pytest.approx(0.025, abs=0.5e-3)
    assert (high, low) == (1, 1)


def test_kickback_ignores_moves_away_from_the_threshold():
    time, div = div_wave()
    div = kick(time, kick(time, div, 3e-9, 0.040), 8e-9, -0.040)
    assert latch.kickback(time, div, [3e-9, 8e-9], LEVEL)[0] == pytest.approx(0, abs=1e-6)


def test_kickback_passes_over_an_edge_beside_a_div_edge():
    time, div = div_wave()
    div = kick(time, div, 3e-9, -0.030)
    worst, high, low = latch.kickback(time, div, [3e-9, 1e-9 + 50e-12, 6e-9 - 80e-12], LEVEL)
    assert worst == pytest.approx(0.030, abs=0.5e-3)
    assert (high, low) == (1, 0)


def test_kickback_needs_a_whole_record():
    time, div = div_wave()
    with pytest.raises(ValueError):
        latch.kickback(time, div, [], LEVEL)
    with pytest.raises(ValueError):
        latch.kickback(time, div, [9.95e-9], LEVEL)
    with pytest.raises(ValueError):
        latch.kickback(time, div[:-1], [3e-9], LEVEL)
    div[100] = np.nan
    with pytest.raises(ValueError):
        latch.kickback(time, div, [3e-9], LEVEL)


# DECISIONS

def latch_waves(decided, delays, period=1e-9):
    """A clock with 0.5 ns high time and q taking each decision after its delay."""
    time = np.arange(0, (len(decided) + 0.5) * period, STEP)
    phase = (time - 0.1e-9) % period
    clock = ((time >= 0.1e-9) & (phase < period / 2)).astype(float) * 0.7
    q = np.zeros_like(time)
    for cycle, (bit, delay) in enumerate(zip(decided, delays)):
        q[time >= cycle * period + 0.1e-9 + delay] = 0.7 * bit
    return time, clock, q


def test_decisions_skip_edges_not_judged():
    time, clock, q = latch_waves([0, 1, 0, 1], [0, 30e-12, 300e-12, 20e-12])
    worst, correct = latch.decisions(time, clock, q, LEVEL, [0, 1, None, 1])
    assert correct
    assert worst == pytest.approx(30e-12, abs=2e-12)


def test_decisions_catch_a_glitch():
    time, clock, q = latch_waves([0, 1, 1, 0], [0, 30e-12, 0, 30e-12])
    glitch = (time > 2.15e-9) & (time < 2.2e-9)
    q[glitch] = 0
    assert not latch.decisions(time, clock, q, LEVEL, [0, 1, 1, 0])[1]
    assert latch.decisions(time, clock, q, LEVEL, [0, 1, None, 0])[1]


# OFFSET SWEEP

OFFSETS = np.arange(-10, 5, 2) * 1e-12


def test_switching_of_a_clean_step():
    point, band = latch.switching(OFFSETS, [1, 1, 1, 1, 0, 0, 0, 0], early=1)
    assert point == pytest.approx(-3e-12)
    assert band == 0
    point, band = latch.switching(OFFSETS, [0, 0, 0, 0, 0, 0, 1, 1], early=0)
    assert point == pytest.approx(1e-12)


def test_switching_of_a_mixed_band():
    point, band = latch.switching(OFFSETS, [1, 1, 0, 1, 0, 1, 0, 0], early=1)
    assert band == pytest.approx(6e-12)
    point, band = latch.switching(OFFSETS, [1, 1, 1, None, 0, 0, 0, 0], early=1)
    assert band == 0
    assert point == pytest.approx(-5e-12)
    point, band = latch.switching(OFFSETS, [1, 1, 1, 1, None, 1, 0, 0], early=1)
    assert band == pytest.approx(2e-12)


def test_switching_needs_both_decisions():
    with pytest.raises(ValueError):
        latch.switching(OFFSETS, [1] * 8, early=1)
    with pytest.raises(ValueError):
        latch.switching(OFFSETS, [1, 1, 1, 2, 0, 0, 0, 0], early=1)
    with pytest.raises(ValueError):
        latch.switching(OFFSETS[:-1], [1, 1, 1, 1, 0, 0, 0, 0], early=1)


def step_at(point):
    return [1 if x < point else 0 for x in OFFSETS]


def test_hysteresis_either_order():
    for later in (0, 1):
        results = {("plus", "rising", later): (OFFSETS, step_at(1e-12)),
                   ("plus", "rising", 1 - later): (OFFSETS, step_at(-5e-12))}
        hysteresis, band, _ = latch.sweep_figures(results)
        assert hysteresis == pytest.approx(6e-12)
        assert band == 0


def test_hysteresis_takes_the_worst_latch():
    results = {("plus", "rising", 0): (OFFSETS, step_at(-3e-12)),
               ("plus", "rising", 1): (OFFSETS, step_at(-1e-12)),
               ("minus", "rising", 0): (OFFSETS, step_at(-7e-12)),
               ("minus", "rising", 1): (OFFSETS, step_at(1e-12))}
    assert latch.sweep_figures(results)[0] == pytest.approx(8e-12)


def test_hysteresis_needs_both_previous_decisions():
    with pytest.raises(ValueError):
        latch.sweep_figures({("plus", "rising", 0): (OFFSETS, step_at(-3e-12))})


def test_sweep_plan_sets_each_previous_decision():
    clock, moves, cases, stop = latch.sweep_plan()
    assert len(cases) == len(latch.SWEEP_OFFSETS) * len(latch.SWEEP_CASES)
    assert len(clock) == 2 * len(cases)

    def level_at(time):
        level = 0
        for when, new in sorted(moves):
            if when + latch.EDGE / 2 <= time:
                level = new
        return level

    offsets = []
    for direction, previous, index in cases:
        assert level_at(clock[index - 1]) == previous
        final = int(direction == "rising")
        assert level_at(clock[index] - 30e-12) == 1 - final
        assert level_at(clock[index] + 30e-12) == final
        offsets.append(min((when - clock[index] for when, new in moves if new == final),
                           key=abs))
    assert sorted(set(np.round(np.array(offsets) * 1e12, 6))) == sorted(np.round(latch.SWEEP_OFFSETS * 1e12, 6))
    assert stop > clock[-1]


def test_divider_schedule_keeps_each_latch_to_one_edge_a_nanosecond():
    rise, high, delay = 5e-9, 5.07 * latch.PERIOD, 15e-12
    edges, cycles = latch.schedule(rise, high, delay)
    assert cycles == 2 * len(latch.PATTERNS)
    for name, times in edges.items():
        assert np.all(np.diff(times) >= 2 * latch.REFERENCE_HIGH - 1e-12)
    # the latches take turns by divider cycle
    cycle_length = latch.RATIO * latch.PERIOD
    for index, name in enumerate(latch.LATCHES):
        cycle = np.floor((np.array(edges[name]) + delay - rise + 0.1e-9) / cycle_length)
        assert np.all(cycle % 2 == index)
