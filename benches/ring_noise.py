#!/usr/bin/env python3
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rhifrac import measure, sim  # noqa: E402
from rhifrac.model import oscillator_noise as noise  # noqa: E402
import tuning  # noqa: E402

# ngspice has no periodic noise analysis and its devices are silent in
# transient, so the phase noise here is an estimate: the ISF from charge kicks
# in one transient against an unkicked run, and the device noise from .noise
# at bias points of the same cycle.

FREQUENCY = 1e3 * 10 ** (np.arange(52) / 10)     # 1 kHz to 125 MHz
SWEEP = 1e3 * 10 ** (np.arange(81) / 10)         # up to 100 GHz, for the white level at f_osc

# KICKS
STAGES = ("p1", "p2", "p3", "p4")
SUPPLY = "vring"
KICK_START = 2e-9
# At 200 steps a cycle the fast corner's half-charge kicks missed half the shift by 5 fs, 4 to
# 9% of it, and the shifts themselves moved 3 to 5% from the 400-step figures.
STEPS_PER_CYCLE = 400
KICK_GAP = 0.5e-9           # least time from one kick to the next
KICK_SKIP = 0.12e-9         # edges this soon after a kick are left out of the fit
KICKS_PER_STAGE = 7         # spread over the cycle, plus one at the stage's own edge
SUPPLY_KICKS = 5
STAGE_CHARGE = 8e-15        # under a tenth of a stage's charge swing
SUPPLY_CHARGE = 20e-15
SEED = 1

# CHECKS
PROBE_CURRENT = 100e-6      # into vring, for df/dI
AGREEMENT_DB = 2.0
MIRROR_TOLERANCE = 0.1
MIRROR_FLOOR = 3e-15

BIAS_POINTS = 32
SUPPLY_STRIDE = 4           # the DAC and bias at every 4th point, their noise varies by about 12%
WAVEFORMS = ["v(osc_p)", "v(osc_n)", "v(vring)"] + [f"v(xring.{side}{stage})" for stage in "1234" for side in "pn"]


# NETLIST

def subcircuit_elements(netlist, name):
    """Device (N, M) and resistor lines of one subcircuit as (name, nodes, rest)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends", text)
    if not found:
        raise sim.SimulationError(f"{netlist}: no subcircuit {name}")
    elements = []
    for line in found.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "NnMmRr":
            continue
        count = 4 if fields[0][0] in "NnMm" else 2
        elements.append((fields[0], fields[1:1 + count], " ".join(fields[1 + count:])))
    return elements


def ring_sources(netlist):
    """The ring's noisy channels: the stage devices, and the feed from vdd to vring (a device or a resistor)."""
    stage_nodes = {f"{side}{stage}" for stage in "1234" for side in "pn"}
    stages, header = [], []
    for name, nodes, rest in subcircuit_elements(netlist, "ring"):
        if name[0] in "Rr":
            if set(nodes) == {SUPPLY, "vdd"}:
                header.append((name, nodes, rest))
            continue
        if name[0] not in "Nn":
            continue
        drain, _, source, _ = nodes
        if drain == source:
            continue
        if {drain, source} & stage_nodes:
            stages.append((name, nodes, rest))
        elif {drain, source} == {SUPPLY, "vdd"}:
            header.append((name, nodes, rest))
    if len(stages) != 32 or len(header) != 1:
        raise sim.SimulationError(f"{netlist}: found {len(stages)} stage devices and {len(header)} headers, "
                                  "expected 32 and 1")
    return stages, header[0]


# RUNS

def with_lines(deck, lines, stop, saved, step=2e-12):
    # Saving only what is read takes a quarter off the run time.
    lines = [*lines, ".save " + " ".join(saved), sim.tran(step, stop)]
    text, count = re.subn(r"(?m)^\.tran\s.*$", "\n".join(lines), deck)
    if count != 1:
        raise sim.SimulationError("the tuning deck has no single .tran line")
    return text


def probe_run(corner, band, code, current):
    """A tuning run with a DC current into vring."""
    tag = "plus" if current > 0 else "minus"
    deck = with_lines(tuning.deck(corner, band, code), [f"Iprobe 0 vring DC {current:.6g}"], tuning.STOP, WAVEFORMS)
    path = corner.folder / f"ring_noise_b{band:02d}_c{code:03d}_{tag}.sp"
    values = sim.run(deck, path, tuning.STOP, WAVEFORMS)
    return oscillation(values, tuning.SETTLE, path.name)


def oscillation(values, settle, name):
    """Edges of osc_p - osc_n after settle, with the rising ones apart."""
    time, swing = values["time"], values["v(osc_p)"] - values["v(osc_n)"]
    late = time >= settle
    edges, rising = noise.edge_times(time[late], swing[late])
    if edges.size < 10:
        raise sim.SimulationError(f"{name}: only {edges.size} edges after {settle:g} s")
    return {"values": values, "edges": edges, "rising": edges[rising]}


def stage_edge_phase(run, stage):
    """Phase of the rising crossing of p - n of a stage, in the run's last cycles."""
    values = run["values"]
    time = values["time"]
    late = time >= tuning.SETTLE
    edges, rising = noise.edge_times(time[late], values[f"v(xring.p{stage[1]})"][late]
                                     - values[f"v(xring.n{stage[1]})"][late])
    edges = edges[rising]
    edges = edges[(edges > run["rising"][0]) & (edges < run["rising"][-1])]
    if edges.size == 0:
        raise sim.SimulationError(f"stage {stage} does not switch")
    return float(np.median(noise.cycle_phase(edges, run["rising"])))


def schedule(plus, minus):
    """The kicks in the order they are applied, and their start times.

    Each kick is a dict of node, target phase, charge, role and pair. Roles:
    "isf" kicks give the ISF, a "half" kick repeats its pair at half the
    charge, and a "mirror" kick on n1 comes half a cycle after its pair on p1.
    """
    random = np.random.default_rng(SEED)
    plan = []

    def add(node, phase, charge, role="isf", pair=None):
        plan.append({"node": node, "phase": phase % 1, "charge": charge, "role": role, "pair": pair})
        return len(plan) - 1

    for stage in STAGES:
        edge = 0.5 * (stage_edge_phase(plus, stage) + stage_edge_phase(minus, stage))
        at_edge = add(stage, edge, STAGE_CHARGE)
        if stage == "p1":
            add(stage, edge, STAGE_CHARGE / 2, "half", at_edge)
            add("n1", edge + 0.5, STAGE_CHARGE, "mirror", at_edge)
        spread = (np.arange(KICKS_PER_STAGE) + random.uniform(0.15, 0.85, KICKS_PER_STAGE)) / KICKS_PER_STAGE
        for phase in spread:
            add(stage, phase, STAGE_CHARGE)
    spread = (np.arange(SUPPLY_KICKS) + random.uniform(0.15, 0.85, SUPPLY_KICKS)) / SUPPLY_KICKS
    first = [add(SUPPLY, phase, SUPPLY_CHARGE) for phase in spread][0]
    add(SUPPLY, spread[0], SUPPLY_CHARGE / 2, "half", first)

    # Both probe runs start from the same operating point, so their mean edge
    # times stand for the unprobed ring's.
    count = min(plus["rising"].size, minus["rising"].size)
    origin = 0.5 * (plus["rising"][count - 1] + minus["rising"][count - 1])
    period = 0.5 * (np.median(np.diff(plus["rising"])) + np.median(np.diff(minus["rising"])))

    # Whichever kick can come first goes next, and the kicks that repeat it
    # follow at once, because every kick moves the phase of the later ones.
    followers = {}
    for index, kick in enumerate(plan):
        if kick["pair"] is not None:
            followers.setdefault(kick["pair"], []).append(index)

    def slot(index, earliest):
        phase = plan[index]["phase"]
        return origin + (np.ceil((earliest - origin) / period - phase) + phase) * period

    order, times, earliest = [], [], KICK_START
    waiting = [index for index, kick in enumerate(plan) if kick["pair"] is None]
    while waiting:
        chosen = min(waiting, key=lambda index: slot(index, earliest))
        waiting.remove(chosen)
        for index in [chosen] + followers.get(chosen, []):
            order.append(index)
            times.append(slot(index, earliest))
            earliest = times[-1] + KICK_GAP
    position = {index: k for k, index in enumerate(order)}
    kicks = [dict(plan[i], pair=None if plan[i]["pair"] is None else position[plan[i]["pair"]]) for i in order]
    return kicks, np.array(times)


def kick_deck(corner, band, code, kicks, times, stop, scale, step):
    """The tuning deck with one PWL current source a kicked node; scale 0 gives the same breakpoints.

    Truncation-error control cut the steps differently in the kicked and the
    unkicked run at the fast corner, and the edge differences then scattered
    by up to 20 fs about the kicks' steps. It is therefore turned off, and
    steps of a 200th of a period keep the error of the fixed steps down.
    """
    lines = [".option trtol=100"]
    for node in dict.fromkeys(kick["node"] for kick in kicks):
        points = ["0 0"]
        for kick, start in zip(kicks, times):
            if kick["node"] != node:
                continue
            # trapezoid of 1 ps edges and 2 ps top holds the charge over 3 ps
            current = scale * kick["charge"] / 3e-12
            points += [f"{start:.7e} 0", f"{start + 1e-12:.7e} {current:.6g}",
                       f"{start + 3e-12:.7e} {current:.6g}", f"{start + 4e-12:.7e} 0"]
        net = node if node == SUPPLY else f"xring.{node}"
        lines.append(f"Ikick_{node} 0 {net} PWL(")
        lines += ["+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
        lines.append("+ )")
    return with_lines(tuning.deck(corner, band, code), lines, stop, WAVEFORMS, step)


def kick_runs(corner, band, code, kicks, times, stop, period):
    """The unkicked and the kicked run on the same steps and breakpoints.

    With fixed steps a step can land within a rounding error of a kick's
    breakpoint, and ngspice then stops with "timestep too small". Both runs
    are then made again with steps 3% shorter, once.
    """
    for attempt, step in enumerate(np.floor(period / STEPS_PER_CYCLE * np.array([1, 0.97]) / 1e-15) * 1e-15):
        try:
            runs = {}
            for tag, scale in (("reference", 0), ("kicked", 1)):
                path = corner.folder / f"ring_noise_b{band:02d}_c{code:03d}_{tag}.sp"
                values = sim.run(kick_deck(corner, band, code, kicks, times, stop, scale, step), path, stop, WAVEFORMS)
                runs[tag] = oscillation(values, KICK_START / 2, path.name)
            return runs
        except sim.SimulationError:
            if attempt or not sim.stopped_on_step(path):
                raise


# ISF

def isf_from_kicks(reference, kicked, kicks, times):
    shifts, tail, residual = noise.kick_shifts(reference["edges"], kicked["edges"], times, KICK_SKIP)
    # phase in the kicked run itself, which earlier kicks have moved by up to 2% of a cycle
    phases = noise.cycle_phase(times + 2e-12, kicked["rising"])
    charges = np.array([kick["charge"] for kick in kicks])
    isf = shifts / charges
    records = [dict(kick, phase=float(phase), shift_s=float(shift)) for kick, phase, shift in zip(kicks, phases, shifts)]

    # linearity and symmetry
    linearity, mirrors = {}, []
    for i, kick in enumerate(kicks):
        pair = kick["pair"]
        if kick["role"] == "half":
            linearity[kick["node"]] = noise.check_linear(shifts[pair], shifts[i])
        elif kick["role"] == "mirror":
            mirrors.append(float(shifts[i] / shifts[pair] - 1))
            if abs(shifts[i] - shifts[pair]) > MIRROR_TOLERANCE * abs(shifts[pair]) + MIRROR_FLOOR:
                raise sim.SimulationError(f"kicks on n1 and on p1 half a cycle apart shift the edges by "
                                          f"{shifts[i]:.4g} s and {shifts[pair]:.4g} s")

    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    nodes = {}
    for node in STAGES + (SUPPLY,):
        chosen = [i for i, kick in enumerate(kicks) if kick["node"] == node and kick["role"] == "isf"]
        nodes[node] = noise.periodic_isf(phases[chosen], isf[chosen], grid)
        if node != SUPPLY:
            nodes["n" + node[1]] = noise.periodic_isf(phases[chosen] + 0.5, isf[chosen], grid)
    return {"phase": grid, "nodes": nodes, "kicks": records, "linearity": linearity, "mirror_error": mirrors,
            "tail_s": tail, "residual_s": residual}


# NOISE AT BIAS POINTS

def bias_points(reference):
    """Node voltages at BIAS_POINTS phases of the reference run's last whole cycle."""
    values = reference["values"]
    start, stop = reference["rising"][-2], reference["rising"][-1]
    times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * (stop - start)
    points = {SUPPLY: np.interp(times, values["time"], values["v(vring)"])}
    for stage in "1234":
        for side in "pn":
            points[f"{side}{stage}"] = np.interp(times, values["time"], values[f"v(xring.{side}{stage})"])
    return points


def noise_deck(corner, band, code, points, stages, header):
    """Every noisy channel at every bias point, each through its own 0 V clamp.

    Each device is a copy with its terminals held by sources at the bias
    point's node voltages, so its clamp carries exactly the noise current it
    injects. The DAC and bias copies drive a clamp at vring. The clamp currents
    are summed into one output, and ngspice's contribution of each device to
    that output is its own noise current.
    """
    level = lambda on: "{vdd}" if on else "0"
    lines = [f"* ring noise at {BIAS_POINTS} bias points, band {band}, code {code}", corner.includes(),
             "Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Ven en 0 {vdd}", "Vfast fast 0 0",
             *[f"Vcode{bit} code{bit} 0 {level(code >> bit & 1)}" for bit in range(7, -1, -1)],
             "Vinput input 0 DC 0 AC 1", "Vsum sum 0 0", "Hout out 0 Vsum 1"]
    copies = []
    clamps = []
    nodeset = tuning.nodeset(corner.vdd, band, code).split()[1:]
    for j in range(BIAS_POINTS):
        held = {node: f"point{j}_{node}" for node in points}
        lines += [f"V{net} {net} 0 {points[node][j]:.6f}" for node, net in held.items()]
        held.update(vdd="vdd", vss="vss")
        for group, devices in (("ring", stages), ("header", [header])):
            for name, nodes, rest in devices:
                copy = f"{name}_{j}"
                if name[0] in "Rr":
                    # A resistor feed has two terminals, so its copy's far end is held alone.
                    drain, source = nodes
                    lines += [f"Vclamp_{copy} clamp_{copy} {held[drain]} 0",
                              f"{copy} clamp_{copy} {held[source]} {rest}"]
                else:
                    drain, gate, source, bulk = nodes
                    lines += [f"Vclamp_{copy} clamp_{copy} {held[drain]} 0",
                              f"{copy} clamp_{copy} {held[gate]} {held[source]} {held[bulk]} {rest}"]
                clamps.append(f"Vclamp_{copy}")
                copies.append((group, f"onoise_{copy.lower()}", name, drain, source, j))
        if j % SUPPLY_STRIDE:
            continue
        lines += [f"xbias{j} en fast ibias{j} vdd vss bias",
                  "xdac{0} code7 code6 code5 code4 code3 code2 code1 code0 ibias{0} clamp_dac{0} vdd vss dac".format(j),
                  f"Vclamp_dac{j} clamp_dac{j} {held[SUPPLY]} 0"]
        clamps.append(f"Vclamp_dac{j}")
        for cell in ("dac", "bias"):
            for name, _, _ in subcircuit_elements(corner.netlist, cell):
                copies.append((cell, f"onoise_{name[0].lower()}.x{cell}{j}.{name.lower()}", name, SUPPLY, "vdd", j))
        # the tuning deck's start for the bias and DAC, renamed for this copy
        lines.append(".nodeset " + " ".join(
            item.replace("xbias.", f"xbias{j}.").replace("xdac.", f"xdac{j}.").replace("v(ibias)", f"v(ibias{j})")
            for item in nodeset if item.startswith(("v(xbias.", "v(xdac.", "v(ibias)"))))
    lines += [f"F{i} 0 sum {clamp} 1" for i, clamp in enumerate(clamps)]
    lines.append(".option sparse")
    return "\n".join(lines), copies


def run_noise(corner, band, code, points, stages, header):
    """Noise current PSDs of every copy, as {vector: (sweep,)}, and the copies' list."""
    deck, copies = noise_deck(corner, band, code, points, stages, header)
    path = corner.folder / f"ring_noise_b{band:02d}_c{code:03d}_noise.sp"
    raw = path.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    # KLU breaks .noise, so the deck sets the sparse solver. The whole plot is
    # written at once, because wrdata looks each of thousands of names up in turn.
    control = [".control", "set num_threads=1", f"noise v(out) Vinput dec 10 {SWEEP[0]:g} {SWEEP[-1]:g} 1",
               "setplot noise1", "set filetype=binary", f"write {raw.name}", ".endc", ".end"]
    path.write_text(deck + "\n" + "\n".join(control) + "\n")
    sim._ngspice(path, 20)

    vectors = [copy[1] for copy in copies]
    spectra = noise.read_noise(raw, vectors + ["onoise_spectrum"], SWEEP)
    total = spectra.pop("onoise_spectrum")
    parts = np.sum(list(spectra.values()), axis=0)
    if not np.allclose(parts, total, rtol=1e-3):
        raise sim.SimulationError(f"{path.name}: the devices read add up to {parts[0]:.4g} A^2/Hz "
                                  f"of {total[0]:.4g} at {SWEEP[0]:g} Hz")
    raw.unlink()
    return copies, spectra


# WHOLE

def ring_noise(corner, band, code):
    """Phase noise by source of the free-running ring at one band and code, an estimate.

    Returns a dict:
      frequency_hz   (52,) log grid, 1 kHz to 125 MHz, 10 points a decade
      f_osc_hz       oscillation frequency of the unkicked run
      sources        {"ring", "header", "dac", "bias"}: S_phi(f) in rad^2/Hz,
                     one-sided (L = S_phi / 2), each (52,)
      parts          the same sources split into {"white", "excess"} terms
      isf            {"phase": (M,) cycles after the rising output edge,
                      "nodes": {node: h (M,) in s/C}, "kicks": one record a kick,
                      "linearity": half-charge shift ratio a node,
                      "mirror_error": n1 against p1 half a cycle on}
      currents       {"frequency_hz": (52,), "sources": {source: [{"device",
                      "drain", "source", "phase": (P,), "psd": (P, 52) A^2/Hz,
                      "white": (P,) A^2/Hz at f_osc}]}}, P = M for the ring
                      and the header, M / 4 for the DAC and the bias
      k_i_hz_per_a   {"tuning": df/dI into vring from two runs, "isf": the same
                      from the vring ISF, "agreement_db": 20 log10 of their ratio}
      cpu_s          user + system CPU of the ngspice runs
    """
    stages, header = ring_sources(corner.netlist)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    # df/dI into vring, and the period and phase for placing the kicks
    plus = probe_run(corner, band, code, PROBE_CURRENT)
    minus = probe_run(corner, band, code, -PROBE_CURRENT)
    k_tuning = (measure.frequency_by_slope(plus["rising"]) - measure.frequency_by_slope(minus["rising"])) \
        / (2 * PROBE_CURRENT)

    kicks, times = schedule(plus, minus)
    stop = np.ceil((times[-1] + 2 * KICK_GAP) / 1e-12) * 1e-12
    period = 0.5 * (np.median(np.diff(plus["rising"])) + np.median(np.diff(minus["rising"])))
    runs = kick_runs(corner, band, code, kicks, times, stop, period)
    reference = runs["reference"]
    f_osc = measure.frequency_by_slope(reference["rising"][reference["rising"] > KICK_START])

    isf = isf_from_kicks(reference, runs["kicked"], kicks, times)
    k_isf = noise.frequency_sensitivity(f_osc, isf["nodes"][SUPPLY])
    agreement = noise.agreement_db(k_tuning, k_isf)
    if abs(agreement) > AGREEMENT_DB:
        raise sim.SimulationError(f"df/dI into vring is {k_tuning:.4g} Hz/A from two runs but {k_isf:.4g} Hz/A "
                                  f"from the ISF ({agreement:+.2f} dB)")

    copies, spectra = run_noise(corner, band, code, bias_points(reference), stages, header)
    nodes = dict(isf["nodes"], vdd=np.zeros(BIAS_POINTS), vss=np.zeros(BIAS_POINTS))
    devices = {}
    for group, vector, device, drain, source, j in copies:
        devices.setdefault((group, device, drain, source), {})[j] = spectra[vector]
    sources = {group: np.zeros(FREQUENCY.size) for group in ("ring", "header", "dac", "bias")}
    parts = {group: {"white": np.zeros(FREQUENCY.size), "excess": np.zeros(FREQUENCY.size)} for group in sources}
    currents = {group: [] for group in sources}
    for (group, device, drain, source), by_point in devices.items():
        points = sorted(by_point)
        psd = np.array([by_point[j] for j in points])
        white = noise.white_level(SWEEP, psd, f_osc)
        # a channel current leaving the drain enters the source
        isf_device = (nodes[source] - nodes[drain])[points]
        white_part, excess_part = noise.phase_psd(FREQUENCY, f_osc, isf_device, psd[:, :FREQUENCY.size], white,
                                                  parts=True)
        sources[group] += white_part + excess_part
        parts[group]["white"] += white_part
        parts[group]["excess"] += excess_part
        currents[group].append({"device": device, "drain": drain, "source": source, "phase": isf["phase"][points],
                                "psd": psd[:, :FREQUENCY.size], "white": white})

    used_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used_after.ru_utime + used_after.ru_stime - used.ru_utime - used.ru_stime
    return {"frequency_hz": FREQUENCY.copy(), "f_osc_hz": f_osc, "sources": sources, "parts": parts, "isf": isf,
            "currents": {"frequency_hz": FREQUENCY.copy(), "sources": currents},
            "k_i_hz_per_a": {"tuning": k_tuning, "isf": k_isf, "agreement_db": agreement}, "cpu_s": cpu}


def summary(result):
    """L(f) by source at a few offsets, the corners, the currents at 10 kHz and the checks, for a record."""
    frequency = result["frequency_hz"]
    at = lambda values, f: float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(values))))
    total = sum(result["sources"].values())
    table = {name: {f"{f:g}": float(noise.l_dbc(at(s_phi, f))) for f in (40e3, 100e3, 1e6)}
             for name, s_phi in dict(result["sources"], total=total).items()}
    parts = result["parts"]
    corners = {"ring": noise.crossing_frequency(frequency, parts["ring"]["excess"], parts["ring"]["white"]),
               "total": noise.crossing_frequency(frequency, sum(part["excess"] for part in parts.values()),
                                                 sum(part["white"] for part in parts.values()))}

    # noise currents into vring, averaged over the cycle
    currents = result["currents"]["sources"]
    mean = lambda entries: sum(entry["psd"].mean(axis=0) for entry in entries)
    supply = mean(currents["dac"] + currents["bias"])
    resistor = mean([entry for entry in currents["bias"] if entry["device"].lower() == "rfilter"])
    header = mean(currents["header"])
    header_white = float(np.mean(currents["header"][0]["white"]))
    into_vring = {"dac_and_bias_a_rthz": float(np.sqrt(at(supply, 1e4))),
                  "dac_alone_a_rthz": float(np.sqrt(at(mean(currents["dac"]), 1e4))),
                  "resistor_share": at(resistor, 1e4) / at(supply, 1e4),
                  "header_a_rthz": float(np.sqrt(at(header, 1e4))),
                  "header_white_a_rthz": float(np.sqrt(header_white)),
                  "header_flicker_corner_hz": noise.crossing_frequency(frequency, np.clip(header - header_white, 1e-40, None),
                                                                       np.full(frequency.size, header_white))}
    isf = result["isf"]
    return {"f_osc_hz": result["f_osc_hz"], "l_dbc_hz": table, "corner_hz": corners, "at_10khz": into_vring,
            "k_i_hz_per_a": result["k_i_hz_per_a"], "linearity": isf["linearity"], "mirror_error": isf["mirror_error"],
            "tail_s": isf["tail_s"], "residual_s": isf["residual_s"], "cpu_s": result["cpu_s"]}


def main():
    if len(sys.argv) != 3:
        raise ValueError("usage: ring_noise.py BAND CODE")
    band, code = int(sys.argv[1]), int(sys.argv[2])
    corner = sim.corner()
    result = ring_noise(corner, band, code)
    record = summary(result)
    (corner.folder / f"ring_noise_b{band:02d}_c{code:03d}.json").write_text(json.dumps(record, indent=1))
    for name, values in record["l_dbc_hz"].items():
        print(f"l_{name}_dbc_hz = " + ", ".join(f"{value:.1f} at {offset} Hz" for offset, value in values.items()))
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        sys.exit(1)
