#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rhifrac import measure, sim  # noqa: E402

BANDS = range(16)
CODES = 256
BIT_CODES = [0] + [1 << bit for bit in range(8)]
TARGET_HZ = 4.2e9
POWER_HZ = 4.8e9     # the power row's frequency
SETTLE = 2e-9        # start-up of the slowest band at the slow corner
STOP = 4.2e-9        # five whole periods of the slowest band after SETTLE
SLOPE_CODES = 8      # either side of the code nearest the target
NOISE_HZ = (1e4, 2.5e4, 1e6)
BLOCKS = ("ring", "dac", "bias")

# The ring's outputs are buffered, so the clock inputs of mmd and clkgate are
# estimated as capacitors. With the real blocks the frequency moved by under
# 0.01%, the run time tripled and the operating point failed at the fast corner.
CLOCK_INPUT = 2e-15
LOADS = "\n".join([f"Cmmd osc_p vss {CLOCK_INPUT}", f"Cgate_p osc_p vss {CLOCK_INPUT}",
                   f"Cgate_n osc_n vss {CLOCK_INPUT}"])


# DECKS

def level(on):
    return "{vdd}" if on else "0"


def nodeset(vdd, band, code):
    """A start for the operating point near the kicked ring's own.

    Without it ngspice often falls back to gmin stepping, whose intermediate
    solutions leave inner nodes of the shorted capacitor devices singular.
    Every inverter output is given too, because one left out was enough to
    stop Newton's method at the fast corner.
    """
    ring = 0.7 * vdd
    guess = {"xring.p2": ring, "xring.n2": 0, "xring.p3": 0, "xring.n3": ring, "xring.p4": ring,
             "xring.n4": 0, "vring": ring, "osc_p": vdd, "osc_n": 0,
             "xbias.core_n": 0.8 * vdd, "xbias.core_p": 0.42 * vdd, "xbias.core_s": 0.22 * vdd,
             "ibias": 0.42 * vdd}
    guess.update({f"xring.tune{bit}": 0 if band >> bit & 1 else vdd for bit in range(4)})
    guess.update({f"xdac.cell{bit}": 0.96 * vdd if code >> bit & 1 else ring for bit in range(8)})
    guess.update({f"xdac.select{bit}": 0 if code >> bit & 1 else vdd for bit in range(8)})
    guess.update({"xbias.en_b": 0, "xbias.fast_b": vdd, "xbias.fast_on": 0})
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in guess.items())


def inputs(band, code):
    sources = [f"Vband{bit} band{bit} 0 {level(band >> bit & 1)}" for bit in range(3, -1, -1)]
    sources += [f"Vcode{bit} code{bit} 0 {level(code >> bit & 1)}" for bit in range(7, -1, -1)]
    return ["Vground vss 0 0", "Ven en 0 {vdd}", "Vfast fast 0 0", *sources]


def deck(corner, band, code):
    # each block on its own supply source, for its power
    return "\n".join([
        f"* tuning, band {band}, code {code}",
        corner.includes(),
        *[f"Vsupply_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS],
        *inputs(band, code),
        "",
        "xbias en fast ibias vdd_bias vss bias",
        "xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vring vdd_dac vss dac",
        "xring band3 band2 band1 band0 vring osc_p osc_n vdd_ring vss ring",
        "Cw_ibias ibias vss {0.15f*wire}",
        "Cw_vring vring vss {0.15f*wire}",
        "Cw_osc_p osc_p vss {0.15f*wire}",
        "Cw_osc_n osc_n vss {0.15f*wire}",
        LOADS,
        "",
        # The operating point is solved with one stage pulled apart, which
        # starts the ring at once.
        f".ic v(xring.p1)=0 v(xring.n1)={corner.vdd:.4g}",
        nodeset(corner.vdd, band, code),
        ".option method=trap",
        sim.tran(2e-12, STOP),
        ".end",
    ])


def noise_deck(corner, band, code, vring, data):
    """Noise current into vring held at its running mean, by device.

    KLU breaks .noise, so Sparse is chosen. The ring sits at its unstable
    operating point here, which does not touch the noise of the other devices,
    because the source takes every current into vring.
    """
    start, stop = NOISE_HZ[0] / 10, NOISE_HZ[-1] * 10
    return "\n".join([
        f"* tuning noise, band {band}, code {code}",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        *inputs(band, code),
        "Vprobe probe 0 0 ac 1",
        "Rprobe probe 0 1k",
        "",
        "xbias en fast ibias vdd vss bias",
        "xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vring vdd vss dac",
        "xring band3 band2 band1 band0 vring osc_p osc_n vdd vss ring",
        "Cw_ibias ibias vss {0.15f*wire}",
        LOADS,
        "Vsense vring held 0",
        f"Vheld held 0 {vring:.5g}",
        "Hsense sense 0 Vsense 1",
        ".option sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"noise v(sense) Vprobe dec 10 {start:g} {stop:g} 1",
        "setplot noise1",
        f"wrdata {data} all",
        ".endc",
        ".end",
    ])


def dac_deck(corner, vring):
    """Code 0 and each bit alone, every DAC into vring held by one source."""
    lines = [f"* dac bits into {vring:.4g} V", corner.includes(), "Vsupply vdd 0 {vdd}", "Vground vss 0 0",
             "Ven en 0 {vdd}", "Vfast fast 0 0", "xbias en fast ibias vdd vss bias", f"Vheld held 0 {vring:.5g}"]
    for code in BIT_CODES:
        bits = " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(7, -1, -1))
        lines += [f"xdac{code} {bits} ibias out{code} vdd vss dac", f"Vout{code} out{code} held 0"]
    return "\n".join(lines + [".op", ".end"])


# MEASUREMENTS

def cycle_mean(time, value, edges):
    """Mean of value over the whole cycles between the first and last edge."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(edges) < 2:
        raise ValueError("a mean over whole cycles needs at least 2 edges")
    start, stop = edges[0], edges[-1]
    if start < time[0] or stop > time[-1]:
        raise ValueError("edges lie outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def noise_by_block(names, table, prefixes):
    """Noise density of each group of devices, summed in power.

    names and table are the columns of a wrdata file of ngspice's noise1
    plot, where every device has a total (onoise_TYPE.PATH) and its parts
    (the same name with a suffix). A total is a name whose _1overf part is
    also there. A group with no device fails.
    """
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{len(names)} names for a table of shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise ValueError("noise densities must be finite and not negative")
    present = set(names)
    totals = [index for index, name in enumerate(names)
              if name.startswith("onoise_") and f"{name}_1overf" in present]
    groups = {}
    for label, prefix in prefixes.items():
        columns = [index for index in totals if names[index].split(".", 1)[-1].startswith(prefix)]
        if not columns:
            raise ValueError(f"no noise source under {prefix!r}")
        groups[label] = np.sqrt(np.sum(table[:, columns] ** 2, axis=1))
    return groups


def spot(frequency, density, at_hz):
    """A density at one frequency, interpolated against log frequency."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(f"{at_hz:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    if density.shape != frequency.shape or np.any(density < 0):
        raise ValueError("need one density, not negative, at each frequency")
    return float(np.interp(np.log(at_hz), np.log(frequency), density))


def code_currents(bit_currents):
    """Currents at every code from those at code 0 and at each bit alone (BIT_CODES order)."""
    bit_currents = np.asarray(bit_currents, float)
    if bit_currents.shape != (len(BIT_CODES),) or not np.all(np.isfinite(bit_currents)):
        raise ValueError(f"need {len(BIT_CODES)} finite currents, got shape {bit_currents.shape}")
    rise = bit_currents[1:] - bit_currents[0]
    bits = (np.arange(CODES)[:, None] >> np.arange(8)) & 1
    return bit_currents[0] + bits @ rise


def dac_figures(currents):
    """Mean step, worst DNL in steps and monotonicity of the DAC's current over every code."""
    currents = np.asarray(currents, float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise ValueError(f"need {CODES} finite currents, got shape {currents.shape}")
    step = (currents[-1] - currents[0]) / (CODES - 1)
    if step <= 0:
        raise ValueError("the DAC's current does not rise from code 0 to full scale")
    steps = np.diff(currents)
    return step, float(np.max(np.abs(steps / step - 1))), bool(np.all(steps > 0))


# RUNS

def point(corner, band, code):
    """Frequency, mean vring and power of each block at one band and code."""
    path = corner.folder / f"tuning_b{band:02d}_c{code:03d}.sp"
    supplies = [f"i(vsupply_{block})" for block in BLOCKS]
    values = sim.run(deck(corner, band, code), path, STOP, ["v(osc_p)", "v(osc_n)", "v(vring)", *supplies])
    time, swing = values["time"], values["v(osc_p)"] - values["v(osc_n)"]
    late = time >= SETTLE
    if np.ptp(swing[late]) < 1.6 * corner.vdd:
        raise sim.SimulationError(f"{path.name}: osc_p - osc_n swings only {np.ptp(swing[late]):.3f} V")
    edges = measure.crossing_times(time[late], swing[late], 0.0, "rising")
    if edges.size < 5:
        raise sim.SimulationError(f"{path.name}: only {edges.size} cycles after {SETTLE:g} s")
    result = {"frequency": measure.frequency_by_slope(edges), "vring": cycle_mean(time, values["v(vring)"], edges)}
    for block, supply in zip(BLOCKS, supplies):
        result[f"power_{block}"] = -cycle_mean(time, values[supply], edges) * corner.vdd
    return result


def frequency(corner, band, code):
    return point(corner, band, code)["frequency"]


def lock_point(corner, bottom, top, target):
    """The band whose straight-line code for target lies nearest mid-scale, the gain there and the code."""
    inside = [band for band in BANDS if bottom[band] <= target <= top[band]]
    if not inside:
        raise sim.SimulationError(f"no band reaches {target / 1e9:g} GHz")
    guess = {band: (CODES - 1) * (target - bottom[band]) / (top[band] - bottom[band]) for band in inside}
    band = min(inside, key=lambda band: abs(guess[band] - (CODES - 1) / 2))
    low = int(np.clip(round(guess[band]) - SLOPE_CODES, 0, CODES - 1 - 2 * SLOPE_CODES))
    high = low + 2 * SLOPE_CODES
    f_low, f_high = frequency(corner, band, low), frequency(corner, band, high)
    gain = (f_high - f_low) / (high - low)
    if gain <= 0:
        raise sim.SimulationError(f"band {band}: frequency falls from code {low} to {high}")
    code = int(np.clip(round(low + (target - f_low) / gain), 0, CODES - 1))
    return band, code, gain


def feed_noise(corner, band, code, vring):
    """Noise current into vring of the DAC, the header and the bias, A/sqrt(Hz) at NOISE_HZ."""
    path = corner.folder / f"tuning_noise_b{band:02d}_c{code:03d}.sp"
    data = path.with_suffix(".dat")
    data.unlink(missing_ok=True)
    path.write_text(noise_deck(corner, band, code, vring, data.name) + "\n")
    sim._ngspice(path, 10)
    if not data.is_file():
        raise sim.SimulationError(f"{path.name}: no noise data written")
    lines = [line.split() for line in data.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise sim.SimulationError(f"{data.name}: no noise data")
    names, table = lines[0], np.array(lines[1:], dtype=float)
    if names[0] != "frequency":
        raise sim.SimulationError(f"{data.name}: first column is {names[0]!r}, not frequency")
    groups = noise_by_block(names, table, {"dac": "xdac.", "header": "xring.rheader", "bias": "xbias."})
    return {label: [spot(table[:, 0], density, at) for at in NOISE_HZ] for label, density in groups.items()}


def dac_currents(corner, vring):
    """The DAC's current into vring at every code.

    With vring held the bits do not interact, so the current at a code is
    that of code 0 plus the rise that each of its bits gives alone.
    """
    path = corner.folder / "tuning_dac_bits.sp"
    names = [f"i(vout{code})" for code in BIT_CODES]
    values = sim.operating_point(dac_deck(corner, vring), path, names)
    return code_currents([values[name] for name in names])


def main():
    corner = sim.corner()
    bottom = np.array([frequency(corner, band, 0) for band in BANDS])
    top = np.array([frequency(corner, band, CODES - 1) for band in BANDS])
    overlap, _ = measure.band_overlap_pct(bottom, top)
    print(f"fmin_ghz = {bottom.min() / 1e9:.4f}")
    print(f"fmax_ghz = {top.max() / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")

    # Only the range and overlap are judged at doubled wire loads
    if corner.wire != 1:
        print(f"note: at wire = {corner.wire:g} the 4.2 and 4.8 GHz points and the DAC are not run", file=sys.stderr)
        return

    # 4.2 GHz: gain, power and the noise of the fine tuning
    band, code, gain = lock_point(corner, bottom, top, TARGET_HZ)
    locked = point(corner, band, code)
    print(f"kdco_mhz_per_lsb = {gain / 1e6:.4f}")
    print(f"band_42 = {band}")
    print(f"code_42 = {code}")
    print(f"f_42_ghz = {locked['frequency'] / 1e9:.4f}")
    print(f"vring_42 = {locked['vring']:.4f}")
    for block in BLOCKS:
        print(f"power_{block}_42_mw = {locked[f'power_{block}'] * 1e3:.3f}")
    noise = feed_noise(corner, band, code, locked["vring"])
    for label, values in noise.items():
        for at, value in zip(NOISE_HZ, values):
            print(f"{label}_noise_{at / 1e3:g}k_pa = {value * 1e12:.3f}")

    # DAC over every code, into the same vring
    step, dnl, monotonic = dac_figures(dac_currents(corner, locked["vring"]))
    print(f"dac_step_ua = {step * 1e6:.3f}")
    print(f"dac_dnl_lsb = {dnl:.4f}")
    print(f"dac_monotonic = {int(monotonic)}")

    # 4.8 GHz: power
    band, code, _ = lock_point(corner, bottom, top, POWER_HZ)
    fast = point(corner, band, code)
    print(f"band_48 = {band}")
    print(f"code_48 = {code}")
    print(f"f_48_ghz = {fast['frequency'] / 1e9:.4f}")
    for block in BLOCKS:
        print(f"power_{block}_48_mw = {fast[f'power_{block}'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
