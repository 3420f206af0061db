import math

import numpy as np
import pytest

from rhifrac.model import oscillator_noise as noise

F_OSC = 4.2e9
OMEGA = 2 * math.pi * F_OSC
Q_MAX = 100e-15
GRID = np.arange(64) / 64
FREQUENCY = 1e3 * 10 ** (np.arange(52) / 10)


def hajimiri_white_dbc(gamma_rms, psd, offset):
    """L(offset) of a white current PSD, Hajimiri and Lee, eq. for the 1/f^2 region."""
    return 10 * math.log10(gamma_rms**2 / Q_MAX**2 * psd / (2 * (2 * math.pi * offset)**2))


def hajimiri_flicker_dbc(c0, psd, offset):
    """L(offset) of a 1/f current PSD through Gamma's DC term c0 / 2."""
    return 10 * math.log10(c0**2 / Q_MAX**2 * psd / (8 * (2 * math.pi * offset)**2))


def gamma(phase, c0=0.2):
    return c0 / 2 + 0.6 * np.cos(2 * np.pi * phase + 0.3) + 0.25 * np.cos(4 * np.pi * phase + 1.1)


# CONVERSION

def test_closed_forms_by_hand():
    assert hajimiri_white_dbc(0.5, 1e-22, 1e6) == pytest.approx(-104.99, abs=0.01)
    assert hajimiri_flicker_dbc(0.2, 1e-22, 1e4) == pytest.approx(-78.97, abs=0.01)


def test_white_noise_gives_hajimiri_and_lee():
    isf = gamma(GRID) / (OMEGA * Q_MAX)
    gamma_rms = math.sqrt(np.mean(gamma(GRID)**2))
    psd = np.full((GRID.size, FREQUENCY.size), 1e-22)
    s_phi = noise.phase_psd(FREQUENCY, F_OSC, isf, psd, psd[:, 0])
    expected = [hajimiri_white_dbc(gamma_rms, 1e-22, f) for f in FREQUENCY]
    assert noise.l_dbc(s_phi) == pytest.approx(expected, abs=0.1)


def test_cyclostationary_white_noise_takes_the_effective_isf():
    modulation = 0.5 + 0.5 * np.sin(2 * np.pi * GRID)**2
    isf = gamma(GRID) / (OMEGA * Q_MAX)
    white = 1e-22 * modulation**2
    psd = np.repeat(white[:, None], FREQUENCY.size, axis=1)
    s_phi = noise.phase_psd(FREQUENCY, F_OSC, isf, psd, white)
    gamma_effective = math.sqrt(np.mean((gamma(GRID) * modulation)**2))
    assert noise.l_dbc(s_phi)[40] == pytest.approx(hajimiri_white_dbc(gamma_effective, 1e-22, FREQUENCY[40]), abs=0.1)


def test_flicker_goes_through_the_average_of_the_isf():
    isf = gamma(GRID) / (OMEGA * Q_MAX)
    flicker = 1e-18 / FREQUENCY
    psd = np.repeat(flicker[None, :], GRID.size, axis=0)
    s_phi = noise.phase_psd(FREQUENCY, F_OSC, isf, psd, np.zeros(GRID.size))
    expected = [hajimiri_flicker_dbc(0.2, 1e-18 / f, f) for f in FREQUENCY]
    assert noise.l_dbc(s_phi) == pytest.approx(expected, abs=0.1)


def test_flicker_corner_moves_by_the_isf_shape():
    isf = gamma(GRID) / (OMEGA * Q_MAX)
    white, corner = 1e-22, 2e6
    psd = np.repeat((white * (1 + corner / FREQUENCY))[None, :], GRID.size, axis=0)
    white_part, excess_part = noise.phase_psd(FREQUENCY, F_OSC, isf, psd, np.full(GRID.size, white), parts=True)
    expected = corner * (np.mean(gamma(GRID)) / math.sqrt(np.mean(gamma(GRID)**2)))**2
    assert noise.crossing_frequency(FREQUENCY, excess_part, white_part) == pytest.approx(expected, rel=0.01)


def test_factor_of_two_in_charge_or_omega_is_caught():
    # The same path with the kick charge doubled, or with f in place of omega,
    # must land outside the 0.1 dB that the tests above allow.
    isf = gamma(GRID) / (OMEGA * Q_MAX)
    gamma_rms = math.sqrt(np.mean(gamma(GRID)**2))
    psd = np.full((GRID.size, FREQUENCY.size), 1e-22)
    expected = hajimiri_white_dbc(gamma_rms, 1e-22, 1e6)
    at = list(FREQUENCY).index(1e6)
    doubled = noise.l_dbc(noise.phase_psd(FREQUENCY, F_OSC, isf / 2, psd, psd[:, 0]))[at]
    in_hertz = noise.l_dbc(noise.phase_psd(FREQUENCY, F_OSC / (2 * math.pi), isf, psd, psd[:, 0]))[at]
    assert abs(doubled - expected) > 5.9
    assert abs(in_hertz - expected) > 15.9


def test_whole_path_from_kicks_to_hajimiri_and_lee():
    # Edges of a 4.2 GHz ring with a kick every 0.6 ns; each kick of charge q at
    # phase tau shifts the later edges by h(tau) q, with a 0.4 ns tail.
    charge = 4e-15
    half = 0.5 / F_OSC
    reference = 1e-9 + half * np.arange(300)
    kick_times = 2e-9 + 0.6e-9 * np.arange(40) + np.arange(40) * 0.37 / F_OSC
    phases = noise.cycle_phase(kick_times, reference[::2])
    isf = gamma(phases) / (OMEGA * Q_MAX)
    shifted = reference.copy()
    for start, step in zip(kick_times, isf * charge):
        after = reference > start
        shifted[after] += step * (1 - 0.1 * np.exp(-(reference[after] - start) / 0.4e-9))
    steps, tail, residual = noise.kick_shifts(reference, shifted, kick_times)
    assert tail == pytest.approx(0.4e-9, rel=0.05)
    measured = noise.periodic_isf(phases, steps / charge, GRID)
    psd = np.full((GRID.size, FREQUENCY.size), 1e-22)
    at = list(FREQUENCY).index(1e6)
    gamma_rms = math.sqrt(np.mean(gamma(GRID)**2))
    result = noise.l_dbc(noise.phase_psd(FREQUENCY, F_OSC, measured, psd, psd[:, 0]))[at]
    assert result == pytest.approx(hajimiri_white_dbc(gamma_rms, 1e-22, 1e6), abs=0.1)


def test_sensitivity_to_dc_current_from_the_isf():
    # A DC current I adds <h> I T of delay every period T.
    isf = np.full(GRID.size, -20.0) + 5 * np.sin(2 * np.pi * GRID)
    assert noise.frequency_sensitivity(F_OSC, isf) == pytest.approx(F_OSC * 20)
    assert noise.agreement_db(1.1, 1.0) == pytest.approx(0.828, abs=0.001)
    assert noise.agreement_db(1.0, 1.1) == pytest.approx(-0.828, abs=0.001)
    with pytest.raises(ValueError, match="sign"):
        noise.agreement_db(8.4e10, -8.4e10)


def test_shapes_and_signs_are_checked():
    psd = np.full((GRID.size, FREQUENCY.size), 1e-22)
    with pytest.raises(ValueError, match="shapes"):
        noise.phase_psd(FREQUENCY, F_OSC, GRID, psd[:, :10], psd[:, 0])
    with pytest.raises(ValueError, match="negative"):
        noise.phase_psd(FREQUENCY, F_OSC, GRID, -psd, psd[:, 0])


def test_crossing_outside_the_grid():
    steep, shallow = 1e-5 / FREQUENCY**3, 1e-10 / FREQUENCY**2
    assert noise.crossing_frequency(FREQUENCY, steep, shallow) == pytest.approx(1e5, rel=1e-6)
    assert noise.crossing_frequency(FREQUENCY, 1e-12 / FREQUENCY**3, shallow) is None
    with pytest.raises(ValueError, match="above"):
        noise.crossing_frequency(FREQUENCY, 1e12 / FREQUENCY**3, shallow)


# EDGES AND KICKS

def test_edge_times_of_a_coarse_sine():
    time = np.arange(0, 2e-9, 2e-12)
    value = np.sin(2 * np.pi * F_OSC * (time - 13e-15))
    edges, rising = noise.edge_times(time, value)
    expected = 13e-15 + np.arange(1, edges.size + 1) * 0.5 / F_OSC
    assert np.max(np.abs(edges - expected)) < 0.05e-15
    assert list(rising[:4]) == [False, True, False, True]


def test_edge_times_reject_a_garbled_waveform():
    with pytest.raises(ValueError, match="increasing"):
        noise.edge_times([0, 2e-12, 1e-12, 3e-12, 4e-12], [-1, -0.5, 0.5, 1, 0.5])
    with pytest.raises(ValueError, match="finite"):
        noise.edge_times([0, 1e-12, 2e-12, 3e-12], [-1, np.nan, 1, 1])


def test_kick_shifts_recover_steps_with_tails():
    period = 1 / F_OSC
    reference = 1e-9 + 0.5 * period * np.arange(200)
    kick_times = np.array([2.03e-9, 2.61e-9, 3.2e-9, 3.83e-9])
    steps = np.array([-150e-15, 40e-15, -220e-15, 5e-15])
    tails = np.array([20e-15, -10e-15, 30e-15, 2e-15])
    kicked = reference.copy()
    for start, step, tail in zip(kick_times, steps, tails):
        after = reference > start
        kicked[after] += step + tail * np.exp(-(reference[after] - start) / 0.35e-9)
    found, tau, residual = noise.kick_shifts(reference, kicked, kick_times)
    assert found == pytest.approx(steps, abs=0.05e-15)
    assert tau == pytest.approx(0.35e-9, rel=0.05)
    assert residual < 0.05e-15


def test_kick_shifts_reject_unpaired_or_crowded_edges():
    period = 1 / F_OSC
    reference = 1e-9 + 0.5 * period * np.arange(200)
    with pytest.raises(ValueError, match="do not pair"):
        noise.kick_shifts(reference, reference + 0.3 * period, [2e-9])
    with pytest.raises(ValueError, match="edges"):
        noise.kick_shifts(reference, reference[:150], [2e-9])
    with pytest.raises(ValueError, match="fewer than 3"):
        noise.kick_shifts(reference, reference, [2e-9, 2.3e-9])
    with pytest.raises(ValueError, match="before the first kick"):
        noise.kick_shifts(reference, reference, [0.9e-9])


def test_kick_shifts_reject_a_response_that_steps_do_not_fit():
    period = 1 / F_OSC
    reference = 1e-9 + 0.5 * period * np.arange(200)
    ramp = np.where(reference > 2e-9, (reference - 2e-9) * 1e-5, 0)
    with pytest.raises(ValueError, match="rms"):
        noise.kick_shifts(reference, reference + ramp, [2e-9, 3e-9])


def test_halved_charge_must_halve_the_shift():
    assert noise.check_linear(-150e-15, -76e-15) == pytest.approx(0.5067, abs=1e-4)
    with pytest.raises(ValueError, match="half the charge"):
        noise.check_linear(-150e-15, -90e-15)
    with pytest.raises(ValueError, match="half the charge"):
        noise.check_linear(-150e-15, -60e-15)
    with pytest.raises(ValueError, match="too little"):
        noise.check_linear(3e-15, 1.5e-15)


def test_periodic_isf_follows_a_smooth_isf_around_the_cycle():
    samples = (np.arange(12) + np.random.default_rng(1).uniform(0.15, 0.85, 12)) / 12
    values = noise.periodic_isf(samples + 3, gamma(samples), GRID)
    assert values == pytest.approx(gamma(GRID), abs=0.02)
    assert np.mean(values**2) == pytest.approx(np.mean(gamma(GRID)**2), rel=0.01)
    with pytest.raises(ValueError, match="share a phase"):
        noise.periodic_isf([0.1, 0.4, 0.6, 1.1], [1, 2, 3, 4], GRID)


# RUN FILES

def write_raw(path, names, values, points=None, flags="real"):
    points = values.shape[0] if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_noise_raw_file_is_read(tmp_path):
    sweep = np.array([1e3, 1e4, 1e5])
    values = np.column_stack([sweep, [2e-12, 1e-12, 1e-12], [3e-12, 3e-12, 3e-12]])
    write_raw(tmp_path / "noise.raw", ["frequency", "onoise_nheader_0", "onoise_r.xbias0.rfilter"], values)
    spectra = noise.read_noise(tmp_path / "noise.raw", ["onoise_nheader_0", "onoise_r.xbias0.rfilter"], sweep)
    assert spectra["onoise_nheader_0"] == pytest.approx([4e-24, 1e-24, 1e-24])
    assert spectra["onoise_r.xbias0.rfilter"] == pytest.approx([9e-24] * 3)


def test_missing_or_garbled_run_files_fail(tmp_path):
    sweep = np.array([1e3, 1e4, 1e5])
    values = np.column_stack([sweep, [2e-12, 1e-12, 1e-12]])
    names = ["frequency", "onoise_nheader_0"]
    with pytest.raises(OSError):
        noise.read_noise(tmp_path / "absent.raw", names[1:], sweep)

    write_raw(tmp_path / "short.raw", names, values, points=4)
    with pytest.raises(ValueError, match="bytes"):
        noise.read_noise(tmp_path / "short.raw", names[1:], sweep)

    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="binary"):
        noise.read_noise(tmp_path / "text.raw", names[1:], sweep)

    write_raw(tmp_path / "complex.raw", names, values, flags="complex")
    with pytest.raises(ValueError, match="flags"):
        noise.read_noise(tmp_path / "complex.raw", names[1:], sweep)

    write_raw(tmp_path / "good.raw", names, values)
    with pytest.raises(ValueError, match="no vector"):
        noise.read_noise(tmp_path / "good.raw", ["onoise_nheader_1"], sweep)
    with pytest.raises(ValueError, match="sweep"):
        noise.read_noise(tmp_path / "good.raw", names[1:], sweep * 2)

    garbled = values.copy()
    garbled[1, 1] = np.nan
    write_raw(tmp_path / "nan.raw", names, garbled)
    with pytest.raises(ValueError, match="NaN"):
        noise.read_noise(tmp_path / "nan.raw", names[1:], sweep)


def test_white_level_at_the_oscillation_frequency():
    sweep = np.array([1e9, 1e10, 1e11])
    psd = np.array([[4e-24, 1e-24, 1e-24]])
    assert noise.white_level(sweep, psd, 10**9.5)[0] == pytest.approx(2e-24)
    with pytest.raises(ValueError, match="does not hold"):
        noise.white_level(sweep, psd, 2e11)
