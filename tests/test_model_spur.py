import json
from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import spur

CASE = Path(__file__).parent / "cases" / "spur_integer_10khz.json"
CYCLES = 2**20


def line(cycles, position, amplitude, phase=0.3):
    """A phase line of peak amplitude radians on a bin, in cycles."""
    index = np.arange(cycles)
    return amplitude / (2 * np.pi) * np.cos(2 * np.pi * position * index / cycles + phase)


def test_case_channel_line_falls_on_its_bin():
    case = json.loads(CASE.read_text())
    bins = spur.line_bins(case["fcw"], case["cycles"])
    k, position = bins[0]
    assert k == 1
    assert position * 250e6 / case["cycles"] == pytest.approx(case["line_hz"], abs=1e-6)
    assert case["fcw"] == spur.channel_word("integer", 21)


def test_lines_fold_into_the_first_half():
    # 16 + (1 - 21/2^19): the first line sits 42 bins below f_ref and folds to bin 42.
    bins = spur.line_bins((17 << 19) - 21, CYCLES, harmonics=2)
    assert bins == [(1, 42), (2, 84)]


def test_word_off_the_bins_is_refused():
    with pytest.raises(ValueError):
        spur.line_bins((16 << 19) + 3, 2**16 + 1)


def test_known_line_within_half_a_db():
    amplitude = 0.02                                   # -40 dBc
    position = spur.line_bins(spur.channel_word("integer", 21), CYCLES)[0][1]
    noise = np.random.default_rng(3).normal(0, 1e-3, CYCLES)
    record = line(CYCLES, position, amplitude) + noise
    found = spur.measure_lines(record, spur.channel_word("integer", 21))[0]
    expected = 20 * np.log10(amplitude / 2)
    assert found.dbc == pytest.approx(expected, abs=0.5)
    assert found.frequency_hz == pytest.approx(10013.58, abs=0.01)

    # twice the amplitude reads 6 dB higher and must fail the same check
    doubled = spur.measure_lines(line(CYCLES, position, 2 * amplitude) + noise, spur.channel_word("integer", 21))[0]
    assert abs(doubled.dbc - expected) > 0.5


def test_bin_and_sign_errors_are_seen():
    channel = spur.channel_word("1/3", 21)
    bins = dict(spur.line_bins(channel, CYCLES))
    position = bins[3]
    amplitude = 0.02
    record = line(CYCLES, position, amplitude)
    power = spur.power_dbc(record)
    assert power[position] == pytest.approx(20 * np.log10(amplitude / 2), abs=0.01)
    assert power[position + 1] < power[position] - 60
    assert power[position - 1] < power[position] - 60

    # A line of the wrong sign of offset (the carrier below 1/3) is on another bin.
    mirrored = dict(spur.line_bins(spur.channel_word("1/3", -21), CYCLES))[3]
    assert mirrored != position
    lines = {found.harmonic: found for found in spur.measure_lines(record, spur.channel_word("1/3", -21))}
    assert lines[3].dbc < -100


def test_white_noise_floor_within_1_db():
    sigma = 1e-3                                       # cycles rms a sample
    record = np.random.default_rng(4).normal(0, sigma, CYCLES)
    expected = 10 * np.log10((2 * np.pi * sigma) ** 2 / CYCLES)
    for found in spur.measure_lines(record, spur.channel_word("integer", 2097)):
        assert found.floor_dbc == pytest.approx(expected, abs=1.0)
        assert found.dbc < expected + 12


def test_floor_from_the_median_alone_would_read_low():
    record = np.random.default_rng(5).normal(0, 1e-3, CYCLES)
    power = spur.power_dbc(record)
    median = 10 * np.log10(np.median(10 ** (power[1000:2000] / 10)))
    expected = 10 * np.log10((2 * np.pi * 1e-3) ** 2 / CYCLES)
    assert expected - median > 1.0


def test_worst_picks_the_highest_in_either_order():
    low = spur.Line(harmonic=1, bin=42, frequency_hz=1e4, dbc=-50.0, floor_dbc=-60.0)
    high = spur.Line(harmonic=2, bin=84, frequency_hz=2e4, dbc=-30.0, floor_dbc=-60.0)
    assert spur.worst({"a": [low], "b": [high]}) == ("b", high)
    assert spur.worst({"b": [high], "a": [low]}) == ("b", high)
    assert spur.worst({"a": [high, low]}) == ("a", high)
    with pytest.raises(ValueError):
        spur.worst({"a": []})


def test_garbled_record():
    record = np.zeros(4096)
    record[7] = np.nan
    with pytest.raises(ValueError):
        spur.power_dbc(record)
    with pytest.raises(ValueError):
        spur.power_dbc(np.zeros((2, 4096)))
