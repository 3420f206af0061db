from pathlib import Path

import numpy as np
import pytest

from rhifrac.measure import (
    band_overlap_pct,
    crossing_times,
    frequency_by_slope,
    frequency_error_ppm,
    high_low_times,
    periods_in_cycles,
    phase_span_cycles,
    read_cycle_log,
    read_wrdata,
)

CASES = Path(__file__).parent / "cases"
TARGET = 4.2e9


def trapezoid(corners, step):
    """Piecewise-linear waveform through (time, value) corners, sampled at step plus every corner."""
    corner_time, corner_value = np.array(corners, dtype=float).T
    time = np.union1d(np.arange(corner_time[0], corner_time[-1], step), corner_time)
    return time, np.interp(time, corner_time, corner_value)


def square(high_s, low_s, rise_s, cycles, swing=0.7):
    """Clock starting low with linear edges, as corners."""
    corners, now = [(0.0, 0.0)], low_s / 2
    for _ in range(cycles):
        corners += [(now, 0.0), (now + rise_s, swing)]
        now += rise_s + high_s
        corners += [(now, swing), (now + rise_s, 0.0)]
        now += rise_s + low_s
    corners.append((now, 0.0))
    return corners


def clock_edges(frequency, count, start=1e-6):
    return start + np.arange(count) / frequency


# CROSSING TIMES

def test_sine_with_offset_rising_and_falling():
    frequency = 1e9
    time = np.linspace(0, 5e-9, 5001)
    value = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)

    # level at offset + amplitude/2, so sin = 0.5 at 1/12 and 5/12 of a cycle
    rising = crossing_times(time, value, 0.5, "rising")
    falling = crossing_times(time, value, 0.5, "falling")
    cycles = np.arange(5)
    assert rising == pytest.approx((cycles + 1 / 12) / frequency, abs=1e-14)
    assert falling == pytest.approx((cycles + 5 / 12) / frequency, abs=1e-14)


def test_default_edge_is_rising():
    time = np.linspace(0, 5e-9, 5001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.3)
    assert np.array_equal(crossing_times(time, value, 0.0), crossing_times(time, value, 0.0, "rising"))


def test_trapezoid_times_at_two_levels():
    time, value = trapezoid([(0, 0), (1e-9, 0), (1.1e-9, 0.7), (2e-9, 0.7), (2.3e-9, 0), (3e-9, 0)], 1e-12)
    assert crossing_times(time, value, 0.35, "rising") == pytest.approx([1.05e-9], abs=1e-16)
    assert crossing_times(time, value, 0.35, "falling") == pytest.approx([2.15e-9], abs=1e-16)
    assert crossing_times(time, value, 0.07, "rising") == pytest.approx([1.01e-9], abs=1e-16)
    assert crossing_times(time, value, 0.07, "falling") == pytest.approx([2.27e-9], abs=1e-16)


def test_interpolates_between_coarse_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 1.0])
    assert crossing_times(time, value, 0.6, hysteresis=0.1) == pytest.approx([1.5])


def test_noisy_slow_edge_gives_one_crossing():
    generator = np.random.default_rng(7)
    time = np.linspace(0, 100e-9, 20001)
    value = np.clip((time - 40e-9) / 20e-9, 0, 1) * 0.7 + generator.normal(0, 0.005, time.size)

    plain = crossing_times(time, value, 0.35, hysteresis=0)
    assert plain.size > 1

    # noise of 0.005 V rms moves the crossing by under 1 ns on a 35 mV/ns ramp
    single = crossing_times(time, value, 0.35, hysteresis=0.05)
    assert single.size == 1
    assert single[0] == pytest.approx(50e-9, abs=1e-9)
    assert crossing_times(time, value, 0.35, "falling", hysteresis=0.05).size == 0


def test_glitch_inside_band_is_ignored():
    corners = [(0, 0), (1e-9, 0), (1.1e-9, 0.7), (1.5e-9, 0.7), (1.52e-9, 0.33), (1.54e-9, 0.7),
               (2e-9, 0.7), (2.1e-9, 0), (3e-9, 0)]
    time, value = trapezoid(corners, 1e-12)
    assert crossing_times(time, value, 0.35, "rising", hysteresis=0.07) == pytest.approx([1.05e-9], abs=1e-16)
    assert crossing_times(time, value, 0.35, "falling", hysteresis=0.07) == pytest.approx([2.05e-9], abs=1e-16)
    assert crossing_times(time, value, 0.35, "falling", hysteresis=0.0).size == 2


def test_record_starting_inside_band_gives_no_edge_there():
    time = np.linspace(0, 1.0, 101)
    value = np.interp(time, [0, 0.5, 0.6, 1.0], [0.5, 0.5, 1.0, 1.0])
    assert crossing_times(time, value, 0.5, hysteresis=0.1).size == 0


def test_no_crossing_gives_empty_array():
    time = np.linspace(0, 1, 11)
    assert crossing_times(time, np.full(11, 0.2), 0.35).size == 0


@pytest.mark.parametrize("time, value, problem", [
    ([0, 1, 2], [0, 1], "samples"),
    ([0], [0], "at least 2"),
    ([0, 1, np.nan], [0, 1, 0], "NaN"),
    ([0, 1, 2], [0, np.inf, 0], "NaN"),
    ([0, 2, 1], [0, 1, 0], "increasing"),
    ([0, 1, 1], [0, 1, 0], "increasing"),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]], "one-dimensional"),
])
def test_crossing_times_refuses_bad_waveforms(time, value, problem):
    with pytest.raises(ValueError, match=problem):
        crossing_times(time, value, 0.5)


@pytest.mark.parametrize("keywords", [{"edge": "rise"}, {"edge": "Rising"}, {"hysteresis": -0.1},
                                      {"hysteresis": np.nan}])
def test_crossing_times_refuses_bad_options(keywords):
    with pytest.raises(ValueError):
        crossing_times([0, 1, 2], [0, 1, 0], 0.5, **keywords)


def test_crossing_times_refuses_bad_level():
    with pytest.raises(ValueError):
        crossing_times([0, 1, 2], [0, 1, 0], np.nan)


# HIGH AND LOW TIMES

@pytest.mark.parametrize("high_s, low_s", [(60e-12, 160e-12), (160e-12, 60e-12)])
def test_high_low_times_not_swapped(high_s, low_s):
    rise_s = 20e-12
    time, value = trapezoid(square(high_s, low_s, rise_s, 5), 1e-12)
    high, low = high_low_times(time, value, 0.35)

    # at mid swing every phase gains half of one edge and half of the next
    assert high == pytest.approx(np.full(5, high_s + rise_s), abs=1e-16)
    assert low == pytest.approx(np.full(4, low_s + rise_s), abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_high_low_times_keep_unequal_pulses_in_order(order):
    widths = [100e-12, 40e-12, 70e-12][::order]
    corners, now = [(0.0, 0.0)], 50e-12
    for width in widths:
        corners += [(now, 0.0), (now + 10e-12, 0.7), (now + 10e-12 + width, 0.7), (now + 20e-12 + width, 0.0)]
        now += 20e-12 + width + 200e-12
    corners.append((now, 0.0))
    time, value = trapezoid(corners, 1e-12)

    high, low = high_low_times(time, value, 0.35)
    assert high == pytest.approx(np.array(widths) + 10e-12, abs=1e-16)
    assert low == pytest.approx([210e-12, 210e-12], abs=1e-16)
    assert high.min() == pytest.approx(50e-12, abs=1e-16)


def test_high_low_times_starting_high():
    time, value = trapezoid([(0, 0.7), (1, 0.7), (1.1, 0), (2, 0), (2.1, 0.7), (3, 0.7), (3.1, 0), (3.5, 0)],
                            0.01)
    high, low = high_low_times(time, value, 0.35)
    assert high == pytest.approx([1.0])
    assert low == pytest.approx([1.0])


def test_high_low_times_refuses_garbled_waveform():
    with pytest.raises(ValueError):
        high_low_times([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        high_low_times([0, 1, 2], [0, np.nan, 0], 0.5)


# FREQUENCY AND PHASE

def test_frequency_by_slope_exact():
    assert frequency_by_slope(clock_edges(TARGET, 100)) == pytest.approx(TARGET, rel=1e-12)


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_frequency_error_sign_and_size(ppm):
    generator = np.random.default_rng(11)
    edges = clock_edges(TARGET * (1 + ppm * 1e-6), 4200) + generator.normal(0, 1e-12, 4200)
    assert frequency_error_ppm(edges, TARGET) == pytest.approx(ppm, abs=1.0)


def test_frequency_from_sampled_sine():
    frequency = TARGET * (1 + 300e-6)
    time = np.arange(0, 500 / TARGET, 5e-12)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + 1.0)
    edges = crossing_times(time, value, 0.35)
    assert edges.size == 500
    assert frequency_error_ppm(edges, TARGET) == pytest.approx(300, abs=1)


def test_frequency_ignores_start_offset():
    early = frequency_error_ppm(clock_edges(TARGET * 1.0001, 50, start=0.0), TARGET)
    late = frequency_error_ppm(clock_edges(TARGET * 1.0001, 50, start=2e-6), TARGET)
    assert early == pytest.approx(100, abs=0.01)
    assert late == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("edges", [[0.0, 1e-9], [], [0, 1e-9, np.nan], [0, 2e-9, 1e-9], [0, 1e-9, 1e-9],
                                   [[0, 1e-9], [2e-9, 3e-9]]])
def test_frequency_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        frequency_by_slope(edges)
    with pytest.raises(ValueError):
        frequency_error_ppm(edges, TARGET)


@pytest.mark.parametrize("target", [0.0, -TARGET, np.nan, np.inf])
def test_frequency_error_refuses_bad_target(target):
    with pytest.raises(ValueError):
        frequency_error_ppm(clock_edges(TARGET, 10), target)


def test_phase_span_of_ideal_clock_is_zero():
    assert phase_span_cycles(clock_edges(TARGET, 4200), TARGET) == pytest.approx(0, abs=1e-6)


def test_phase_span_of_missing_edge_is_one_cycle():
    edges = np.delete(clock_edges(TARGET, 4200), 2000)
    assert phase_span_cycles(edges, TARGET) == pytest.approx(1, abs=1e-6)


def test_phase_span_of_extra_edge_is_one_cycle():
    edges = clock_edges(TARGET, 4200)
    edges = np.insert(edges, 2000, (edges[1999] + edges[2000]) / 2)
    assert phase_span_cycles(edges, TARGET) == pytest.approx(1, abs=1e-6)


def test_phase_span_of_frequency_offset():
    edges = clock_edges(TARGET * (1 + 300e-6), 4201)
    expected = 4200 * (1 - 1 / (1 + 300e-6))
    assert expected == pytest.approx(1.26, abs=0.01)
    assert phase_span_cycles(edges, TARGET) == pytest.approx(expected, abs=1e-6)


def test_phase_span_of_wander_is_peak_to_peak():
    index = np.arange(4000)
    wander = 0.4 * np.sin(2 * np.pi * index / 400)
    edges = 1e-6 + (index + wander) / TARGET
    assert phase_span_cycles(edges, TARGET) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("edges, target", [([1e-9], TARGET), ([0, np.inf], TARGET), ([1e-9, 0], TARGET),
                                           ([0, 1e-9], 0.0), ([0, 1e-9], np.nan)])
def test_phase_span_refuses_bad_input(edges, target):
    with pytest.raises(ValueError):
        phase_span_cycles(edges, target)


# DIVIDER COUNT

@pytest.mark.parametrize("ratios", [[3, 4, 3, 5], [5, 3, 4, 3]])
def test_periods_in_cycles_counts_each_period(ratios):
    clock = np.arange(40) * 1e-9
    div = 0.5e-9 + 2e-9 + np.concatenate([[0], np.cumsum(ratios)]) * 1e-9
    assert periods_in_cycles(div, clock).tolist() == ratios


def test_periods_in_cycles_on_coincident_edges():
    # periods are [start, end), so an edge on the start counts and one on the end does not
    clock = np.arange(20) * 1.0
    assert periods_in_cycles([2.0, 5.5, 9.0], clock).tolist() == [4, 3]
    assert periods_in_cycles([2.5, 6.0, 9.5], clock).tolist() == [3, 4]


def test_periods_in_cycles_on_real_waveforms():
    clock_time, clock_value = trapezoid(square(100e-12, 100e-12, 20e-12, 40), 2e-12)
    clock = crossing_times(clock_time, clock_value, 0.35)
    div = clock[[3, 13, 21, 34]] + 30e-12
    assert periods_in_cycles(div, clock).tolist() == [10, 8, 13]


@pytest.mark.parametrize("div, clock", [
    ([1.5], np.arange(10.0)),
    ([1.5, np.nan], np.arange(10.0)),
    ([5.5, 1.5], np.arange(10.0)),
    ([1.5, 5.5], [0.0, 2.0, 1.0, 7.0]),
    ([1.5, 5.5], []),
    ([0.5, 5.5], np.arange(1.0, 10.0)),
    ([1.5, 12.5], np.arange(10.0)),
])
def test_periods_in_cycles_refuses_bad_edges(div, clock):
    with pytest.raises(ValueError):
        periods_in_cycles(div, clock)


# BAND OVERLAP

def test_band_overlap_least_pair_last():
    # overlaps 0.1/0.3 and 0.1/0.4 of the step
    least, pair = band_overlap_pct([3.0e9, 3.3e9, 3.7e9], [3.4e9, 3.8e9, 4.2e9])
    assert least == pytest.approx(25.0)
    assert pair == 1


def test_band_overlap_least_pair_first():
    least, pair = band_overlap_pct([3.0e9, 3.4e9, 3.7e9], [3.5e9, 3.9e9, 4.2e9])
    assert least == pytest.approx(25.0)
    assert pair == 0


def test_band_overlap_any_input_order():
    bottom = np.array([3.0e9, 3.3e9, 3.7e9, 4.0e9])
    top = np.array([3.4e9, 3.8e9, 4.06e9, 4.5e9])
    assert band_overlap_pct(bottom, top) == (pytest.approx(20.0), 2)
    assert band_overlap_pct(bottom[::-1], top[::-1]) == (pytest.approx(20.0), 2)
    shuffle = [2, 0, 3, 1]
    assert band_overlap_pct(bottom[shuffle], top[shuffle]) == (pytest.approx(20.0), 2)


def test_band_overlap_gap_is_negative():
    least, pair = band_overlap_pct([3.0e9, 3.5e9], [3.45e9, 4.0e9])
    assert least == pytest.approx(-10.0)
    assert pair == 0


@pytest.mark.parametrize("bottom, top", [
    ([3.0e9, 3.3e9], [3.4e9]),
    ([3.0e9], [3.4e9]),
    ([], []),
    ([3.0e9, 3.3e9], [3.4e9, 3.3e9]),
    ([3.0e9, 3.3e9], [2.9e9, 3.8e9]),
    ([3.0e9, np.nan], [3.4e9, 3.8e9]),
    ([3.0e9, 3.3e9], [3.4e9, np.nan]),
    ([3.0e9, 3.0e9], [3.4e9, 3.8e9]),
])
def test_band_overlap_refuses_bad_bands(bottom, top):
    with pytest.raises(ValueError):
        band_overlap_pct(bottom, top)


# WRDATA FILES

def test_read_wrdata_columns():
    # written by ngspice from wrdata_pulse_rc.sp beside it
    values = read_wrdata(CASES / "wrdata_pulse_rc.txt", ["v(in)", "v(out)", "i(Vin)"])
    assert list(values) == ["time", "v(in)", "v(out)", "i(Vin)"]
    assert values["time"].size == 109
    assert values["time"][[0, 1, -1]] == pytest.approx([0, 4e-14, 4e-10])
    assert values["v(in)"][1] == pytest.approx(2.8e-3)
    assert values["v(in)"].max() == pytest.approx(0.7)
    assert values["i(Vin)"] == pytest.approx((values["v(out)"] - values["v(in)"]) / 1e3, rel=1e-6, abs=1e-12)


def test_read_wrdata_feeds_crossings():
    values = read_wrdata(CASES / "wrdata_pulse_rc.txt", ["v(in)"])
    time, value = values["time"], values["v(in)"]
    assert crossing_times(time, value, 0.35, "rising") == pytest.approx([5e-12, 205e-12], abs=1e-17)
    assert crossing_times(time, value, 0.35, "falling") == pytest.approx([105e-12, 305e-12], abs=1e-17)
    high, low = high_low_times(time, value, 0.35)
    assert high == pytest.approx([100e-12, 100e-12], abs=1e-17)
    assert low == pytest.approx([100e-12], abs=1e-17)


def test_read_wrdata_name_case_and_single_name():
    values = read_wrdata(CASES / "wrdata_pulse_rc.txt", "V(OUT)")
    assert list(values) == ["time", "V(OUT)"]
    assert values["V(OUT)"].max() == pytest.approx(0.7, abs=0.05)


def copy_case(tmp_path, edit):
    lines = (CASES / "wrdata_pulse_rc.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_read_wrdata_skips_blank_lines(tmp_path):
    path = copy_case(tmp_path, lambda lines: lines[:5] + [""] + lines[5:] + ["", "  "])
    assert read_wrdata(path, ["v(in)"])["time"].size == 109


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(in)"])


def test_read_wrdata_missing_name():
    with pytest.raises(ValueError, match="v\\(div\\)"):
        read_wrdata(CASES / "wrdata_pulse_rc.txt", ["v(in)", "v(div)"])


@pytest.mark.parametrize("edit, problem", [
    (lambda lines: [], "empty"),
    (lambda lines: ["", "   "], "empty"),
    (lambda lines: lines[:1], "no data"),
    (lambda lines: lines[1:], "vector names"),
    (lambda lines: lines[:40] + [lines[40].rsplit(maxsplit=1)[0]] + lines[41:], ":41: 3 columns"),
    (lambda lines: lines[:40] + [lines[40] + " 1.0"] + lines[41:], ":41: 5 columns"),
    (lambda lines: lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:], ":41: not a number"),
    (lambda lines: lines[:40] + [lines[40].rsplit(maxsplit=1)[0] + " nan"] + lines[41:], ":41: NaN"),
    (lambda lines: lines[:60] + lines[:1] + lines[61:], ":61: not a number"),
    (lambda lines: [lines[0] + " v(out)"] + [line + " 0.0" for line in lines[1:]], "appears 2 times"),
])
def test_read_wrdata_refuses_garbled_files(tmp_path, edit, problem):
    with pytest.raises(ValueError, match=problem):
        read_wrdata(copy_case(tmp_path, edit), ["v(in)", "v(out)"])


# CYCLE LOGS

LOG = """cycle d s m phi integrator code ratio dtc gear gain
0 1 3.0000 0.400000 0.612305 140.000000 140 17 101 0 40.50000
1 -1 2.0000 -0.200000 -0.287109 139.987500 139 15 77 0 40.42090
2 1 3.0000 0.600000 0.805664 140.003906 141 18 118 0 40.50000
"""


def test_read_cycle_log_by_name(tmp_path):
    path = tmp_path / "cycles.log"
    path.write_text(LOG)
    log = read_cycle_log(path, ("integrator", "phi", "dtc"))
    assert log["integrator"].tolist() == [140.0, 139.9875, 140.003906]
    assert log["phi"].tolist() == [0.612305, -0.287109, 0.805664]
    assert log["dtc"].tolist() == [101, 77, 118]


def test_read_cycle_log_follows_the_header(tmp_path):
    path = tmp_path / "cycles.log"
    lines = [line.split() for line in LOG.splitlines()]
    order = [10, 5, 0, 8, 4, 1, 2, 3, 6, 7, 9]
    path.write_text("\n".join(" ".join(line[index] for index in order) for line in lines) + "\n")
    log = read_cycle_log(path, ("integrator", "dtc", "gain"))
    assert log["integrator"].tolist() == [140.0, 139.9875, 140.003906]
    assert log["dtc"].tolist() == [101, 77, 118]
    assert log["gain"].tolist() == [40.5, 40.4209, 40.5]


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    (LOG.splitlines()[0] + "\n", "no rows"),
    (LOG.replace("integrator", "integral"), "no column integrator"),
    (LOG.replace("gear gain", "gear phi"), "repeats"),
    (LOG.replace("139.987500", "139.98x"), ":3: a field is not a number"),
    (LOG.replace(" 77 0 40.42090", " 77 0"), ":3: 10 columns"),
    (LOG.replace("0.805664", "nan"), ":4: NaN"),
    ("\n".join(LOG.splitlines()[1:]) + "\n", "not column names"),
])
def test_read_cycle_log_refuses_garbled_logs(tmp_path, text, problem):
    path = tmp_path / "cycles.log"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        read_cycle_log(path, ("phi", "integrator"))


def test_read_cycle_log_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cycle_log(tmp_path / "absent.log", ("phi",))
