import dataclasses

import numpy as np

from rhifrac.model.plant import REFERENCE_HZ

FRACTION_BITS = 19
HARMONICS = 24
NEIGHBOURS = 256         # bins each side of a line for its floor
RUN_CYCLES = 2**20

# CHANNELS
# Offsets in whole words of 250 MHz / 2^19 (476.8 Hz): 10.01, 30.04, 100.1, 299.9, 999.9 and
# 1999.9 kHz. A base of p/q is the nearest word, so its q-th line also carries the word's own
# remainder (1/3 + 1 word, 1/5 + 2 words).
INTEGER = 17
BASES = {"integer": (INTEGER, 0, 1), "1/2": (16, 1, 2), "1/3": (16, 1, 3), "1/4": (16, 1, 4), "1/5": (16, 1, 5)}
OFFSET_WORDS = (21, 63, 210, 629, 2097, 4194)


def channel_word(base, offset_words):
    integer, numerator, denominator = BASES[base]
    return (integer << FRACTION_BITS) + round(numerator * 2**FRACTION_BITS / denominator) + offset_words


def channels():
    """The sweep's channels as (base, offset in words, frequency word)."""
    return [(base, offset, channel_word(base, offset)) for base in BASES for offset in OFFSET_WORDS]


@dataclasses.dataclass(frozen=True)
class Line:
    harmonic: int
    bin: int
    frequency_hz: float
    dbc: float
    floor_dbc: float


def line_bins(fcw, cycles, harmonics=HARMONICS):
    """Bins of the fractional lines k * frac mod 1, folded into 0 to f_ref / 2, first harmonic first.

    With a run of 2^20 cycles and a 19-bit fraction every line falls exactly on a bin, and
    a word for which this does not hold is refused.
    """
    frac = int(fcw) % 2**FRACTION_BITS
    if (cycles * frac) % 2**FRACTION_BITS:
        raise ValueError(f"the lines of word {fcw} do not fall on bins of a {cycles}-cycle run")
    step = cycles * frac // 2**FRACTION_BITS
    found = {}
    for k in range(1, harmonics + 1):
        position = (k * step) % cycles
        folded = min(position, cycles - position)
        if folded and folded not in found:
            found[folded] = k
    return [(k, position) for position, k in found.items()]


def power_dbc(phase_cycles):
    """Each bin's phase power as dBc of the carrier, rectangular window, mean removed.

    A phase line of peak A radians on a bin reads 20 log10(A / 2), one sideband.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or phase.size < 256:
        raise ValueError("a phase record must be one-dimensional and hold at least 256 cycles")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record holds NaN or inf")
    spectrum = np.fft.rfft(2 * np.pi * (phase - phase.mean())) / phase.size
    return 10 * np.log10(np.maximum(np.abs(spectrum) ** 2, 1e-300))


def floor_dbc(power, position, excluded, neighbours=NEIGHBOURS):
    """Noise in one bin near a line, from the median of its neighbours.

    The median of exponentially distributed bin powers is ln 2 times their mean, so it is
    divided by ln 2 to give the mean power in the line's resolution bandwidth.
    """
    low, high = max(1, position - neighbours), min(power.size - 1, position + neighbours + 1)
    chosen = [index for index in range(low, high) if index not in excluded]
    if len(chosen) < 8:
        raise ValueError(f"too few bins beside bin {position} for a floor")
    linear = 10 ** (power[chosen] / 10)
    return float(10 * np.log10(np.median(linear) / np.log(2)))


def measure_lines(phase_cycles, fcw, harmonics=HARMONICS):
    """Every fractional line of a record at its known bin, with the floor beside it."""
    power = power_dbc(phase_cycles)
    cycles = np.asarray(phase_cycles).size
    bins = line_bins(fcw, cycles, harmonics)
    excluded = {position for _, position in bins} | {0}
    return [Line(harmonic=k, bin=position, frequency_hz=position * REFERENCE_HZ / cycles, dbc=float(power[position]),
                 floor_dbc=floor_dbc(power, position, excluded)) for k, position in bins]


def worst(lines_by_case):
    """The highest line over every case, as (case, line); cases map to lists of lines."""
    best = None
    for case, lines in lines_by_case.items():
        for line in lines:
            if best is None or line.dbc > best[1].dbc:
                best = (case, line)
    if best is None:
        raise ValueError("no lines to compare")
    return best
