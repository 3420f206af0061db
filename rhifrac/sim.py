"""ngspice runs for the project's benches."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rhifrac.measure import read_wrdata


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire: float
    seed: int
    header: Path
    netlist: Path
    folder: Path

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


def corner():
    """The corner that signoff runs this bench at, from its environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")

    def number(name, default=None):
        text = os.environ.get(f"SIGNOFF_{name}", "")
        if text == "":
            if default is None:
                raise SimulationError(f"SIGNOFF_{name} unset")
            return default
        return float(text)

    return Corner(
        name=os.environ["SIGNOFF_CORNER"], process=os.environ.get("SIGNOFF_PROCESS", ""),
        vdd=number("VDD"), temp=number("TEMP"), rscale=number("RSCALE"), cscale=number("CSCALE"),
        wire=number("WIRE"), seed=int(number("SEED", 0)),
        header=header, netlist=netlist, folder=Path(os.environ["SIGNOFF_DIR"]))


# LONGEST STEPS
# With the divider driving the clocked latch, ngspice stops at the fast corner with a time step
# too small at a 2 ps longest step when div rises while the latch's clock is high, and runs at
# 1.5 ps. The other corners run at 2 ps. A stopped run is made again at the shorter step.
LONGEST_STEPS = {"tt": (2e-12, 1.5e-12), "ss": (2e-12, 1.5e-12), "ff": (1.5e-12, 1e-12)}


def longest_steps(corner):
    """Longest time step of a divider deck with the clocked latch, and the one to retry at."""
    if corner.process not in LONGEST_STEPS:
        raise SimulationError(f"no longest step for process '{corner.process}' of corner {corner.name}")
    return LONGEST_STEPS[corner.process]


def stopped_on_step(path):
    """Whether the run of this deck stopped with a time step too small."""
    log = Path(path).with_suffix(".log")
    return log.is_file() and "timestep too small" in log.read_text().lower()


def run_stepped(deck_at, path, stop, vectors, steps, minutes=60):
    """run() of deck_at(step) at the first longest step, and once more at the second after a step too small."""
    longest, retry = steps
    try:
        return run(deck_at(longest), path, stop, vectors, minutes)
    except SimulationError as error:
        if not stopped_on_step(path):
            raise
        print(f"note: {error}; run again at a {retry * 1e12:g} ps step", file=sys.stderr)
    return run(deck_at(retry), path, stop, vectors, minutes)


# A run that stops early can still exit 0 on ASAP7, so the log is read for these too.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|unable to open|not a valid .* line|^\s*\w+\s*=?\s*failed")


def run(deck, path, stop, vectors, minutes=60):
    """Run one transient deck to its stop time and return its saved vectors, with 'time' first."""
    path = Path(path)
    planned = deck_stop(deck)
    if abs(planned - stop) > 1e-9 * stop:
        raise SimulationError(f"{path.name}: the deck stops at {planned:.12g} s, not at {stop:.12g} s")
    data = path.with_suffix(".dat")
    data.unlink(missing_ok=True)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
               f"wrdata {data.name} {' '.join(vectors)}", ".endc", ".end"]
    text = deck.rstrip()
    if text.lower().endswith(".end"):
        text = text[:-4].rstrip()
    path.write_text(text + "\n" + "\n".join(control) + "\n")

    _ngspice(path, minutes, stop)
    values = read_wrdata(data, vectors)

    # Steps of 1e-22 s at coincident source edges print as repeated times at 12 digits;
    # only the last point of each repeated time is kept.
    time = values["time"]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path.name}: time runs backwards in {data.name}")
    kept = np.append(np.diff(time) > 0, True)
    values = {name: column[kept] for name, column in values.items()}
    time = values["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path.name}: stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    return values


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5n, 2meg, 3e-9)."""
    found = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip())
    if not found:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def tran(step, stop, max_step=None, uic=False):
    """A .tran line whose stop time reads back as the same float."""
    line = f".tran {step:.6g} {float(stop)!r}"
    if max_step is not None:
        line += f" 0 {max_step:.6g}"
    return line + (" uic" if uic else "")


def deck_stop(deck):
    """Stop time of the deck's one .tran line.

    A stop time printed to six digits falls up to half a picosecond short of a 140 ns
    run, which then reads as a run that stopped early, so the deck is checked first.
    """
    lines = re.findall(r"(?im)^\.tran\s+(\S+)\s+(\S+)", deck)
    if len(lines) != 1:
        raise SimulationError(f"the deck has {len(lines)} .tran lines, not one")
    return spice_number(lines[0][1])


def operating_point(deck, path, names, minutes=10):
    """Run an operating point and return the named values that ngspice prints."""
    path = Path(path)
    text = deck.rstrip()
    if text.lower().endswith(".end"):
        text = text[:-4].rstrip()
    control = [".control", "set num_threads=1", "option numdgt=12", "run", f"print {' '.join(names)}", ".endc", ".end"]
    path.write_text(text + "\n" + "\n".join(control) + "\n")
    output = _ngspice(path, minutes)
    values = {}
    for name in names:
        found = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
        if not found:
            raise SimulationError(f"{path.name}: {name} not printed")
        values[name] = float(found.group(1))
    return values


# With XSPICE bridges in the deck, ngspice can report "timestep too small" on the
# stop time itself, after the last point is stored, and then exit 1. Only that
# case is passed over, and run() still checks that the data reach the stop time.
END_OF_RUN = re.compile(r"(?i)timestep too small; time = (\S+), timestep")
FOLLOW_ON = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|incomplete or empty netlist|"
                       r"no \.plot|no simulations run).*$")


def _ngspice(path, minutes, stop=None):
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    ended = END_OF_RUN.search(text)
    at_stop = stop is not None and ended is not None and float(ended.group(1).rstrip(",")) >= stop * (1 - 1e-9)
    if at_stop:
        text = FOLLOW_ON.sub("", text)
    if done.returncode and not (at_stop and done.returncode == 1):
        raise SimulationError(f"{path.name}: ngspice exited {done.returncode}; see {log}")
    if bad := FAILURE.search(text):
        raise SimulationError(f"{path.name}: {bad.group(0).strip()}; see {log}")
    return done.stdout
