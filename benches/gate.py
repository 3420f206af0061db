#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rhifrac import measure, sim  # noqa: E402
import tuning  # noqa: E402
from oscillator import bias_point, ring_start  # noqa: E402

# Band 11 runs near the top of the range and band 6 near its bottom at tt.
POINTS = ((11, 164), (6, 120))
SEEDS = range(1, 7)
SIGMA = 0.015                 # threshold mismatch, V rms a device
ENABLE_RISE = 1.5e-9
ENABLE_FALL = 3.0e-9
ENABLE_EDGE = 25e-12
AFTER_FALL = (0.4e-9, 2.0e-9)   # window after gate_en falls, by then the gate has closed
BEFORE_RISE = (0.6e-9, ENABLE_RISE)   # ring started, gate closed from power-up
STOP = ENABLE_FALL + AFTER_FALL[1]
LEAST_OPEN = 3                # pulses while enabled, else the gate never opened
CLOCK_LOAD = 50e-15
RATIO = 16


# MEASUREMENTS

def pulses_in(time, value, level, start, stop):
    """Whole output pulses that rise inside [start, stop]."""
    if not stop > start:
        raise ValueError(f"window [{start:g}, {stop:g}] is empty")
    time = np.asarray(time, float)
    if time.size and (start < time[0] or stop > time[-1]):
        raise ValueError("window lies outside the waveform")
    rises = measure.crossing_times(time, value, level, "rising", hysteresis=0.1 * level)
    return int(np.count_nonzero((rises >= start) & (rises <= stop)))


def with_mismatch(netlist, name, copy, shifts):
    """The subcircuit name of netlist, renamed copy, with a threshold shift on every device.

    shifts maps a device name to its delvtrand in volts, and every device of the
    subcircuit must have one.
    """
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", netlist)
    if not found:
        raise sim.SimulationError(f"the netlist has no {name} subcircuit")
    lines, seen = [], set()
    for line in found.group(0).splitlines():
        head = line.split()[0] if line.strip() else ""
        if head.lower() in (".subckt", ".ends"):
            line = re.sub(rf"(?i)^(\s*\.(?:subckt|ends)\s+){re.escape(name)}\b", rf"\g<1>{copy}", line)
        elif head[:1] in "NnMm" and head:
            if "delvtrand" in line.lower():
                raise sim.SimulationError(f"{head} of {name} already carries delvtrand")
            if head not in shifts:
                raise sim.SimulationError(f"no threshold shift for {head} of {name}")
            code = line.split("$", 1)
            code[0] = f"{code[0].rstrip()} delvtrand={shifts[head]:.6g} "
            line = "$".join(code)
            seen.add(head)
        lines.append(line)
    if missing := set(shifts) - seen:
        raise sim.SimulationError(f"{name} has no device {sorted(missing)}")
    return "\n".join(lines)


def devices(netlist, name):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b", netlist)
    if not found:
        raise sim.SimulationError(f"the netlist has no {name} subcircuit")
    names = [line.split()[0] for line in found.group(0).splitlines()[1:] if re.match(r"\s*[NnMm]\w*\s", line)]
    if not names:
        raise sim.SimulationError(f"{name} has no device")
    return names


# DECKS

def enable_driver(vdd):
    """gate_en from a buffer of BUFx2 size, input edges of ENABLE_EDGE."""
    wave = [(0, 0), (ENABLE_RISE, 0), (ENABLE_RISE + ENABLE_EDGE, vdd), (ENABLE_FALL, vdd),
            (ENABLE_FALL + ENABLE_EDGE, 0)]
    return [
        "Venable enable_source 0 pwl(" + " ".join(f"{time:.6g} {level:.4g}" for time, level in wave) + ")",
        "Nenable_in_n enable_mid enable_source vss vss nmos_lvt nfin=2 l=21n",
        "Nenable_in_p enable_mid enable_source vdd vdd pmos_lvt nfin=2 l=21n",
        "Nenable_out_n gate_en enable_mid vss vss nmos_lvt nfin=6 l=21n",
        "Nenable_out_p gate_en enable_mid vdd vdd pmos_lvt nfin=6 l=21n",
        "Cw_enable_mid enable_mid vss {0.15f*wire}",
        "Cw_gate_en gate_en vss {0.15f*wire}",
    ]


def deck(corner, band, code, gate, ibias, extra=""):
    ratio = [f"Vratio{bit} ratio{bit} 0 {tuning.level(RATIO >> bit & 1)}" for bit in range(4, -1, -1)]
    return "\n".join([
        f"* clock gate closing, band {band}, code {code}, {gate}",
        corner.includes(),
        extra,
        "Vsupply vdd 0 {vdd}",
        *tuning.inputs(band, code),
        *ratio,
        *enable_driver(corner.vdd),
        "",
        "xbias en fast ibias vdd vss bias",
        "xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vring vdd vss dac",
        "xring band3 band2 band1 band0 vring osc_p osc_n vdd vss ring",
        "xmmd osc_p ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd",
        f"xgate osc_p osc_n gate_en gated_p gated_n vdd vss {gate}",
        "xoutbuf gated_p gated_n clk_outp clk_outn vdd vss outbuf",
        "xprescaler clk_outp mon_clk vdd vss prescaler",
        f"Cload_p clk_outp vss {CLOCK_LOAD}",
        f"Cload_n clk_outn vss {CLOCK_LOAD}",
        *[f"Cw_{node} {node} vss {{0.15f*wire}}"
          for node in ("ibias", "vring", "osc_p", "osc_n", "div", "gated_p", "gated_n", "mon_clk")],
        "",
        # The operating point of the whole chain fails at ff and when cold, so the run starts
        # from the ring's kick and the settled bias, and every gate node from 0 V.
        ring_start("", corner.vdd, ibias),
        ".option method=trap",
        sim.tran(2e-12, STOP, uic=True),
        ".end",
    ])


# RUNS

def closing(corner, band, code, ibias, gate, label, extra=""):
    """Output pulses before the enable, while enabled and after it falls, and master after the fall."""
    path = corner.folder / f"gate_b{band:02d}_c{code:03d}_{label}.sp"
    values = sim.run(deck(corner, band, code, gate, ibias, extra), path, STOP,
                     ["v(clk_outp)", "v(osc_p)", "v(xgate.master)", "v(gate_en)"])
    time, out, level = values["time"], values["v(clk_outp)"], corner.vdd / 2
    before = pulses_in(time, out, level, *BEFORE_RISE)
    enabled = pulses_in(time, out, level, ENABLE_RISE + AFTER_FALL[0], ENABLE_FALL)
    after = pulses_in(time, out, level, ENABLE_FALL + AFTER_FALL[0], ENABLE_FALL + AFTER_FALL[1])
    if enabled < LEAST_OPEN:
        raise sim.SimulationError(f"{path.name}: {enabled} output pulses while enabled, the gate did not open")
    late = time >= ENABLE_FALL + AFTER_FALL[0]
    master = float(np.mean(values["v(xgate.master)"][late]))
    rises = measure.crossing_times(time, values["v(osc_p)"], level, "rising")
    ring = measure.frequency_by_slope(rises[rises > BEFORE_RISE[0]])
    return {"before": before, "enabled": enabled, "after": after, "master": master, "ring": ring}


def main():
    corner = sim.corner()
    netlist = corner.netlist.read_text()
    names = devices(netlist, "clkgate")

    # Each draw is a renamed copy of the gate with its own shifts, in a file of the run folder.
    draws = {"nominal": ("clkgate", "")}
    for seed in SEEDS:
        random = np.random.default_rng([corner.seed, seed])
        shifts = dict(zip(names, random.normal(0.0, SIGMA, len(names))))
        copy = f"clkgate_seed{seed}"
        path = corner.folder / f"{copy}.sp"
        path.write_text(with_mismatch(netlist, "clkgate", copy, shifts) + "\n")
        draws[f"seed{seed}"] = (copy, f'.include "{path}"')

    worst_after, worst_before = 0, 0
    for band, code in POINTS:
        ibias = bias_point(corner, code)
        for label, (gate, extra) in draws.items():
            result = closing(corner, band, code, ibias, gate, label, extra)
            worst_after = max(worst_after, result["after"])
            worst_before = max(worst_before, result["before"])
            print(f"note: band {band} code {code} {label}: ring {result['ring'] / 1e9:.3f} GHz, pulses "
                  f"{result['before']} before, {result['enabled']} enabled, {result['after']} after, "
                  f"master {result['master']:.3f} V after the fall", file=sys.stderr)

    print(f"pulses_after_disable = {worst_after}")
    print(f"pulses_before_enable = {worst_before}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"gate: {error}", file=sys.stderr)
        sys.exit(1)
