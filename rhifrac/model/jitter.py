import dataclasses

import numpy as np
from scipy import signal

from rhifrac.model.plant import REFERENCE_HZ, REFERENCE_PERIOD

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e6
OUTPUT_HZ = 4.2e9
GRID_POINTS = 2000
OSCILLATOR_SOURCES = ("ring", "header", "dac", "bias")


# QUANTIZER

@dataclasses.dataclass(frozen=True)
class Quantizer:
    sigma: float                # latch input, cycles rms
    gain: float                 # sqrt(2/pi)/sigma
    regression_gain: float      # E[d x]/E[x^2]
    decision_noise: float       # var(d - K x), per sample
    floor: float                # decision noise over K^2, cycles^2 a sample

    @property
    def floor_density(self):
        """One-sided S_phi of the in-band error of phi, rad^2/Hz."""
        return 2 * (2 * np.pi) ** 2 * self.floor / REFERENCE_HZ


def quantizer(latch_input, decision):
    """Quantizer gain and in-band floor of the PML from its latch input and decisions (True = +1)."""
    x = np.asarray(latch_input, dtype=float)
    d = np.where(np.asarray(decision, dtype=bool), 1.0, -1.0)
    if x.shape != d.shape or x.size < 64:
        raise ValueError("latch input and decisions must be equal and hold at least 64 samples")
    x = x - x.mean()
    sigma = float(np.sqrt(np.mean(x * x)))
    if not sigma > 0:
        raise ValueError("the latch input does not move")
    gain = np.sqrt(2 / np.pi) / sigma
    regression = float(np.mean(d * x) / np.mean(x * x))
    noise = float(np.var(d - gain * x))
    return Quantizer(sigma=sigma, gain=gain, regression_gain=regression, decision_noise=noise, floor=noise / gain**2)


def error_spectrum(phi, phase, segment=4096):
    """One-sided PSD in rad^2/Hz of phi against the true phase that it pairs with (the next period's start).

    phi and phase are per-cycle records in cycles of one lane; phi of cycle k estimates the
    output phase at the start of cycle k+1.
    """
    phi = np.asarray(phi, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if phi.shape != phase.shape or phi.ndim != 1 or phi.size < 2 * segment:
        raise ValueError(f"phi and phase must be equal records of at least {2 * segment} cycles")
    error = phi[:-1] - phase[1:]
    frequency, density = signal.welch(error - error.mean(), fs=REFERENCE_HZ, nperseg=segment, detrend="linear")
    return frequency[1:], density[1:] * (2 * np.pi) ** 2


# LOOP TRANSFERS

@dataclasses.dataclass(frozen=True)
class Gains:
    kp: float                   # codes per cycle
    ki: float                   # codes per cycle, each reference period


def frequency_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def open_loop(frequency, gains, k_dco_hz_per_lsb, quantizer_gain):
    """Loop gain of the sampled loop, one sample a reference period.

    The PI acts on phi, which follows the output phase through the PML's first-order loop
    of gain K; the code that edge k's decision sets lands at the next rising edge and holds
    for that whole period, so the oscillator integrates c[k-1] over period k.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency) * REFERENCE_PERIOD)
    inverse = 1 / z
    oscillator = k_dco_hz_per_lsb * REFERENCE_PERIOD * inverse / (z - 1)
    filter_ = gains.kp + gains.ki / (1 - inverse)
    pml = quantizer_gain / (1 - (1 - quantizer_gain) * inverse)
    return oscillator * filter_ * pml


def transfers(frequency, gains, k_dco_hz_per_lsb, quantizer_gain):
    """H (phi error to output), 1 - H (free-running phase to output), and code error to output in cycles."""
    loop = open_loop(frequency, gains, k_dco_hz_per_lsb, quantizer_gain)
    z = np.exp(2j * np.pi * np.asarray(frequency) * REFERENCE_PERIOD)
    high_pass = 1 / (1 + loop)
    code = k_dco_hz_per_lsb * REFERENCE_PERIOD / z / (z - 1) * high_pass
    return loop * high_pass, high_pass, code


def stable(gains, k_dco_hz_per_lsb, quantizer_gain):
    """True when every closed-loop pole lies inside the unit circle."""
    g = k_dco_hz_per_lsb * REFERENCE_PERIOD
    # Open loop as N(z)/D(z) in rising powers of z^-1, then the poles of D + N. np.convolve
    # keeps the leading zero of the oscillator's delay, which np.polymul would drop.
    oscillator_num = np.array([0, 0, g])                          # z^-2 g
    oscillator_den = np.array([1.0, -1.0])                        # 1 - z^-1
    filter_num = np.array([gains.kp + gains.ki, -gains.kp])
    filter_den = np.array([1.0, -1.0])
    pml_num = np.array([quantizer_gain])
    pml_den = np.array([1.0, -(1 - quantizer_gain)])
    numerator = np.convolve(np.convolve(oscillator_num, filter_num), pml_num)
    denominator = np.convolve(np.convolve(oscillator_den, filter_den), pml_den)
    size = max(numerator.size, denominator.size)
    characteristic = np.pad(denominator, (0, size - denominator.size)) + np.pad(numerator, (0, size - numerator.size))
    return bool(np.all(np.abs(np.roots(characteristic)) < 1))


def bandwidth(frequency, closed_loop):
    """Highest frequency where |H| is still above 1/sqrt(2), by interpolation on the grid."""
    magnitude = np.abs(closed_loop)
    above = np.flatnonzero(magnitude >= 1 / np.sqrt(2))
    if above.size == 0:
        raise ValueError("|H| stays under -3 dB over the whole grid")
    last = above[-1]
    if last + 1 >= frequency.size:
        raise ValueError("|H| is still over -3 dB at the top of the grid")
    level = np.log(1 / np.sqrt(2))
    low, high = np.log(magnitude[last]), np.log(magnitude[last + 1])
    share = (low - level) / (low - high)
    return float(np.exp(np.log(frequency[last]) + share * np.log(frequency[last + 1] / frequency[last])))


# OUTPUT NOISE AND JITTER

def integrate(frequency, density):
    """Integral of a one-sided density over its grid, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("density and frequency must be equal and the frequency must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    weighted = density * frequency
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(np.log(frequency))))


def jitter_ps(frequency, density, output_hz=OUTPUT_HZ):
    """rms jitter in ps of a one-sided S_phi in rad^2/Hz of an output at output_hz."""
    return float(np.sqrt(integrate(frequency, density)) / (2 * np.pi * output_hz) * 1e12)


def resample(frequency, source_frequency, density):
    """A measured density onto another grid, log-log, held flat beyond its ends."""
    positive = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(positive)))


def output_noise(frequency, gains, plant, quantizer_gain, phi_error, code_error=None, output_hz=OUTPUT_HZ):
    """Closed-loop output S_phi in rad^2/Hz by source.

    phi_error is (frequency, density) of phi against the true phase in rad^2/Hz at the channel;
    code_error is (frequency, density) of the DAC's sigma-delta error in codes^2/Hz.
    """
    closed, high_pass, code = transfers(frequency, gains, plant.k_dco_hz_per_lsb, quantizer_gain)
    sources = {}
    for name, density in plant.ring_noise.at(frequency, output_hz).items():
        sources[name] = np.abs(high_pass) ** 2 * density
    sources["quantizer"] = np.abs(closed) ** 2 * resample(frequency, *phi_error)
    if code_error is not None:
        cycles = np.abs(code) ** 2 * resample(frequency, *code_error)
        sources["dac_sigma_delta"] = cycles * (2 * np.pi) ** 2
    return sources


def jitter_by_source(frequency, sources, output_hz=OUTPUT_HZ):
    figures = {name: jitter_ps(frequency, density, output_hz) for name, density in sources.items()}
    figures["total"] = float(np.sqrt(sum(value**2 for value in figures.values())))
    return figures
