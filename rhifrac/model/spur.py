import dataclasses

import numpy as np

from rhifrac.model.plant import REFERENCE_HZ

FRACTION_BITS = 19
WORD_HZ = REFERENCE_HZ / 2**FRACTION_BITS
HARMONICS = 24
NEIGHBOURS = 256         # bins each side of a line for its floor
RUN_CYCLES = 2**20           # every line of a 19-bit fraction falls on a bin
LOWEST_HZ, HIGHEST_HZ = 3.6e9, 4.8e9

# CHANNELS
# Offsets in whole words of 250 MHz / 2^19 (476.8 Hz), on both sides of each base: 0.48, 0.95,
# 2.38, 4.77, 10.01, 30.04, 100.1, 299.9, 999.9 and 1999.9 kHz. A base of p/q is the nearest
# word, so its q-th line also carries the word's own remainder (1/3 + 1 word, 1/5 + 2 words).
# Each base steps through its integer parts from one offset to the next, so that the sweep
# spans 3.6 to 4.8 GHz without multiplying its channels.
BASES = {"integer": (0, 1), "1/2": (1, 2), "1/3": (1, 3), "1/4": (1, 4), "1/5": (1, 5)}
INTEGER_PARTS = {"integer": (15, 16, 17, 18, 19), "1/2": (14, 15, 16, 17, 18), "1/3": (15, 16, 17, 18),
                 "1/4": (15, 16, 17, 18), "1/5": (15, 16, 17, 18)}
DEFAULT_INTEGER = {"integer": 17, "1/2": 16, "1/3": 16, "1/4": 16, "1/5": 16}
OFFSET_WORDS = (1, 2, 5, 10, 21, 63, 210, 629, 2097, 4194)

# AWAY FROM THE CARRIER
# Bins under one word from the carrier are left to the carrier's own wander, because the
# smallest channel offset puts its first line at one word and no slower movement can be told
# from the output sitting on a neighbouring word.
CARRIER_HZ = WORD_HZ


@dataclasses.dataclass(frozen=True)
class Channel:
    base: str
    integer: int
    offset_words: int
    fcw: int

    @property
    def name(self):
        base = str(self.integer) if self.base == "integer" else f"{self.integer} + {self.base}"
        return f"{base} {self.offset_words:+d} words"


def channel_word(base, offset_words, integer=None):
    numerator, denominator = BASES[base]
    integer = DEFAULT_INTEGER[base] if integer is None else integer
    return (integer << FRACTION_BITS) + round(numerator * 2**FRACTION_BITS / denominator) + offset_words


def channels():
    """The sweep's channels, every offset on both sides of every base."""
    found = []
    for base, parts in INTEGER_PARTS.items():
        for index, offset in enumerate(OFFSET_WORDS):
            for side, signed in enumerate((offset, -offset)):
                integer = parts[(2 * index + side) % len(parts)]
                found.append(Channel(base, integer, signed, channel_word(base, signed, integer)))
    return found


@dataclasses.dataclass(frozen=True)
class Line:
    harmonic: int
    bin: int
    frequency_hz: float
    dbc: float
    floor_dbc: float


@dataclasses.dataclass(frozen=True)
class OffGrid:
    bin: int
    frequency_hz: float
    dbc: float
    floor_dbc: float


def line_bins(fcw, cycles, harmonics=HARMONICS):
    """Bins of the fractional lines k * frac mod 1, folded into 0 to f_ref / 2, first harmonic first.

    With a run of a multiple of 2^19 cycles every line of a 19-bit fraction falls exactly on a
    bin, and a word for which this does not hold is refused.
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

    A phase line of peak A radians on a bin reads 20 log10(A / 2), one sideband, at f_ref / 2 too.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or phase.size < 256:
        raise ValueError("a phase record must be one-dimensional and hold at least 256 cycles")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record holds NaN or inf")
    spectrum = np.fft.rfft(2 * np.pi * (phase - phase.mean())) / phase.size
    # The bin at f_ref / 2 holds both sidebands of a tone there, so it is halved to read one.
    if phase.size % 2 == 0:
        spectrum[-1] /= 2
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


def carrier_bins(cycles):
    """Bins closer to the carrier than CARRIER_HZ, the mean's bin included."""
    return int(np.ceil(CARRIER_HZ * cycles / REFERENCE_HZ - 1e-9))


def measure(phase_cycles, fcw, harmonics=HARMONICS):
    """Every fractional line of a record at its known bin, and the largest bin off their grid.

    Both come with the floor beside them. The off-grid bin is searched from CARRIER_HZ to
    f_ref / 2. A tone between two bins reads up to 3.9 dB low there, the rectangular window's
    scalloping.
    """
    power = power_dbc(phase_cycles)
    cycles = np.asarray(phase_cycles).size
    bins = line_bins(fcw, cycles, harmonics)
    on_grid = {position for _, position in bins}
    excluded = on_grid | {0}
    lines = [Line(harmonic=k, bin=position, frequency_hz=position * REFERENCE_HZ / cycles, dbc=float(power[position]),
                  floor_dbc=floor_dbc(power, position, excluded)) for k, position in bins]

    searched = power.copy()
    searched[:carrier_bins(cycles)] = -np.inf
    searched[list(on_grid)] = -np.inf
    position = int(np.argmax(searched))
    if not np.isfinite(searched[position]):
        raise ValueError("no bin is left off the line grid and away from the carrier")
    off_grid = OffGrid(bin=position, frequency_hz=position * REFERENCE_HZ / cycles, dbc=float(power[position]),
                       floor_dbc=floor_dbc(power, position, excluded | {position}))
    return lines, off_grid


def measure_lines(phase_cycles, fcw, harmonics=HARMONICS):
    """Every fractional line of a record at its known bin, with the floor beside it."""
    return measure(phase_cycles, fcw, harmonics)[0]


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
