import dataclasses
import re
from pathlib import Path

import numpy as np

REFERENCE_PERIOD = 4e-9
TIMING_FREQUENCY = 3.6e9          # lowest output, where the code reaches furthest
CLAMP_PERIODS = 5.5               # the logic clamps the DTC code at this many periods of its gain estimate
REGISTERS = Path(__file__).resolve().parents[1] / "rtl" / "regs.sv"
GAIN_ERROR = 0.03                 # accuracy of the gain estimate once the LMS has settled
DIVIDED_SPREAD = 1.6              # cycles that the divided edge may lead or trail the delayed edge

# Budget for the clock tree from ref_direct or ref_clk to the logic's flops. The
# earliest arrival is taken as the root itself, so it gives no credit to setup.
CLOCK_INSERTION = (0.0, 150e-12)


@dataclasses.dataclass(frozen=True)
class Cells:
    setup: float                  # DFF setup, worst over D and CLK transitions to 40 ps
    hold: float                   # DFF hold, the same
    clock_to_q: tuple             # DFF CLK to QN, (least, most)
    data: tuple                   # AO22 data pin and BUFx2 to the block's pin, (least, most)
    select: float                 # pd_q through INVx1, AO22 and BUFx2, most


# LIBERTY FIGURES
# DFFHQNx1, INVx1, AO22x1 and BUFx2 of the stock flow's RVT libraries, in
# $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_{SEQ,INVBUF,AO}_RVT_{SS,TT,FF}_nldm_*.lib:
# setup_rising and hold_rising of pin D over the first four rows and columns, the
# longest delays at 20 ps input transition and 2.88 fF, the shortest at 5 ps and 0.72 fF.
# The SS library is at 0.63 V and 100 C, TT at 0.70 V and 25 C, FF at 0.77 V and 0 C.
LIBERTY = {
    "ss": Cells(setup=26.9e-12, hold=28.6e-12, clock_to_q=(68.9e-12, 95.8e-12), data=(52.6e-12, 100.9e-12),
                select=130.2e-12),
    "tt": Cells(setup=18.9e-12, hold=22.3e-12, clock_to_q=(45.4e-12, 64.7e-12), data=(35.8e-12, 70.3e-12),
                select=91.5e-12),
    "ff": Cells(setup=13.2e-12, hold=15.3e-12, clock_to_q=(32.2e-12, 46.7e-12), data=(26.2e-12, 53.0e-12),
                select=69.0e-12),
}


def cells(process):
    if process not in LIBERTY:
        raise ValueError(f"no Liberty figures for process '{process}'")
    return LIBERTY[process]


def largest_step(frequency=TIMING_FREQUENCY):
    """Delay of the largest code that the logic emits above code 0, in seconds."""
    return CLAMP_PERIODS * (1 + GAIN_ERROR) / frequency


def reset_start_gain(text):
    """The register block's reset value of the DTC gain start, Q8.16 codes a cycle, from its source."""
    found = re.findall(r"localparam\s+logic\s*\[23:0\]\s*RESET_DTC\s*=\s*24'd(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"expected one RESET_DTC of 24 bits in the register block, found {len(found)}")
    return int(found[0])


def clamp_code(gain):
    """The largest code that the core emits with a gain estimate in Q8.16, as its clamp computes it."""
    if not 0 < gain < 2**24:
        raise ValueError(f"gain word {gain} is outside 24 bits")
    return min(255, (gain * 11) >> 17)


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a non-empty list of finite times")
    return values


# PD_Q AT THE FLOPS

def pdq_setup(settled, direct_rises, process):
    """Least time from each pd_q crossing to the next ref_direct rise, less the flop's setup."""
    settled, direct_rises = _times(settled, "pd_q crossings"), np.sort(_times(direct_rises, "ref_direct rises"))
    margins = []
    for moment in settled:
        later = direct_rises[direct_rises > moment]
        if later.size == 0:
            raise ValueError(f"no ref_direct rise after pd_q at {moment:.4g} s")
        margins.append(later[0] + CLOCK_INSERTION[0] - moment)
    return min(margins) - cells(process).setup


def pdq_hold(changes, clock_edges, direct_rises, process):
    """Least time from the ref_direct rise before each delayed edge to pd_q's change, less insertion and hold."""
    changes, clock_edges = _times(changes, "pd_q crossings"), _times(clock_edges, "delayed edges")
    direct_rises = np.sort(_times(direct_rises, "ref_direct rises"))
    if changes.size != clock_edges.size:
        raise ValueError("each pd_q crossing needs its delayed edge")
    margins = []
    for change, edge in zip(changes, clock_edges):
        if change <= edge:
            raise ValueError(f"pd_q at {change:.4g} s does not follow its delayed edge")
        earlier = direct_rises[direct_rises < edge]
        if earlier.size == 0:
            raise ValueError(f"no ref_direct rise before the delayed edge at {edge:.4g} s")
        margins.append(change - earlier[-1] - CLOCK_INSERTION[1])
    return min(margins) - cells(process).hold


# DTC CODE

def latest_code_change(direct_fall, settled, process):
    """Latest change of the DTC code after ref_in's edge, and which path sets it.

    The pair leaves its flops after the fall of ref_direct, and pd_q's choice after
    pd_q settles. Both times run from the same ref_in edge.
    """
    logic = cells(process)
    launch = direct_fall + CLOCK_INSERTION[1] + logic.clock_to_q[1] + logic.data[1]
    choice = settled + logic.select
    return (launch, "launch") if launch >= choice else (choice, "pd_q")


# RATIO WORD AGAINST THE DIVIDER'S READ

def ratio_setup(read_earliest, latch_latest, process, frequency=TIMING_FREQUENCY):
    """Margin of the word taken after delayed edge k before the read, the divided edge early.

    read_earliest runs from the divided edge and latch_latest from the delayed edge.
    """
    logic = cells(process)
    arrival = max(CLOCK_INSERTION[1] + logic.clock_to_q[1] + logic.data[1], latch_latest + logic.select)
    return read_earliest - DIVIDED_SPREAD / frequency - arrival


def ratio_hold(read_latest, latch_earliest, process, frequency=TIMING_FREQUENCY, step=None):
    """Margin of the next word's first change after the read, the divided edge late and the code falling.

    Between the two delayed edges the code falls from the largest code to code 0, which
    brings delayed edge k+1 the code's delay closer to edge k.
    """
    logic = cells(process)
    step = largest_step(frequency) if step is None else step
    change = min(CLOCK_INSERTION[0] + logic.clock_to_q[0], latch_earliest) + logic.data[0]
    return REFERENCE_PERIOD - step + change - DIVIDED_SPREAD / frequency - read_latest
