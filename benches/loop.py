#!/usr/bin/env python3
import concurrent.futures
import functools
import json
import math
import re
import resource
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rhifrac import measure, sim  # noqa: E402
from rhifrac.model import agreement, logic, plant as plant_module  # noqa: E402
from oscillator import bias_point, ring_start  # noqa: E402
from reference_pad import LONGEST_STEP, OPTIONS, PAD, STEP_OPTIONS  # noqa: E402
import model_blocks  # noqa: E402
import tuning  # noqa: E402

# The whole loop on transistors would take hours a corner for 2 us, so the loop is judged by
# two runs: the settling run with the oscillator, divider and latch as stand-ins fitted at the
# corner, and reference cycles on transistors alone, started in lock, which the model then
# repeats from the same start.

# CHANNELS
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FRACTION_BITS = 19
FCW = round(16.8 * 2**FRACTION_BITS)         # 0.2 from the nearest integer
TOP_FCW = math.floor(19.2 * 2**FRACTION_BITS)    # the highest word taken, where a ratio reset to 16 misread

# SETTLING RUN
SETTLE = 1e-6
JUDGED = 1e-6
STOP = SETTLE + JUDGED
STAND_IN_STEP = 4e-12                 # the logic's trajectory stays bit for bit that of a 2 ps step
CODE_OFFSET = 16
PML_PRESET = 4
FIRST_EDGE = 2e-9

# SET-UP CLOCK
# A burst of pclk before the reference carries the wrapper's register writes, the handshakes into
# the reference domain and the sequencer's settings fetch, and the loop realigns on its last edge
# with pd_q low. The DTC then holds the code that the realigning core asks for when the
# reference's first edge arrives, so the latch input does not jump.
RESET_RELEASE = 10e-12
SETUP_START = 20e-12
SETUP_PERIOD = 10e-12
SETUP_PULSES = 40                     # the hand-over comes after about 30
SETUP_EDGES = 1
SETUP_END = SETUP_START + SETUP_PULSES * SETUP_PERIOD
DTC_SETTLE = 0.7e-9                   # a changed code before ref_in rises, as in the logic's timing rule
HAND_OVER = re.compile(r"rhifrac_logic_cosim: hand-over after idle_edges=(\d+) setup_edges=(\d+) dtc=(\d+) "
                       r"ratio=(\d+)")

# TRANSISTOR RUN
# The first divided edge comes half a cycle ahead of ref_clk, so the first decision is early and S
# loads on rising edge 1, or on edge 2 from an edge behind ref_clk. From any start within a cycle
# either way the model at tt and ff keeps the latch input within 2.2 cycles and loads by edge 2.
ALIGN_CYCLES = 0.5
LEAD_CYCLES = 3
TRANSISTOR_STEPS = (1.5e-12, 1e-12)    # longest step of the top, and of its retry after a step too small
LATCH_OFFSET = 0.032                  # 3 sigma of a 15 mV device, on each input
START = 2e-9                          # ring and divider settled from their initial conditions
PROBE_STOP = 7.5e-9                   # a whole divider period at 3.6 GHz after START
PROBE_SETTLED = 3e-9                  # the ring's frequency is taken from here on
READ_CYCLES = 5.4                     # the divider takes its word this many cycles after its edge
DECISION_MARGIN = 0.1                 # cycles; closer edges may go either way
CORRECTION_PERIODS = 4

# GAINS
# Kp 12 and Ki 1/4 give the 5 MHz acquisition gear at 1.8 MHz per LSB, and the tracking
# gear is the logic's own default; all scale inversely with the oscillator gain measured
# at the corner.
KP = (96, 3)
KI = (128, 9)
TRACK_KP = (96, 11)
TRACK_KI = (128, 25)
NOMINAL_KDCO = 1.8e6
GUESS_KDCO = 2.9e6                    # places the slope codes before the band's own is known

# FITS
MID_CODE = 128
SLOPE_MARGIN = 8
DTC_CODES = (0, 64, 128, 192, 255)
DTC_BITS = 8
DAC_BITS = 8

BITS = ([f"dtc{bit}" for bit in range(DTC_BITS - 1, -1, -1)] + [f"ratio{bit}" for bit in range(4, -1, -1)]
        + [f"band{bit}" for bit in range(3, -1, -1)] + [f"code{bit}" for bit in range(DAC_BITS - 1, -1, -1)]
        + ["bias_en", "bias_fast", "gate_en"])
LOGIC_PORTS = " ".join(BITS)
TOP = (f"xdut ref_in {LOGIC_PORTS} ref_direct ref_clk pd_q div clk_outp clk_outn mon_clk vdd vss rhifrac "
       f"latch_offset={LATCH_OFFSET}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reference(delay):
    """The benches' reference pad, its first edge starting at delay."""
    pad = PAD.format(vdd="{vdd}")
    start = "pulse(0 {vdd} 0.2n "
    if pad.count(start) != 1:
        raise sim.SimulationError("the reference pad model has changed its pulse")
    return pad.replace(start, f"pulse(0 {{vdd}} {delay:.6g} ")


def cosim_library(corner, name):
    """Link a co-simulation library into the run folder, because d_cosim takes a plain path."""
    link = corner.folder / f"{name}.so"
    built = ROOT / "build" / "cosim" / f"{name}.so"
    if not built.is_file():
        raise sim.SimulationError(f"{built} is missing: run make build")
    # A library older than its RTL runs the old logic without any error, so make is asked first.
    current = subprocess.run(["make", "-q", str(built.relative_to(ROOT))], cwd=ROOT, capture_output=True)
    if current.returncode:
        raise sim.SimulationError(f"{built} is older than its sources: run make build")
    if not link.exists():
        link.symlink_to(built)
    return f"./{name}.so"


def setup_clock():
    """pclk: SETUP_PULSES pulses from SETUP_START, then low for the rest of the run."""
    points = ["0 0"]
    for pulse in range(SETUP_PULSES):
        rise = SETUP_START + pulse * SETUP_PERIOD
        fall = rise + SETUP_PERIOD / 2
        points += [f"{rise:.6g} 0", f"{rise + 1e-12:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + 1e-12:.6g} 0"]
    lines = ["Vsetup pclk 0 PWL("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    return "\n".join(lines) + ")"


def logic_model(corner, settings, log_name):
    arguments = " ".join(f'"+{name}={value}"' for name, value in settings.items())
    return "\n".join([
        f'.include "{ROOT / "benches" / "cosim" / "loop_logic.sp"}"',
        f".model loop_logic_model d_cosim simulation=\"{cosim_library(corner, 'rhifrac_logic')}\" delay=20p",
        f'+ sim_args=[{arguments} "+log:{log_name}"]',
        f"Vreset rst_n 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 5e-12:g} {{vdd}})",
        setup_clock(),
    ])


def hand_over(path):
    """The wrapper's report of its set-up in the log of a run: the idle edges that the sequencer's
    settings fetch took, and the DTC code and ratio that it handed to the reference."""
    log = Path(path).with_suffix(".log")
    found = HAND_OVER.findall(log.read_text()) if log.is_file() else []
    if len(found) != 1:
        raise sim.SimulationError(f"{log.name}: {len(found)} reports of the logic's hand-over, not one")
    idle, enabled, dtc, ratio = map(int, found[0])
    if enabled != SETUP_EDGES:
        raise sim.SimulationError(f"{log.name}: the loop was enabled for {enabled} set-up edges, not {SETUP_EDGES}")
    return {"idle_edges": idle, "dtc": dtc, "ratio": ratio}


def reference_delay(divider_edges, frequency, code_delay, pad):
    """Start of the pad's first pulse, which puts ref_clk ALIGN_CYCLES after the first divided edge
    past START that leaves the DTC its settling time after the set-up clock."""
    for edge in divider_edges:
        delay = edge + ALIGN_CYCLES / frequency - code_delay - pad
        if delay >= SETUP_END + DTC_SETTLE:
            return delay
    raise sim.SimulationError(f"no divided edge of the probe leaves the DTC {DTC_SETTLE * 1e9:g} ns after the set-up")


def cycle_log(corner, name):
    path = corner.folder / name
    if not path.is_file():
        raise sim.SimulationError(f"the logic wrote no {name}")
    return measure.read_cycle_log(path, ("d", "phi", "integrator", "code", "ratio", "dtc", "gear"))


def table_source(name, node, bus, codes, values):
    """A behavioural source giving values against the code on a bus, straight between the codes given."""
    code = " + ".join(f"{1 << bit}*v({bus}{bit})" for bit in range(DTC_BITS - 1, -1, -1))
    pairs = [f"{code:g}, {value:.9g}" for code, value in zip(codes, values)]
    lines = [f"{name} {node} vss V = pwl(({code}) / {{vdd}},"]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + ", ".join(pairs[start:start + 6]) + ("," if start + 6 < len(pairs) else ")"))
    return "\n".join(lines)


# FIT AT THE CORNER

class Tuning:
    """Frequencies of the transistor ring by band and code, each simulated once."""

    def __init__(self, corner):
        self.corner = corner
        self.found = {}

    def __call__(self, band, code):
        if (band, code) not in self.found:
            self.found[band, code] = tuning.frequency(self.corner, band, code)
        return self.found[band, code]

    def band_for(self, target_hz):
        """Band by binary search at mid-code, as the band search does, then the nearer of the two."""
        low, high = 0, 15
        while low < high:
            band = (low + high) // 2
            if self(band, MID_CODE) < target_hz:
                low = band + 1
            else:
                high = band
        candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
        return min(candidates, key=lambda band: abs(self(band, MID_CODE) - target_hz))

    def fit(self, target_hz, offset):
        """Band, codes and frequencies about the lock code, and K_dco between the outer two.

        The outer codes are placed SLOPE_MARGIN beyond both the lock code and the lock code
        plus offset, so the grid covers a run that starts offset codes away.
        """
        band = self.band_for(target_hz)
        guess = MID_CODE + (target_hz - self(band, MID_CODE)) / GUESS_KDCO
        low = int(np.clip(round(guess + min(offset, 0)) - SLOPE_MARGIN, 0, 254))
        high = int(np.clip(round(guess + max(offset, 0)) + SLOPE_MARGIN, low + 1, 255))
        codes = sorted({low, MID_CODE, high})
        frequency = [self(band, code) for code in codes]
        if np.any(np.diff(frequency) <= 0):
            raise sim.SimulationError(f"band {band}: frequency does not rise with code over {codes}")
        kdco = (self(band, high) - self(band, low)) / (high - low)
        lock = float(plant_module.code_for(codes, frequency, target_hz))
        if not 0 <= lock <= 255 or lock in (0.0, 255.0):
            raise sim.SimulationError(f"band {band}: {target_hz / 1e9:.2f} GHz lies off the DAC")
        return {"band": band, "codes": codes, "frequency_hz": frequency, "kdco": kdco, "lock_code": lock}


def reference_buffer_deck(corner, codes):
    """The reference buffer behind the pad with its latch and logic loads, one code a cycle."""
    lines = []
    for bit in range(DTC_BITS - 1, -1, -1):
        points, level = [(0.0, codes[0] >> bit & 1)], codes[0] >> bit & 1
        for cycle in range(1, len(codes)):
            new = codes[cycle] >> bit & 1
            if new != level:
                # The code moves in the low half of the reference, as the logic moves it;
                # bits are staggered by 2 ps to keep source breakpoints apart.
                start = 0.2e-9 + (cycle - 1) * REFERENCE_PERIOD + 2.2e-9 + bit * 2e-12
                points += [(start, level), (start + 20e-12, new)]
                level = new
        wave = " ".join(f"{time:.6g} {value * corner.vdd:.4g}" for time, value in points)
        lines += [f"Vdtc{bit} source{bit} 0 pwl({wave})", f"Rdtc{bit} source{bit} dtc{bit} 1k"]
    stop = 0.2e-9 + len(codes) * REFERENCE_PERIOD - 0.1e-9
    deck = "\n".join([
        "* reference buffer at the DTC codes of the stand-in's table",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        reference(0.2e-9),
        *lines,
        "xrefbuf ref_in dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ref_clk ref_direct vdd vss refbuf",
        "Vdiv div vss {vdd}",
        "Rref_top vdd vref {20k*rscale}",
        "Rref_bottom vref vss {20k*rscale}",
        "Cref vref vss {50f*cscale}",
        "xlatch ref_clk div vref pd_q pd_qb vdd vss latch",
        "* logic inputs on ref_direct, ref_clk and pd_q, estimated as in the loop's logic",
        "Clogic ref_direct vss 2f",
        "Cclock ref_clk vss 1f",
        "Cflop pd_q vss 0.5f",
        *(f"Cw_{node} {node} vss {{0.15f*wire}}" for node in ("ref_clk", "ref_direct", "vref", "pd_q", "pd_qb")),
        OPTIONS,
        STEP_OPTIONS,
        sim.tran(LONGEST_STEP, stop, LONGEST_STEP),
    ])
    return deck, stop


def reference_buffer(corner):
    """Delays of the reference buffer from ref_in's crossing: ref_clk at each code of DTC_CODES,
    ref_direct, and the falls of both."""
    codes = [DTC_CODES[0], *DTC_CODES]
    deck, stop = reference_buffer_deck(corner, codes)
    path = corner.folder / "reference_buffer.sp"
    values = sim.run(deck, path, stop, ["v(ref_in)", "v(ref_clk)", "v(ref_direct)"])
    time, level = values["time"], corner.vdd / 2
    edges = {name: {edge: measure.crossing_times(time, values[f"v({name})"], level, edge)
                    for edge in measure.EDGES} for name in ("ref_in", "ref_clk", "ref_direct")}
    pads = edges["ref_in"]["rising"]
    if pads.size != len(codes):
        raise sim.SimulationError(f"{path.name}: {pads.size} reference edges, expected {len(codes)}")

    def after(name, edge, start):
        found = edges[name][edge][edges[name][edge] > start]
        if found.size == 0 or found[0] > start + REFERENCE_PERIOD:
            raise sim.SimulationError(f"{path.name}: no {edge} {name} edge within a period of {start:.4g} s")
        return found[0] - start

    delays = np.array([after("ref_clk", "rising", pad) for pad in pads[1:]])
    if np.any(np.diff(delays) <= 0):
        raise sim.SimulationError(f"{path.name}: the DTC delay does not rise with code: {delays}")
    return {"codes": list(DTC_CODES), "delays_s": delays, "pad_s": pads[0] - 0.2e-9,
            "direct_s": after("ref_direct", "rising", pads[1]),
            "direct_high_s": after("ref_direct", "falling", pads[1]) - after("ref_direct", "rising", pads[1]),
            "fall_s": after("ref_clk", "falling", pads[1])}


def delay_table(buffer):
    """The DTC delay at every code, straight between the measured codes."""
    return np.interp(np.arange(2**DTC_BITS), buffer["codes"], buffer["delays_s"])


def dtc_delays(corner):
    """Delay at code 0 and the mean step, for a straight-line DTC."""
    delays = reference_buffer(corner)["delays_s"]
    return delays[0], (delays[-1] - delays[0]) / (DTC_CODES[-1] - DTC_CODES[0])


def settings_at(fcw, fit, code, dtc_step, pml_preset, slow_stages=0):
    scale = NOMINAL_KDCO / fit["kdco"]
    output_hz = fcw / 2**FRACTION_BITS * REFERENCE_HZ
    stage = {name: logic.DEFAULTS[name] for name in ("kp_stage_shift", "ki_stage_shift")}
    return {
        "fcw": fcw, "band": fit["band"], "preset_code": int(round(code)), "pml_preset": pml_preset,
        "dtc_gain": int(round(2**16 / (dtc_step * output_hz))),
        "kp_mantissa": min(255, round(KP[0] * scale)), "kp_shift": KP[1] + slow_stages * stage["kp_stage_shift"],
        "ki_mantissa": min(255, round(KI[0] * scale)), "ki_shift": KI[1] + slow_stages * stage["ki_stage_shift"],
        **stage,
        "kp_track_mantissa": min(255, round(TRACK_KP[0] * scale)), "kp_track_shift": TRACK_KP[1],
        "ki_track_mantissa": min(255, round(TRACK_KI[0] * scale)), "ki_track_shift": TRACK_KI[1],
        "hold_acq": 1, "setup_edges": SETUP_EDGES,
    }


def start_offset(lock_code, offset):
    """offset codes from lock, or the other way where that would leave the DAC's range."""
    return offset if 0 <= lock_code + offset <= 255 - SLOPE_MARGIN else -offset


# SETTLING RUN

def divider_timing(high_cycles, read_cycles):
    """Whole counts of the divider stand-in, and the duty of its clock that places the read."""
    high = int(round(high_cycles))
    count = int(np.floor(read_cycles))
    duty = float(np.clip(read_cycles - count, 0.2, 0.8))
    if not 3 <= high <= count:
        raise sim.SimulationError(f"divider timing high {high_cycles:.2f}, read {read_cycles:.2f} cycles")
    return high, count, duty


def settling_run(corner, name, settings, fit, buffer, divider):
    """2 us of the logic around stand-ins of the oscillator, divider and latch fitted at the corner."""
    path = corner.folder / f"{name}.sp"
    high, count, duty = divider_timing(*divider)
    gigahertz = np.asarray(fit["frequency_hz"]) / 1e9
    deck = "\n".join([
        f"* rhifrac settling run at fcw {settings['fcw']}, stand-ins fitted at the corner",
        f".param vdd={corner.vdd}",
        f'.include "{ROOT / "benches" / "stand_ins" / "stand_ins.sp"}"',
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        logic_model(corner, settings, f"{name}_cycles.log"),
        "Vmonitor mon_clk 0 0",
        f"xlogic rst_n ref_direct ref_clk pd_q div mon_clk pclk {LOGIC_PORTS} vdd vss loop_logic_bridges high={{vdd}}",
        table_source("Bdtc", "delay", "dtc", buffer["codes"], np.asarray(buffer["delays_s"]) * 1e12),
        f"xref delay ref_clk ref_direct vdd vss refbuf_stand_in first={FIRST_EDGE:g} "
        f"direct={buffer['direct_s']:.6g} fall={buffer['fall_s']:.6g} high={buffer['direct_high_s']:.6g}",
        table_source("Btuning", "frequency", "code", fit["codes"], gigahertz),
        f"xring frequency osc phase vdd vss ring_stand_in duty={duty:.4f}",
        "xmmd rst_n osc ref_clk ratio4 ratio3 ratio2 ratio1 ratio0 div pd_q vdd vss mmd_latch_stand_in",
        f".model mmd_latch_model d_cosim simulation=\"{cosim_library(corner, 'mmd_latch_stand_in')}\" "
        "delay=40p irreversible=2",
        f'+ sim_args=["+high_cycles={high}" "+read_count={count}"]',
        ".option method=trap",
        sim.tran(1e-12, STOP, STAND_IN_STEP),
    ])
    values = sim.run(deck, path, STOP, ["v(phase)"], minutes=30)
    edges = phase_edges(values["time"], values["v(phase)"])
    target = settings["fcw"] / 2**FRACTION_BITS * REFERENCE_HZ
    judged = edges[edges >= STOP - JUDGED]
    if judged.size < 0.9 * JUDGED * target:
        raise sim.SimulationError(f"{path.name}: only {judged.size} output edges in the judged microsecond")
    return edges, measure.frequency_error_ppm(judged, target), measure.phase_span_cycles(judged, target)


def phase_edges(time, phase):
    """Output rising edges of the stand-in, where its phase (1 V a cycle) passes a whole number."""
    whole = np.arange(np.ceil(phase[0] + 1e-9), np.floor(phase[-1]) + 1)
    index = np.clip(np.searchsorted(phase, whole), 1, phase.size - 1)
    before, after = phase[index - 1], phase[index]
    return time[index - 1] + (whole - before) / (after - before) * (time[index] - time[index - 1])


# CYCLES ON TRANSISTORS

def transistor_attempts(corner, settings, ibias, delay, stop):
    """The transistor run and the reason it failed, if it did.

    A run that stops with "timestep too small" is made once more at a shorter longest step.
    A run that fails again leaves the transistor figures and model_error_pct unprinted, so
    their rows fail as not measured while the settling figures stand.
    """
    try:
        return transistor_run(corner, settings, ibias, delay, stop, "transistors"), None
    except sim.SimulationError as error:
        return None, str(error)


def transistor_run(corner, settings, ibias, reference_delay, stop, name):
    path = corner.folder / f"{name}.sp"
    circuit = "\n".join([
        "* rhifrac on transistors with the logic co-simulated",
        corner.includes(),
        f'.include "{ROOT / "spice" / "rhifrac.sp"}"',
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Cload_p clk_outp vss 50f",
        "Cload_n clk_outn vss 50f",
        reference(reference_delay),
        logic_model(corner, settings, f"{name}_cycles.log"),
        f"xlogic rst_n ref_direct ref_clk pd_q div mon_clk pclk {LOGIC_PORTS} vdd vss loop_logic",
        TOP,
        *(f"Cw_{bit} {bit} vss {{0.15f*wire}}" for bit in BITS),
        ring_start("xdut.", corner.vdd, ibias),
        ".option method=trap",
    ])
    names = (["v(xdut.osc_p)", "v(div)", "v(ref_in)", "v(ref_clk)", "v(ref_direct)", "v(pd_q)"]
             + [f"v(ratio{bit})" for bit in range(5)] + [f"v(dtc{bit})" for bit in range(DTC_BITS)])
    return sim.run_stepped(lambda step: f"{circuit}\n{sim.tran(1e-12, stop, step, uic=True)}", path, stop, names,
                           TRANSISTOR_STEPS, minutes=90)


def bus_value(values, bus, bits, times, level):
    """The word on a bus of waveforms at each of times."""
    time = values["time"]
    return sum((np.interp(times, time, values[f"v({bus}{bit})"]) > level).astype(int) << bit for bit in range(bits))


def count_errors(divider, oscillator, word):
    """Divider periods whose count of oscillator edges differs from the word it took."""
    counts = measure.periods_in_cycles(divider, oscillator)
    word = np.asarray(word)
    if word.size != counts.size:
        raise ValueError(f"{counts.size} divider periods but {word.size} words")
    return int(np.sum(counts != word))


def decision_errors(reference_edges, divider, decisions, period, margin=DECISION_MARGIN, window=4.5):
    """Latch decisions against the order of the edges, for edges clear of the metastable margin.

    A decision is True when the divided edge came first (early). Returns the errors and the
    number of decisions judged.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider = np.asarray(divider, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.size != reference_edges.size or divider.size == 0:
        raise ValueError(f"{reference_edges.size} reference edges, {decisions.size} decisions, {divider.size} divided edges")
    nearest = divider[np.argmin(np.abs(divider[None, :] - reference_edges[:, None]), axis=1)]
    offset = (reference_edges - nearest) / period
    judged = (np.abs(offset) >= margin) & (np.abs(offset) <= window)
    return int(np.sum(decisions[judged] != (offset[judged] > 0))), int(np.sum(judged))


def latch_input(reference_edge, divider, period):
    """Cycles by which the divided edge nearest a reference edge leads it (positive: early)."""
    divider = np.asarray(divider, dtype=float)
    nearest = divider[np.argmin(np.abs(divider - reference_edge))]
    return (reference_edge - nearest) / period


def correction_ok(codes, preset, step, early_hz, late_hz):
    """A step above the lock code must lower the code and slow the oscillator, and one below raise both."""
    direction = -np.sign(step)
    return int(np.sign(np.mean(codes[-CORRECTION_PERIODS:]) - preset) == direction
               and np.sign(late_hz - early_hz) == direction)


def delayed_edges(pads, clock):
    """The first ref_clk edge after each reference edge at the pad, and the count of any others.

    Edges before the first pad edge come from the start of the run and are not counted.
    """
    pads = np.asarray(pads, dtype=float)
    clock = np.asarray(clock, dtype=float)
    clock = clock[clock > pads[0]]
    index = np.searchsorted(clock, pads)
    if np.any(index >= clock.size) or np.any(clock[np.minimum(index, clock.size - 1)] > pads + REFERENCE_PERIOD):
        raise sim.SimulationError("a reference edge has no ref_clk edge within a period")
    return clock[index], clock.size - np.unique(index).size


def transistor_checks(corner, values, read_cycles):
    time, level = values["time"], corner.vdd / 2
    oscillator = measure.crossing_times(time, values["v(xdut.osc_p)"], level)
    # The divider's output rises from its 0 V start, which is not an edge of the count
    divider = measure.crossing_times(time, values["v(div)"], level)
    divider = divider[divider > START]
    pads = measure.crossing_times(time, values["v(ref_in)"], level)
    if divider.size < 3 or pads.size < 3:
        raise sim.SimulationError(f"transistors.sp: {divider.size} divider and {pads.size} ref_in edges")
    reference_edges, extra = delayed_edges(pads, measure.crossing_times(time, values["v(ref_clk)"], level))

    period = np.median(np.diff(oscillator))
    word = bus_value(values, "ratio", 5, divider[:-1] + read_cycles * period, level)
    counts = count_errors(divider, oscillator, word)
    decisions = np.interp(reference_edges + 0.5e-9, time, values["v(pd_q)"]) > level
    wrong, judged = decision_errors(reference_edges, divider, decisions, period)
    if judged == 0:
        raise sim.SimulationError("transistors.sp: no reference edge was clear of the divided edge")
    codes = bus_value(values, "dtc", DTC_BITS, pads, level)
    return {"count_errors": counts, "decision_errors": wrong, "decisions": judged, "extra_edges": extra,
            "oscillator": oscillator,
            "reference_edges": reference_edges, "pads": pads, "divider": divider, "period": period,
            "dtc_codes": codes, "dtc_delays_s": reference_edges - pads,
            "falls": measure.crossing_times(time, values["v(ref_direct)"], level, "falling")}


def probe_figures(corner, values, start=START, settled=PROBE_SETTLED):
    """Divided edges after start, the ring's frequency once settled, and div's least high time in cycles."""
    time, level = values["time"], corner.vdd / 2
    oscillator = measure.crossing_times(time, values["v(xdut.osc_p)"], level)
    rising = measure.crossing_times(time, values["v(div)"], level)
    falling = measure.crossing_times(time, values["v(div)"], level, "falling")
    rising = rising[rising > start]
    steady = oscillator[oscillator > settled]
    if rising.size == 0 or steady.size < 8:
        raise sim.SimulationError(f"align.sp: {rising.size} divided edges after {start:g} s and "
                                  f"{steady.size} oscillator edges after {settled:g} s")
    frequency = measure.frequency_by_slope(steady)
    highs = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    if not highs:
        raise sim.SimulationError("align.sp: div never fell after its edge")
    return rising, frequency, min(highs) * frequency


def fit_frequency(fit, code):
    return float(PchipInterpolator(fit["codes"], fit["frequency_hz"])(code))


def scaled(fit, ratio, target_hz):
    """The fit with every frequency times ratio, and its lock code again."""
    frequency = [value * ratio for value in fit["frequency_hz"]]
    lock = float(plant_module.code_for(fit["codes"], frequency, target_hz))
    if lock in (0.0, 255.0):
        raise sim.SimulationError(f"band {fit['band']}: {target_hz / 1e9:.2f} GHz lies off the DAC in the whole top")
    return dict(fit, frequency_hz=frequency, kdco=fit["kdco"] * ratio, lock_code=lock, scale=ratio)


# MODEL FROM THE SAME START

class LoggedFrom:
    """The logic's mirror, shown running from the fall that loaded S in the run.

    The model's ensemble starts its rows at the fall after the first on which its logic reports
    running, as the run's cycle log starts at the rising edge after the load.
    The mirror loads only once decisions alternate, so each lane would start its rows at its own
    load. Rows are compared edge by edge with the log instead.
    """

    def __init__(self, settings, lanes, first):
        self.logic = logic.LoopLogic(settings, lanes)
        self.first = first
        self.falls = 0

    @property
    def running(self):
        return self.falls >= self.first

    def fall(self, decision):
        self.falls += 1
        self.logic.fall(decision)

    def __getattr__(self, name):
        return getattr(self.logic, name)


def model_plant(corner, fit, table, latch, divider, codes_in_use):
    """The model's plant from the fits at this corner, and its data for plant.json.

    The model's time step refuses a code in use whose pd_q leaves the DTC less than its
    precharge, and the plant reader any table that runs past a reference period, which the
    8-bit DTC's top codes may. Codes in use are checked here, the reader checks every other
    field on a table scaled into a period, and the plant then takes the measured table.
    """
    grid = {"bands": [fit["band"]], "codes": fit["codes"], "frequency_hz": [[float(value) for value in fit["frequency_hz"]]],
            "band_42": fit["band"], "k_dco_hz_per_lsb": float(fit["kdco"])}
    data = model_blocks.assemble(corner, grid, table, latch, divider, None)
    latest = plant_module.latest_delay_s(data["latch_delay_s"])
    if np.max(table[codes_in_use]) > latest:
        raise plant_module.PlantError(f"codes in use reach a DTC delay of {np.max(table[codes_in_use]) * 1e12:.0f} ps, "
                                      f"past the {latest * 1e12:.0f} ps that leave the DTC its precharge")
    inside = np.asarray(table) * min(1.0, 0.99 * REFERENCE_PERIOD / table[-1])
    plant = plant_module.from_dict(dict(data, dtc_delay_s=inside.tolist()), dtc_codes=2**DTC_BITS, noise=False)
    return plant.replace(dtc_delay_s=np.asarray(table, dtype=float)), data


def fitted(corner, with_latch=True):
    """The ring, DTC and latch fits at the corner, scaled by a short run of the whole top."""
    target = FCW / 2**FRACTION_BITS * REFERENCE_HZ
    rings = Tuning(corner)
    bench_fit = rings.fit(target, max(CODE_OFFSET, agreement.STEP_RANGE[1]))
    buffer = reference_buffer(corner)
    table = delay_table(buffer)
    dtc_step = (table[-1] - table[0]) / (table.size - 1)
    latch = model_blocks.latch(corner) if with_latch else None
    fits = cpu_seconds()

    # WHOLE TOP
    # The tuning bench loads the ring with estimates, so the whole top at the step's code gives
    # the scale of every fitted frequency, the divider's high time and its edges. The reference
    # is held back in this run, and the logic's set-up is the transistor run's.
    step = start_offset(bench_fit["lock_code"], agreement.step_codes(bench_fit["kdco"]))
    probe_settings = settings_at(FCW, bench_fit, bench_fit["lock_code"] + step, dtc_step, 0, agreement.SLOW_STAGES)
    ibias = bias_point(corner, probe_settings["preset_code"])
    probe = transistor_run(corner, probe_settings, ibias, PROBE_STOP + 10e-9, PROBE_STOP, "align")
    divider_edges, probe_hz, high_cycles = probe_figures(corner, probe)
    setup = set_up(corner, probe, probe_settings)
    ratio = probe_hz / fit_frequency(bench_fit, probe_settings["preset_code"])
    fit = scaled(bench_fit, ratio, target)
    print(f"band = {fit['band']}")
    print(f"lock_code = {fit['lock_code']:.2f}")
    print(f"kdco_mhz_per_lsb = {fit['kdco'] / 1e6:.4f}")
    print(f"top_frequency_scale = {ratio:.5f}")
    print(f"div_high_cycles = {high_cycles:.3f}")
    print(f"dtc_step_ps = {dtc_step * 1e12:.4f}")
    print(f"setup_idle_edges = {setup['idle_edges']}")
    print(f"setup_dtc_code = {setup['dtc']}")
    return types.SimpleNamespace(rings=rings, bench_fit=bench_fit, buffer=buffer, table=table, dtc_step=dtc_step,
                                 latch=latch, step=step, probe_settings=probe_settings, ibias=ibias,
                                 divider_edges=divider_edges, probe_hz=probe_hz, ratio=ratio, fit=fit, setup=setup,
                                 divider=(high_cycles, READ_CYCLES), fits_done=fits)


def set_up(corner, values, settings):
    """The logic's set-up in the probe run, checked against the DTC code on the deck's bus and the mirror."""
    setup = hand_over(corner.folder / "align.sp")
    on_bus = int(bus_value(values, "dtc", DTC_BITS, np.array([PROBE_STOP]), corner.vdd / 2)[0])
    mirror = logic.LoopLogic({**settings, "idle_edges": setup["idle_edges"]}, 1)
    expected = (int(mirror.dtc[0]), int(mirror.ratio(False)[0]))
    if on_bus != setup["dtc"] or expected != (setup["dtc"], setup["ratio"]):
        raise sim.SimulationError(f"align.sp: the logic handed over DTC code {setup['dtc']} and ratio {setup['ratio']}, "
                                  f"the bus held code {on_bus}, and the mirror's set-up gives {expected}")
    return setup


def top_start(corner):
    """The settling run from the top of the integer range, where a ratio reset to 16 misread.

    It is a make target (make loop-top), kept out of the sign-off run for its CPU time.
    """
    started = cpu_seconds()
    fits = fitted(corner, with_latch=False)
    top_target = TOP_FCW / 2**FRACTION_BITS * REFERENCE_HZ
    top_fit = scaled(fits.rings.fit(top_target, CODE_OFFSET), fits.ratio, top_target)
    top_offset = start_offset(top_fit["lock_code"], CODE_OFFSET)
    top = settings_at(TOP_FCW, top_fit, top_fit["lock_code"] + top_offset, fits.dtc_step, PML_PRESET)
    _, top_error_ppm, top_span = settling_run(corner, "settling_top", top, top_fit, fits.buffer, fits.divider)
    cycle_log(corner, "settling_top_cycles.log")
    write_summary(corner, {"corner": corner.name, "top_fit": top_fit, "top_settings": top,
                           "top_freq_error_ppm": top_error_ppm, "top_phase_span_cycles": top_span})
    print(f"top_freq_error_ppm = {abs(top_error_ppm):.2f}")
    print(f"top_phase_span_cycles = {top_span:.3f}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.1f}")


def main():
    corner = sim.corner()
    started = cpu_seconds()
    spent = {}

    def lap(name, since):
        spent[name] = cpu_seconds() - since
        return cpu_seconds()

    # FITS AND WHOLE TOP
    fits = fitted(corner)
    spent["fits"] = fits.fits_done - started
    clock = lap("align", fits.fits_done)
    fit, table, buffer, dtc_step, divider, step = fits.fit, fits.table, fits.buffer, fits.dtc_step, fits.divider, fits.step

    # TRANSISTORS
    # Started at the lock code plus the step, with the loop realigning and the DTC at the code
    # that the set-up handed over. The run needs nothing from the settling runs, so it goes on
    # beside them.
    locked = settings_at(FCW, fit, fit["lock_code"] + step, dtc_step, 0, agreement.SLOW_STAGES)
    locked["idle_edges"] = fits.setup["idle_edges"]
    ibias = fits.ibias
    if locked["preset_code"] != fits.probe_settings["preset_code"]:
        ibias = bias_point(corner, locked["preset_code"])
    delay = reference_delay(fits.divider_edges, fits.probe_hz, table[fits.setup["dtc"]], buffer["pad_s"])
    stop = delay + agreement.transistor_cycles(LEAD_CYCLES) * REFERENCE_PERIOD
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    transistors = pool.submit(transistor_attempts, corner, locked, ibias, delay, stop)

    # SETTLING RUNS
    offset = start_offset(fit["lock_code"], CODE_OFFSET)
    settle = settings_at(FCW, fit, fit["lock_code"] + offset, dtc_step, PML_PRESET)
    edges, error_ppm, span = settling_run(corner, "settling", settle, fit, buffer, divider)
    cycle_log(corner, "settling_cycles.log")
    np.save(corner.folder / "settling_edges.npy", edges)
    summary = {"corner": corner.name, "bench_fit": fits.bench_fit, "fit": fit, "reference_buffer": buffer,
               "dtc_step_s": dtc_step, "latch": fits.latch, "divider": divider, "setup": fits.setup,
               "reference_delay_s": delay, "settling_settings": settle,
               "freq_error_ppm": error_ppm, "phase_span_cycles": span}
    write_summary(corner, summary)
    print(f"freq_error_ppm = {abs(error_ppm):.2f}")
    print(f"phase_span_cycles = {span:.3f}")
    clock = lap("settling", clock)

    values, failure = transistors.result()
    pool.shutdown()
    if failure:
        print(f"loop: transistor figures not measured: {failure}", file=sys.stderr)
        print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.1f}")
        return
    clock = lap("transistors", clock)
    checks = transistor_checks(corner, values, READ_CYCLES)
    handed = hand_over(corner.folder / "transistors.sp")
    if handed != fits.setup or checks["dtc_codes"][0] != handed["dtc"]:
        raise sim.SimulationError(f"transistors.sp: the logic's set-up {handed} and first DTC code {checks['dtc_codes'][0]} "
                                  f"differ from the probe's {fits.setup}")
    log = cycle_log(corner, "transistors_cycles.log")
    if log["code"].size < agreement.LEAST_CYCLES:
        raise sim.SimulationError(f"transistors.sp: {log['code'].size} cycles after the load, "
                                  f"fewer than {agreement.LEAST_CYCLES}")

    # The code holds its preset until the load, and the step's correction follows it. The log
    # starts at the rising edge after the load's, with the decision that the load's own edge
    # took, and the run holds one fall for every rising edge.
    oscillator, pads = checks["oscillator"], checks["pads"]
    load = checks["falls"].size - log["code"].size - 1
    if load < 1:
        raise sim.SimulationError(f"transistors.sp: {log['code'].size} logged cycles for {checks['falls'].size} edges")
    early = oscillator[(oscillator > pads[0]) & (oscillator < checks["falls"][load])]
    late = oscillator[(oscillator > pads[-1 - CORRECTION_PERIODS]) & (oscillator < pads[-1])]
    correction = correction_ok(log["code"], locked["preset_code"], step, measure.frequency_by_slope(early),
                               measure.frequency_by_slope(late))
    table_error = np.max(np.abs(checks["dtc_delays_s"] - table[checks["dtc_codes"]]))
    start_input = latch_input(checks["reference_edges"][0], checks["divider"], checks["period"])
    summary.update({"transistor_settings": locked, "transistor_count_errors": checks["count_errors"],
                    "transistor_decision_errors": checks["decision_errors"],
                    "transistor_decisions": checks["decisions"], "transistor_extra_ref_clk_edges": checks["extra_edges"],
                    "transistor_correction_ok": correction,
                    "transistor_dtc_codes": checks["dtc_codes"], "transistor_codes": log["code"],
                    "transistor_load_edge": load, "start_input_cycles": start_input})
    write_summary(corner, summary)
    print(f"transistor_count_errors = {checks['count_errors']}")
    print(f"transistor_decision_errors = {checks['decision_errors']}")
    print(f"transistor_decisions = {checks['decisions']}")
    print(f"transistor_extra_ref_clk_edges = {checks['extra_edges']}")
    print(f"transistor_correction_ok = {correction}")
    print(f"transistor_cycles = {log['code'].size}")
    print(f"transistor_load_edge = {load}")
    print(f"transistor_start_input_cycles = {start_input:.3f}")
    print(f"transistor_dtc_min = {checks['dtc_codes'].min()}")
    print(f"transistor_dtc_max = {checks['dtc_codes'].max()}")
    print(f"transistor_dtc_table_error_ps = {table_error * 1e12:.2f}")
    print(f"dtc_gain = {locked['dtc_gain']}")

    # MODEL
    # A model that cannot run leaves model_error_pct unprinted, so its row fails as not
    # measured while the figures of both runs above still stand.
    try:
        plant, plant_data = model_plant(corner, fit, table, fits.latch, divider, checks["dtc_codes"])
        (corner.folder / "plant.json").write_text(json.dumps(plant_data, indent=1))
        figures, found, tests = agreement.loop_bench_figures(plant, locked, {"phi": log["phi"]}, start_input,
                                                             logic_class=functools.partial(LoggedFrom, first=load))
        model_failure = None
    except (ValueError, RuntimeError) as error:
        found, model_failure = None, f"{type(error).__name__}: {error}"
    lap("model", clock)
    summary.update({"model": found.__dict__ if found else model_failure, "cpu_s": spent})
    if found:
        summary["selftests"] = {case: {"share": tests.share(case), "misses": tests.misses(case)}
                                for case in tests.scores}
    write_summary(corner, summary)
    if found:
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    else:
        print(f"loop: model_error_pct not measured, the model run failed: {model_failure}", file=sys.stderr)
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.1f}")


def write_summary(corner, summary):
    (corner.folder / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=plain))


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--top"]:
            top_start(sim.corner())
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}; the only one is --top")
        else:
            main()
    except (sim.SimulationError, plant_module.PlantError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
