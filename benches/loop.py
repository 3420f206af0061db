#!/usr/bin/env python3
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rhifrac import measure, sim  # noqa: E402
from oscillator import bias_point, ring_start  # noqa: E402
import tuning  # noqa: E402

# The whole loop on transistors would take hours a corner for 2 us, and stalls
# on "timestep too small" with steps of 2 ps and more, so the loop is judged
# by two runs: the settling run with the oscillator, divider and latch as
# stand-ins fitted at the corner, and ten reference cycles on transistors
# alone, started in lock.

# CHANNEL
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FCW = round(16.8 * 2**19)            # 0.2 from the nearest integer
TARGET_HZ = FCW / 2**19 * REFERENCE_HZ

# SETTLING RUN
SETTLE = 1e-6
JUDGED = 1e-6
STOP = SETTLE + JUDGED
STAND_IN_STEP = 2e-12
CODE_OFFSET = 16
PML_PRESET = 4

# TRANSISTOR RUN
CYCLES = 10
TRANSISTOR_STEP = 1e-12
RESET_RELEASE = 1e-9
LATCH_OFFSET = 0.032                  # 3 sigma of a 15 mV device, on each input
READ_COUNT = 5.5                      # divider takes its word this many cycles after its edge
START = 2e-9                          # ring and divider settled from their initial conditions
DECISION_MARGIN = 0.1                 # cycles; closer edges may go either way

# GAINS
# Kp 12 and Ki 1/4 give the 5 MHz acquisition gear at 1.8 MHz per LSB; both
# scale inversely with the oscillator gain measured at the corner.
KP = (96, 3)
KI = (128, 9)
NOMINAL_KDCO = 1.8e6

SLOPE_CODES = 16
DTC_CODES = (0, 64)

LOGIC_PORTS = ("dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0 "
               "band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0 "
               "bias_en bias_fast gate_en")
TOP = (f"xdut ref_in {LOGIC_PORTS} ref_clk pd_q div clk_outp clk_outn mon_clk vdd vss rhifrac "
       f"latch_offset={LATCH_OFFSET}")


def reference(delay):
    return "\n".join([
        f"Vreference reference 0 PULSE(0 {{vdd}} {delay:.6g} 100p 100p 1.9n {REFERENCE_PERIOD:g})",
        "Rpad reference ref_in 50",
        "Cw_ref_in ref_in vss {0.15f*wire}",
    ])


def cosim_library(corner, name):
    """Link a co-simulation library into the run folder, because d_cosim takes a plain path."""
    link = corner.folder / f"{name}.so"
    built = ROOT / "build" / "cosim" / f"{name}.so"
    if not built.is_file():
        raise sim.SimulationError(f"{built} is missing: run make build")
    if not link.exists():
        link.symlink_to(built)
    return f"./{name}.so"


def logic_model(corner, settings):
    arguments = " ".join(f'"+{name}={value}"' for name, value in settings.items())
    return "\n".join([
        f'.include "{ROOT / "benches" / "cosim" / "loop_logic.sp"}"',
        f".model loop_logic_model d_cosim simulation=\"{cosim_library(corner, 'loop_logic')}\" delay=20p",
        f'+ sim_args=[{arguments} "+log:cycles.log"]',
        f"Vreset rst_n 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 20e-12:g} {{vdd}})",
        f"xlogic rst_n ref_clk pd_q {LOGIC_PORTS} vdd vss loop_logic",
    ])


def cycle_log(corner):
    path = corner.folder / "cycles.log"
    if not path.is_file():
        raise sim.SimulationError("the logic wrote no cycle log")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != 10:
        raise sim.SimulationError(f"cycles.log holds {rows.shape[0]} rows of {rows.shape[1]} columns")
    return rows


# FIT AT THE CORNER

def lock_point(corner):
    """Band by binary search at mid-code, as the band search does, then the code by interpolation."""
    frequency = {}
    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        frequency[band] = tuning.frequency(corner, band, 128)
        if frequency[band] < TARGET_HZ:
            low = band + 1
        else:
            high = band
    candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
    for band in candidates:
        if band not in frequency:
            frequency[band] = tuning.frequency(corner, band, 128)
    band = min(candidates, key=lambda band: abs(frequency[band] - TARGET_HZ))

    below, above = 128 - SLOPE_CODES, 128 + SLOPE_CODES
    f_below, f_above = tuning.frequency(corner, band, below), tuning.frequency(corner, band, above)
    kdco = (f_above - f_below) / (above - below)
    if kdco <= 0:
        raise sim.SimulationError(f"band {band}: frequency falls with code")
    code = 128 + (TARGET_HZ - frequency[band]) / kdco
    if not 0 <= code <= 255:
        raise sim.SimulationError(f"band {band}: 4.2 GHz needs code {code:.0f}, off the DAC")
    return band, code, kdco, frequency[band]


def dtc_delays(corner):
    """Reference buffer delay at two DTC codes, pad to ref_clk, into the latch's clock."""
    delays = []
    for code in DTC_CODES:
        path = corner.folder / f"dtc_c{code:03d}.sp"
        deck = "\n".join([
            f"* reference buffer, DTC code {code}",
            corner.includes(),
            "Vsupply vdd 0 {vdd}",
            "Vground vss 0 0",
            reference(1e-9),
            *[f"Vdtc{bit} dtc{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(7)],
            "xrefbuf ref_in dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ref_clk vdd vss refbuf",
            "xlatch ref_clk vss vdd pd_q pd_qb vdd vss latch",
            "Cw_ref_clk ref_clk vss {0.15f*wire}",
            ".option method=trap",
            ".tran 1p 10n 0 1p",
        ])
        values = sim.run(deck, path, 10e-9, ["v(ref_in)", "v(ref_clk)"])
        pad = measure.crossing_times(values["time"], values["v(ref_in)"], corner.vdd / 2)
        out = measure.crossing_times(values["time"], values["v(ref_clk)"], corner.vdd / 2)
        if pad.size < 2 or out.size < 2:
            raise sim.SimulationError(f"{path.name}: reference edges missing")
        delays.append(out[1] - pad[1])
    step = (delays[1] - delays[0]) / (DTC_CODES[1] - DTC_CODES[0])
    if step <= 0:
        raise sim.SimulationError("DTC delay does not grow with code")
    return delays[0], step


def settings_at(band, code, kdco, dtc_step, pml_preset):
    scale = NOMINAL_KDCO / kdco
    return {
        "fcw": FCW, "band": band, "preset_code": int(round(code)), "pml_preset": pml_preset,
        "dtc_gain": int(dtc_step * TARGET_HZ * 2**19),
        "kp_mantissa": min(255, round(KP[0] * scale)), "kp_shift": KP[1],
        "ki_mantissa": min(255, round(KI[0] * scale)), "ki_shift": KI[1],
        "hold_acq": 1,
    }


# SETTLING RUN

def settling_run(corner, settings, f_center, kdco, dtc_step):
    """2 us of the logic around stand-ins of the oscillator, divider and latch fitted at the corner."""
    path = corner.folder / "settling.sp"
    stand_ins = ROOT / "benches" / "stand_ins" / "stand_ins.sp"
    deck = "\n".join([
        "* rhifrac settling run, stand-ins fitted at the corner",
        f".param vdd={corner.vdd}",
        f'.include "{stand_ins}"',
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        logic_model(corner, settings),
        f"xref dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ref_clk vdd vss refbuf_stand_in dtc_step={dtc_step:.6g}",
        "xring band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0 osc_p osc_n phase vdd vss",
        f"+ ring_dac_stand_in f_center={f_center:.8g} k_dco={kdco:.6g} code_center=128 band_center={settings['band']}",
        "xmmd rst_n osc_p ref_clk ratio4 ratio3 ratio2 ratio1 ratio0 div pd_q vdd vss mmd_latch_stand_in",
        f".model mmd_latch_model d_cosim simulation=\"{cosim_library(corner, 'mmd_latch_stand_in')}\" "
        "delay=40p irreversible=2",
        ".option method=trap",
        f".tran 1p {STOP:g} 0 {STAND_IN_STEP:g}",
    ])
    values = sim.run(deck, path, STOP, ["v(phase)"], minutes=30)
    return phase_edges(values["time"], values["v(phase)"])


def phase_edges(time, phase):
    """Output rising edges of the stand-in, where its phase (1 V a cycle) passes a whole number."""
    whole = np.arange(np.ceil(phase[0] + 1e-9), np.floor(phase[-1]) + 1)
    index = np.clip(np.searchsorted(phase, whole), 1, phase.size - 1)
    before, after = phase[index - 1], phase[index]
    return time[index - 1] + (whole - before) / (after - before) * (time[index] - time[index - 1])


# TEN CYCLES ON TRANSISTORS

def transistor_run(corner, settings, ibias, reference_delay, stop, name):
    path = corner.folder / f"{name}.sp"
    deck = "\n".join([
        "* rhifrac, ten reference cycles on transistors with the logic co-simulated",
        corner.includes(),
        f'.include "{ROOT / "spice" / "rhifrac.sp"}"',
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Cload_p clk_outp vss 50f",
        "Cload_n clk_outn vss 50f",
        reference(reference_delay),
        logic_model(corner, settings),
        TOP,
        ring_start("xdut.", corner.vdd, ibias),
        ".option method=trap",
        f".tran 1p {stop:g} 0 {TRANSISTOR_STEP:g} uic",
    ])
    names = ["v(xdut.osc_p)", "v(div)", "v(ref_clk)", "v(pd_q)"] + [f"v(ratio{bit})" for bit in range(5)]
    return sim.run(deck, path, stop, names, minutes=30)


def transistor_checks(corner, values):
    time, level = values["time"], corner.vdd / 2
    oscillator = measure.crossing_times(time, values["v(xdut.osc_p)"], level)
    # The divider's output rises from its 0 V start, which is not an edge of the count
    divider = measure.crossing_times(time, values["v(div)"], level)
    divider = divider[divider > START]
    reference_edges = measure.crossing_times(time, values["v(ref_clk)"], level)
    if divider.size < CYCLES or reference_edges.size < CYCLES:
        raise sim.SimulationError(f"transistors.sp: {divider.size} divider and {reference_edges.size} reference edges")

    # Count: oscillator edges in each divider period against the word taken in that period
    counts = measure.periods_in_cycles(divider, oscillator)
    period = np.median(np.diff(oscillator))
    taken = divider[:-1] + (READ_COUNT + 0.25) * period
    word = sum((np.interp(taken, time, values[f"v(ratio{bit})"]) > level).astype(int) << bit for bit in range(5))
    count_errors = int(np.sum(counts != word))

    # Decisions: the latch against the order of the edges, clear of the metastable margin
    decision_errors, judged = 0, 0
    for edge in reference_edges:
        nearest = divider[np.argmin(np.abs(divider - edge))]
        offset = (nearest - edge) / period
        if abs(offset) < DECISION_MARGIN or abs(offset) > 4.5:
            continue
        early = offset < 0
        decision = np.interp(edge + 0.5 * REFERENCE_PERIOD, time, values["v(pd_q)"]) > level
        judged += 1
        decision_errors += int(decision != early)
    if judged == 0:
        raise sim.SimulationError("transistors.sp: no reference edge was clear of the divider edge")
    return count_errors, decision_errors, judged, oscillator, reference_edges


def main():
    corner = sim.corner()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    band, lock_code, kdco, f_center = lock_point(corner)
    dtc_zero, dtc_step = dtc_delays(corner)

    # Settling: the DAC 16 codes off its lock code and S 4 cycles off
    preset = lock_code + CODE_OFFSET if lock_code + CODE_OFFSET <= 255 else lock_code - CODE_OFFSET
    settle = settings_at(band, preset, kdco, dtc_step, PML_PRESET)
    edges = settling_run(corner, settle, f_center, kdco, dtc_step)
    judged = edges[edges >= STOP - JUDGED]
    if judged.size < 0.9 * JUDGED * TARGET_HZ:
        raise sim.SimulationError(f"settling.sp: only {judged.size} output edges in the judged microsecond")
    error_ppm = measure.frequency_error_ppm(judged, TARGET_HZ)
    span = measure.phase_span_cycles(judged, TARGET_HZ)
    settle_log = cycle_log(corner)
    (corner.folder / "settling_cycles.log").write_bytes((corner.folder / "cycles.log").read_bytes())

    # Transistors: started at the lock code with S 4 cycles off, so the correction is seen.
    # A short run with the reference held back finds the first divided edge, and the
    # reference is then placed so that ref_clk meets it: the latch starts in its window.
    locked = settings_at(band, lock_code, kdco, dtc_step, PML_PRESET)
    ibias = bias_point(corner, locked["preset_code"])
    probe = transistor_run(corner, locked, ibias, 20e-9, 10e-9, "align")
    first_divider = measure.crossing_times(probe["time"], probe["v(div)"], corner.vdd / 2)
    first_divider = first_divider[first_divider > START]
    if first_divider.size == 0:
        raise sim.SimulationError("align.sp: the divider gave no edge")
    delay = first_divider[0] - dtc_zero - 50e-12
    values = transistor_run(corner, locked, ibias, delay, delay + (CYCLES + 0.75) * REFERENCE_PERIOD, "transistors")
    count_errors, decision_errors, decisions, oscillator, reference_edges = transistor_checks(corner, values)
    codes = cycle_log(corner)[:, 6]
    early = oscillator[(oscillator > reference_edges[0]) & (oscillator < reference_edges[2])]
    late = oscillator[(oscillator > reference_edges[-3]) & (oscillator < reference_edges[-1])]
    slowed = measure.frequency_by_slope(late) < measure.frequency_by_slope(early)
    correction_ok = int(codes[-1] < locked["preset_code"] and slowed)

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)
    summary = {"corner": corner.name, "band": band, "lock_code": lock_code, "kdco_hz_per_lsb": kdco,
               "f_center_hz": f_center, "dtc_step_s": dtc_step, "settling_settings": settle,
               "freq_error_ppm": error_ppm, "phase_span_cycles": span,
               "transistor_count_errors": count_errors, "transistor_decision_errors": decision_errors,
               "transistor_decisions": decisions, "transistor_codes": codes.tolist(), "cpu_s": cpu}
    (corner.folder / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    np.save(corner.folder / "settling_edges.npy", edges)
    np.save(corner.folder / "settling_integrator.npy", settle_log[:, 5])

    # Settling run (stand-ins fitted at this corner)
    print(f"freq_error_ppm = {abs(error_ppm):.2f}")
    print(f"phase_span_cycles = {span:.3f}")
    # Ten cycles on transistors
    print(f"transistor_count_errors = {count_errors}")
    print(f"transistor_decision_errors = {decision_errors}")
    print(f"transistor_correction_ok = {correction_ok}")
    print(f"band = {band}")
    print(f"lock_code = {lock_code:.2f}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"dtc_step_ps = {dtc_step * 1e12:.4f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
