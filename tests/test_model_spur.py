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


def test_tone_at_half_the_reference_reads_one_sideband():
    # A phase that alternates every reference cycle is a tone at f_ref / 2 of peak A.
    cycles = 2**16
    amplitude = 0.0632                                 # -30 dBc
    record = amplitude / (2 * np.pi) * (-1.0) ** np.arange(cycles)
    power = spur.power_dbc(record)
    assert power[-1] == pytest.approx(-30, abs=0.01)
    assert spur.power_dbc(line(cycles, cycles // 4, amplitude))[cycles // 4] == pytest.approx(-30, abs=0.01)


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


# CHANNELS

def test_sweep_covers_both_sides_of_every_base_across_the_range():
    found = spur.channels()
    assert len(found) == len(spur.BASES) * len(spur.OFFSET_WORDS) * 2
    assert {1, 2, 5, 10, 21, 4194} <= set(spur.OFFSET_WORDS)
    for base in spur.BASES:
        offsets = [channel.offset_words for channel in found if channel.base == base]
        assert sorted(offsets) == sorted([offset for offset in spur.OFFSET_WORDS] + [-offset for offset in spur.OFFSET_WORDS])
    assert {channel.integer for channel in found} == set(range(14, 20))
    frequency = np.array([channel.fcw for channel in found]) * 250e6 / 2**19
    assert frequency.min() >= 3.6e9 and frequency.max() <= 4.8e9
    assert len({channel.fcw for channel in found}) == len(found)


def test_channel_words():
    assert spur.channel_word("1/2", 2, 16) == (16 << 19) + (1 << 18) + 2
    assert spur.channel_word("integer", -1, 15) == (15 << 19) - 1
    assert spur.channel_word("1/3", 21) == (16 << 19) + 174763 + 21


# OFF THE LINE GRID

HALF_TWO = spur.channel_word("1/2", 2, 16)


def test_tone_off_the_grid_is_caught_at_its_level():
    # At 1/2 + 2 words the even lines sit every 4 bins of 2^19 cycles, so bin 2 (953.7 Hz) is
    # off the grid.
    cycles = 2**19
    bins = dict(spur.line_bins(HALF_TWO, cycles))
    assert bins[2] == 4 and 2 not in bins.values()
    noise = np.random.default_rng(6).normal(0, 1e-4, cycles)
    record = line(cycles, 2, 0.0632) + line(cycles, 4, 0.02) + noise       # -30 and -40 dBc
    lines, off = spur.measure(record, HALF_TWO)
    assert off.bin == 2
    assert off.frequency_hz == pytest.approx(953.67, abs=0.01)
    assert off.dbc == pytest.approx(-30, abs=0.3)
    assert off.floor_dbc < -70
    assert {found.harmonic: found for found in lines}[2].dbc == pytest.approx(-40, abs=0.3)

    _, doubled = spur.measure(line(cycles, 2, 2 * 0.0632) + noise, HALF_TWO)
    assert doubled.dbc == pytest.approx(-24, abs=0.3)


def test_skirt_inside_the_exclusion_is_left_out():
    # One word is 2 bins of 2^20 cycles: a strong tone at bin 1 (238 Hz) is the carrier's own,
    # and a weak one at one word and one further out are found.
    cycles = 2**20
    assert spur.carrier_bins(cycles) == 2
    skirt = line(cycles, 1, 0.632)                                           # -10 dBc
    _, off = spur.measure(skirt + line(cycles, 1001, 0.002), HALF_TWO)       # -60 dBc
    assert off.bin == 1001
    assert off.dbc == pytest.approx(-60, abs=0.3)
    _, edge = spur.measure(skirt + line(cycles, 2, 0.002), HALF_TWO)
    assert edge.bin == 2


def test_tone_between_bins_reads_at_most_4_db_low():
    cycles = 2**19
    index = np.arange(cycles)
    record = 0.02 / (2 * np.pi) * np.cos(2 * np.pi * 1001.5 * index / cycles)
    _, off = spur.measure(record, HALF_TWO)
    assert off.bin in (1001, 1002)
    assert -40 - 3.95 < off.dbc < -40


def test_garbled_record():
    record = np.zeros(4096)
    record[7] = np.nan
    with pytest.raises(ValueError):
        spur.power_dbc(record)
    with pytest.raises(ValueError):
        spur.power_dbc(np.zeros((2, 4096)))
