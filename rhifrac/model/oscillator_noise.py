import math
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

# EDGES

def edge_times(time, value):
    """Zero crossings of value, each from a cubic through the four samples around it.

    Returns the times and a bool array that is True for a rising crossing.
    Linear interpolation between samples 2 ps apart errs by up to about 15 fs
    on the ring's output, which is a tenth of a small kick's shift.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if time.size < 4 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("a waveform needs at least 4 finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")

    positive = value >= 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    index = index[(index >= 1) & (index + 2 < time.size)]
    if index.size == 0:
        return np.empty(0), np.empty(0, dtype=bool)

    # cubic through samples i-1 .. i+2, in time relative to sample i
    offsets = np.arange(-1, 3)
    x = time[index[:, None] + offsets] - time[index, None]
    y = value[index[:, None] + offsets]
    coefficients = np.linalg.solve(np.stack([x**3, x**2, x, np.ones_like(x)], axis=-1), y[..., None])[..., 0]
    span = x[:, 2]

    # Newton from the linear estimate, kept inside the bracket
    root = -y[:, 1] * span / (y[:, 2] - y[:, 1])
    for _ in range(8):
        a, b, c, d = coefficients.T
        slope = 3 * a * root**2 + 2 * b * root + c
        root = np.clip(root - (((a * root + b) * root + c) * root + d) / slope, 0, span)
    a, b, c, d = coefficients.T
    residual = np.abs(((a * root + b) * root + c) * root + d)
    if np.any(residual > 1e-6 * np.abs(y[:, 1:3]).max(axis=1) + 1e-12):
        raise ValueError("a crossing did not converge")
    return time[index] + root, y[:, 2] > y[:, 1]


def cycle_phase(times, rising_edges):
    """Phase in cycles of each time, counted from the last rising edge before it."""
    times = np.asarray(times, dtype=float)
    rising_edges = np.asarray(rising_edges, dtype=float)
    slot = np.searchsorted(rising_edges, times, side="right") - 1
    if np.any(slot < 0) or np.any(slot + 1 >= rising_edges.size):
        raise ValueError("a time lies outside the span of the rising edges")
    start, stop = rising_edges[slot], rising_edges[slot + 1]
    return (times - start) / (stop - start)


# KICKS

def kick_shifts(reference_edges, kicked_edges, kick_times, skip=0.12e-9, max_rms=5e-15):
    """Settled edge shift in seconds that each kick leaves, against the unkicked run.

    The edges of both runs are paired in order. After a kick their difference
    steps and then creeps for a few hundred picoseconds while slow nodes
    (vring, the band's tune nodes) settle, which a window of edges before the
    next kick would take as part of the next kick. Every kick is therefore
    fitted as a step plus an exponential tail, with one time constant for all
    and earlier tails carried on. Edges within skip after a kick are left out.
    Returns the steps, the time constant and the rms residual.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if reference.size < 8 or kicked.size < 8:
        raise ValueError("too few edges to pair")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must be increasing")
    if abs(reference.size - kicked.size) > 1:
        raise ValueError(f"the runs have {reference.size} and {kicked.size} edges")
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    spacing = np.median(np.diff(reference))
    difference = kicked - reference
    if np.any(np.abs(difference) > spacing / 4):
        raise ValueError("the edges of the two runs do not pair")

    since = reference[:, None] - kick_times[None, :]
    used = ~np.any((since >= 0) & (since < skip), axis=1)
    slot = np.searchsorted(kick_times, reference[used], side="right") - 1
    if np.count_nonzero(slot < 0) < 2:
        raise ValueError("fewer than 2 edges before the first kick")
    counts = np.bincount(slot[slot >= 0], minlength=kick_times.size)
    if np.any(counts < 3):
        raise ValueError(f"kick {int(np.argmax(counts < 3))} is followed by fewer than 3 edges before the next")

    since = since[used]
    after = since >= 0
    held = np.where(after, since, 0)

    def fit(log_tau):
        tail = np.where(after, np.exp(-held / math.exp(log_tau)), 0)
        design = np.column_stack([np.ones(since.shape[0]), after, tail])
        solution = np.linalg.lstsq(design, difference[used], rcond=None)[0]
        return math.sqrt(np.mean((difference[used] - design @ solution)**2)), solution[1:1 + kick_times.size]

    # coarse grid, then a bounded search around its best point
    grid = np.log(np.geomspace(0.05e-9, 2e-9, 31))
    coarse = int(np.argmin([fit(log_tau)[0] for log_tau in grid]))
    bounds = grid[max(coarse - 1, 0)], grid[min(coarse + 1, grid.size - 1)]
    log_tau = optimize.minimize_scalar(lambda x: fit(x)[0], bounds=bounds, method="bounded",
                                       options={"xatol": 1e-4}).x
    rms, steps = fit(log_tau)
    tau = math.exp(log_tau)
    if rms > max_rms:
        raise ValueError(f"steps with tails leave {rms:.3g} s rms, more than {max_rms:.3g} s")
    return steps, tau, rms


def check_linear(full_shift, half_shift, tolerance=0.05, floor=2e-15):
    """Raise unless a kick of half the charge moved the edges by half as much."""
    full_shift, half_shift = float(full_shift), float(half_shift)
    error = abs(half_shift - full_shift / 2)
    if abs(full_shift) < 4 * floor:
        raise ValueError(f"the full kick moved the edges by only {full_shift:.3g} s, too little to judge")
    if error > tolerance * abs(full_shift) / 2 + floor:
        raise ValueError(f"half the charge shifted the edges by {half_shift:.4g} s against "
                         f"{full_shift:.4g} s for the whole charge")
    return half_shift / full_shift


def periodic_isf(phase, isf, grid):
    """ISF samples at scattered phases, interpolated onto a phase grid by a periodic cubic spline.

    Straight lines between a dozen samples would cut the peaks of the ISF
    and lower its mean square by several per cent.
    """
    phase = np.asarray(phase, dtype=float) % 1.0
    isf = np.asarray(isf, dtype=float)
    if phase.size < 4 or phase.shape != isf.shape:
        raise ValueError("an ISF needs at least 4 samples, one for each phase")
    if not np.all(np.isfinite(isf)):
        raise ValueError("the ISF holds NaN or inf")
    order = np.argsort(phase)
    phase, isf = phase[order], isf[order]
    if np.any(np.diff(phase) < 1e-6) or phase[-1] - phase[0] > 1 - 1e-6:
        raise ValueError("two ISF samples share a phase")
    spline = interpolate.CubicSpline(np.append(phase, phase[0] + 1), np.append(isf, isf[0]), bc_type="periodic")
    return spline((np.asarray(grid, dtype=float) - phase[0]) % 1.0 + phase[0])


# CONVERSION

def phase_psd(frequency, f_osc, isf, psd, white, parts=False):
    """S_phi(f) in rad^2/Hz (one-sided, L = S_phi / 2) of one noise source.

    isf (M,) is h(tau) of the source in seconds of edge shift per coulomb,
    positive when the edges come later, on a uniform grid of M phases tau of
    the cycle. psd (M, F) is its one-sided current PSD in A^2/Hz at those
    phases and frequencies, and white (M,) its level at the oscillation
    frequency. A source between nodes a and b (a channel) has h = h_a - h_b.

    A current i(t) moves the edges at the rate dx/dt = h(omega0 t) i(t), and the
    phase by omega0 x. The current has two independent parts:
    - the white part W(tau), flat to far above f_osc (channel thermal noise),
      which every harmonic of h folds down, so it counts by the cycle average
      of h^2 W;
    - the excess E(tau, f) = S_i(tau, f) - W(tau) at low frequency (flicker,
      the bias filter's noise), which only the average of h converts, so it
      counts by the square of the cycle average of h sqrt(E).

        S_phi(f) = omega0^2 / (2 pi f)^2 * ( <h^2 W> + <h sqrt(E(f))>^2 )

    For a white source this is Hajimiri and Lee's 1/f^2 law, and for flicker
    their 1/f^3 law with Gamma_dc = c0 / 2 ("A General Theory of Phase Noise in
    Electrical Oscillators", sections III and IV), since omega0 h = Gamma / q_max.
    With parts=True the white and the excess terms are returned apart.
    """
    frequency = np.asarray(frequency, dtype=float)
    isf = np.asarray(isf, dtype=float)
    psd = np.asarray(psd, dtype=float)
    white = np.asarray(white, dtype=float)
    if psd.shape != (isf.size, frequency.size) or white.shape != isf.shape:
        raise ValueError(f"shapes disagree: isf {isf.shape}, psd {psd.shape}, white {white.shape}, "
                         f"frequency {frequency.shape}")
    if np.any(psd < 0) or np.any(white < 0) or np.any(frequency <= 0) or f_osc <= 0:
        raise ValueError("PSDs must not be negative and frequencies must be positive")

    omega = 2 * math.pi * f_osc
    scale = omega**2 / (2 * math.pi * frequency)**2
    excess = np.clip(psd - white[:, None], 0, None)
    white_term = scale * np.mean(isf**2 * white)
    excess_term = scale * np.mean(isf[:, None] * np.sqrt(excess), axis=0)**2
    if parts:
        return white_term, excess_term
    return white_term + excess_term


def frequency_sensitivity(f_osc, isf):
    """df/dI in Hz/A for a DC current into the node, from its ISF on a uniform phase grid."""
    return -f_osc * float(np.mean(isf))


def agreement_db(measured, predicted):
    """20 log10 of the ratio of two sensitivities, which must have the same sign."""
    if measured == 0 or predicted == 0 or (measured > 0) != (predicted > 0):
        raise ValueError(f"sensitivities {measured:.4g} and {predicted:.4g} differ in sign")
    return 20 * math.log10(measured / predicted)


def crossing_frequency(frequency, steep, shallow):
    """The first frequency where the steeper curve falls to the shallower one, log-interpolated.

    Returns None when steep lies under shallow over the whole grid and raises
    when it stays above within the grid.
    """
    frequency, steep, shallow = (np.asarray(array, dtype=float) for array in (frequency, steep, shallow))
    ratio = np.log(steep / shallow)
    if ratio[0] <= 0:
        return None
    below = np.flatnonzero(ratio <= 0)
    if below.size == 0:
        raise ValueError(f"the corner lies above {frequency[-1]:.4g} Hz")
    i = below[0]
    share = ratio[i - 1] / (ratio[i - 1] - ratio[i])
    return float(np.exp(np.log(frequency[i - 1]) + share * np.log(frequency[i] / frequency[i - 1])))


def l_dbc(s_phi):
    """L(f) in dBc/Hz from S_phi(f) in rad^2/Hz."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# RUN FILES

def read_raw(path):
    """Names and values (points, variables) of a real binary ngspice raw file."""
    path = Path(path)
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        listed = header[header.index("Variables:") + 1:]
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    names = [line.split()[1] for line in listed if line.strip()]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise ValueError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: NaN or inf in the data")
    return names, values


def read_noise(path, names, sweep):
    """Noise densities from a raw file of ngspice's noise1 plot, squared to PSDs."""
    listed, values = read_raw(path)
    column = {}
    for index, name in enumerate(listed):
        column.setdefault(name.lower(), index)
    if "frequency" not in column:
        raise ValueError(f"{path}: no frequency scale")
    frequency = values[:, column["frequency"]]
    if frequency.shape != np.shape(sweep) or not np.allclose(frequency, sweep, rtol=1e-6):
        raise ValueError(f"{path}: frequency sweep differs from the one asked for")
    spectra = {}
    for name in names:
        if name.lower() not in column:
            raise ValueError(f"{path}: no vector {name}")
        density = values[:, column[name.lower()]]
        if np.any(density < 0):
            raise ValueError(f"{path}: {name} holds a negative density")
        spectra[name] = density**2
    return spectra


def white_level(sweep, psd, f_osc):
    """PSD at the oscillation frequency, log-interpolated along the last axis."""
    sweep = np.asarray(sweep, dtype=float)
    if not sweep[0] < f_osc < sweep[-1]:
        raise ValueError(f"the sweep {sweep[0]:.3g} to {sweep[-1]:.3g} Hz does not hold {f_osc:.4g} Hz")
    logs = np.log(np.clip(psd, 1e-300, None))
    i = np.searchsorted(sweep, f_osc) - 1
    share = math.log(f_osc / sweep[i]) / math.log(sweep[i + 1] / sweep[i])
    return np.exp(logs[..., i] * (1 - share) + logs[..., i + 1] * share)
