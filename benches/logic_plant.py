import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rhifrac.model import plant as plant_module  # noqa: E402

FS = 1e-15
REFERENCE_FS = 4_000_000
HALF_FS = REFERENCE_FS // 2
NEVER = 1 << 62
CODES = 256
MID_CODE = 128
DIVIDER_RANGE = (8, 31)
MONITOR_RATIO = 16
SLOW_BIAS_S = 1 / (2 * math.pi * 11e3)    # the bias filter's own pole, without the bypass
SETTLED = 1e-9

# DRIVE AND SENSE VECTORS
# Bit positions of the harness's two vectors, one read and one write a wake.
RST_N, REF_DIRECT, REF_CLK, PD_Q, DIV, MON_CLK = range(6)
SENSE_FIELDS = {"dtc": (0, 8), "ratio": (8, 5), "band": (13, 4), "code": (17, 8), "bias_en": (25, 1),
                "bias_fast": (26, 1), "gate_en": (27, 1), "lock": (28, 1), "ref_lost": (29, 1), "cal_fail": (30, 1)}
FLAGS = ("bias_en", "bias_fast", "gate_en", "lock", "ref_lost", "cal_fail")


def field(sense, name):
    low, width = SENSE_FIELDS[name]
    return sense >> low & ((1 << width) - 1)


def load(path):
    """A plant case without ring noise, which the logic bench does not use."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise plant_module.PlantError(f"{path.name} is not JSON: {error}") from None
    return plant_module.from_dict(data, noise=False)


def frequency_table(plant, k_dco_scale=1.0):
    """Frequency of every band and code in Hz, the slope about mid-code scaled by k_dco_scale."""
    missing = sorted(set(range(16)) - set(plant.bands.tolist()))
    if missing:
        raise plant_module.PlantError(f"the plant lacks bands {missing}, and the band search needs every band")
    table = plant.cycles_table() * plant_module.REFERENCE_HZ
    middle = table[:, MID_CODE:MID_CODE + 1]
    return middle + k_dco_scale * (table - middle)


@dataclasses.dataclass
class Edge:
    """One ref_clk edge as the latch met it."""
    time: int                  # fs
    cycle: int                 # reference edge count since the bench began
    latch_input: float         # oscillator cycles from the nearest div edge, positive when div is early
    decision: int
    dtc: int
    code: int
    band: int


class EdgePlant:
    """Oscillator, divider, DTC, latch and prescaler timed from the plant's phase.

    The logic's outputs are read once a wake, as they stood after the wake before, and the
    plant drives its clocks from the oscillator phase that those outputs set. Frequencies are
    constant between changes of band, code, drift or bias, which are applied on the reference
    grid or when a change is read.
    """

    def __init__(self, plant, *, k_dco_scale=1.0, bias_settle_s=180e-9, drift=None, stuck=None, sense=None,
                 trace=False):
        self.plant = plant
        self.table = frequency_table(plant, k_dco_scale)
        self.dtc_fs = [int(round(delay / FS)) for delay in plant.dtc_delay_s]
        if len(self.dtc_fs) != CODES:
            raise plant_module.PlantError(f"the plant's DTC has {len(self.dtc_fs)} codes, the logic drives {CODES}")
        self.offset_fs = int(round(plant.latch_offset_s / FS))
        self.latch_fs = int(round(plant.latch_delay_s / FS))
        self.high = plant.div_high_cycles
        self.read = plant.read_cycles
        self.swapped = (plant.latch_sense if sense is None else sense) < 0
        self.stuck = stuck
        self.drift = drift
        self.bias_tau_s = bias_settle_s / math.log(100)     # settling time to 1%, 0 for a bias at once
        self.trace = [] if trace else None

        # reference
        self.outages = []           # (first fs without edges, first fs with edges again)
        self.reference_on = True

        # drive
        self.drive = 0
        self.actions = []           # (fs, order, callable) done at a wake

        # sense, as read
        self.sense = None
        self.band = self.code = self.dtc = 0
        self.flags = dict.fromkeys(FLAGS, 0)
        self.changes = {name: [] for name in FLAGS}     # (fs, new value)

        # oscillator
        self.anchor = 0             # fs
        self.theta = 0.0            # cycles at the anchor
        self.rate = 0.0             # cycles a fs
        self.bias_error = 1.0       # share of the frequency that the bias has not reached
        self.bias_since = None
        self.drift_factor = 1.0 if drift is None else drift(0.0)

        # divider
        self.div_theta = 0.0        # phase of the last div edge
        self.div_time = -NEVER
        self.previous_div_theta = -math.inf
        self.previous_div_time = -NEVER
        self.ratio = None           # word read for the cycle in progress
        self.read_done = False
        self.fall_done = False
        self.ratios = []            # (fs, word) of every read when tracing
        self.ratio_errors = 0

        # prescaler
        self.gated = 0.0            # gated output cycles at the anchor of the gate
        self.gate_anchor_theta = 0.0
        self.mon_next = MONITOR_RATIO / 2    # gated cycles at the next mon_clk edge
        self.phases = None          # (reference edge, output phase) when logged

        # latch
        self.clk_rise = NEVER
        self.clk_fall = NEVER
        self.pd_at = NEVER
        self.pd_value = 0
        self.cycle = -1
        self.last_edge = None
        self.edges = 0

        self.now = 0
        self.previous = 0
        self.next = 0
        self.readonly = False

    # TIME AND PHASE

    def theta_at(self, time):
        return self.theta + self.rate * (time - self.anchor)

    def time_of(self, theta):
        if self.rate <= 0:
            return NEVER
        return self.anchor + max(0, math.ceil((theta - self.theta) / self.rate))

    def frequency(self):
        return self.rate / FS

    def retune(self, time):
        """Phase carried to time, and the frequency from then on."""
        self.theta = self.theta_at(time)
        self.anchor = time
        base = self.table[self.band, self.code]
        if self.flags["bias_en"] and math.isfinite(base):
            self.rate = base * self.drift_factor * (1 - self.bias_error) * FS
        else:
            self.rate = 0.0

    # REFERENCE

    def outage(self, start_s, length_s):
        """No reference edges from start_s for length_s, both taken to the reference grid."""
        start = int(round(start_s / FS))
        self.outages.append((start, start + int(round(length_s / FS))))

    def reference_present(self, time):
        return not any(start <= time < stop for start, stop in self.outages)

    def next_reference(self, after):
        """Next reference edge, rising or falling, strictly after the time given."""
        time = (after // HALF_FS + 1) * HALF_FS
        while not self.reference_present(time):
            stops = [stop for start, stop in self.outages if start <= time < stop]
            time = -(-max(stops) // HALF_FS) * HALF_FS
        return time

    def schedule(self, time_s, action):
        """An action (a callable taking the plant) done at the wake at time_s."""
        time = int(round(time_s / FS))
        if time <= self.now:
            raise ValueError(f"an action at {time_s:g} s lies in the past")
        self.actions.append((time, len(self.actions), action))
        self.actions.sort()

    def set_reset(self, level):
        self.set_drive(RST_N, level)

    def set_drive(self, bit, level):
        if level:
            self.drive |= 1 << bit
        else:
            self.drive &= ~(1 << bit)

    # OUTPUTS READ

    def take(self, sense, since):
        """Outputs read at this wake, as they stood from the time since."""
        self.sense = sense
        retune = False
        band, code = field(sense, "band"), field(sense, "code")
        if band != self.band or code != self.code:
            self.band, self.code = band, code
            retune = True
        self.dtc = field(sense, "dtc")
        for name in FLAGS:
            value = field(sense, name)
            if value != self.flags[name]:
                self.flags[name] = value
                self.changes[name].append((since, value))
                if name == "bias_en":
                    self.bias_error = 1.0 if self.bias_tau_s > 0 else 0.0
                    self.bias_since = since if value else None
                    retune = True
                elif name == "gate_en":
                    self.gate(since, value)
        if retune:
            self.retune(since)

    def gate(self, time, open_):
        theta = self.theta_at(time)
        if open_:
            self.gate_anchor_theta = theta
        else:
            self.gated += theta - self.gate_anchor_theta

    def gated_at(self, time):
        if not self.flags["gate_en"]:
            return self.gated
        return self.gated + self.theta_at(time) - self.gate_anchor_theta

    # TICKS
    # Bias settling and drift move the frequency on the reference grid, whether or not the
    # reference is there.

    def ticking(self):
        return self.drift is not None or (self.bias_since is not None and self.bias_error > 0)

    def tick(self, time):
        if self.bias_since is not None and self.bias_error > 0:
            tau = self.bias_tau_s if self.flags["bias_fast"] else max(self.bias_tau_s, SLOW_BIAS_S)
            self.bias_error *= math.exp(-REFERENCE_FS * FS / tau)
            if self.bias_error < SETTLED:
                self.bias_error = 0.0
        if self.drift is not None:
            self.drift_factor = self.drift(time * FS)
        self.retune(time)

    # WAKE

    def wake(self, now, sense):
        """One wake: the outputs as they stood after the last wake, then every edge due now.

        Returns the drive vector. Sets next (the next wake) and readonly (whether the outputs
        must be read again after this wake's writes).
        """
        self.previous, self.now = self.now, now
        self.take(sense, self.previous)

        # lazy edges: each is due at the first wake after its instant
        if not self.read_done and now >= self.time_of(self.div_theta + self.read):
            self.read_ratio(now)
        if not self.fall_done and now >= self.time_of(self.div_theta + self.high):
            self.fall_done = True
            self.set_drive(DIV, 0)
        if self.drive >> REF_CLK & 1 and now >= self.clk_fall:
            self.set_drive(REF_CLK, 0)
        if self.drive >> MON_CLK & 1 and self.flags["gate_en"] and self.gated_at(now) >= self.mon_next:
            self.mon_next += MONITOR_RATIO / 2
            self.set_drive(MON_CLK, 0)

        while self.actions and self.actions[0][0] <= now:
            _, _, action = self.actions.pop(0)
            action(self)

        self.readonly = False
        if now % REFERENCE_FS == 0 and self.ticking():
            self.tick(now)
        if self.ratio is not None and now >= self.time_of(self.div_theta + self.ratio):
            self.div_rise(now)
        if now % HALF_FS == 0 and self.reference_present(now):
            if now % REFERENCE_FS == 0:
                self.reference_rise(now)
            else:
                self.set_drive(REF_DIRECT, 0)
        if now >= self.clk_rise:
            self.latch(now)
        if now >= self.pd_at:
            self.pd_at = NEVER
            self.set_drive(PD_Q, self.pd_value)
        if not self.drive >> MON_CLK & 1 and self.flags["gate_en"] and self.gated_at(now) >= self.mon_next:
            self.mon_next += MONITOR_RATIO / 2
            self.set_drive(MON_CLK, 1)

        self.plan(now)
        return self.drive

    def settle(self, now, sense):
        """The outputs read again after a reference edge, which moves band and code at once."""
        self.take(sense, now)
        self.plan(now)

    def reference_rise(self, now):
        self.cycle = now // REFERENCE_FS
        self.set_drive(REF_DIRECT, 1)
        self.clk_rise = now + self.dtc_fs[self.dtc]
        self.edge_dtc = self.dtc
        self.clk_fall = max(now + HALF_FS, self.clk_rise + 100_000)
        self.readonly = True
        if self.phases is not None:
            self.phases.append((self.cycle, self.theta_at(now)))

    # DIVIDER

    def read_ratio(self, now):
        self.read_done = True
        word = field(self.sense, "ratio")
        low, high = DIVIDER_RANGE
        if not low <= word <= high:
            self.ratio_errors += 1
            word = min(max(word, low), high)
        self.ratio = word
        if self.trace is not None:
            self.ratios.append((now, word))

    def div_rise(self, now):
        self.previous_div_theta, self.previous_div_time = self.div_theta, self.div_time
        self.div_theta += self.ratio
        self.div_time = now
        self.ratio = None
        self.read_done = self.fall_done = False
        self.set_drive(DIV, 1)

    # LATCH

    def div_level(self, time):
        """Whether div is high at time, from the last two div edges and the next one."""
        theta = self.theta_at(time)
        if self.ratio is not None and time >= self.time_of(self.div_theta + self.ratio):
            return theta - (self.div_theta + self.ratio) < self.high
        for edge_time, edge_theta in ((self.div_time, self.div_theta),
                                      (self.previous_div_time, self.previous_div_theta)):
            if time >= edge_time:
                return theta - edge_theta < self.high
        return False

    def latch_input(self, time):
        """Oscillator cycles from the nearest div edge to time, positive when div is early."""
        theta = self.theta_at(time)
        nearest = theta - self.div_theta
        if self.ratio is not None:
            after = theta - (self.div_theta + self.ratio)
            if abs(after) < abs(nearest):
                nearest = after
        return nearest

    def latch(self, now):
        self.clk_rise = NEVER
        self.set_drive(REF_CLK, 1)
        high = self.div_level(now - self.offset_fs)
        decision = int(high != self.swapped) if self.stuck is None else self.stuck
        self.edges += 1
        self.last_edge = Edge(time=now, cycle=self.cycle, latch_input=self.latch_input(now), decision=decision,
                              dtc=self.edge_dtc, code=self.code, band=self.band)
        if self.trace is not None:
            self.trace.append(self.last_edge)
        if decision != self.pd_value:
            self.pd_value = decision
            self.pd_at = now + self.latch_fs

    # NEXT WAKE

    def plan(self, now):
        """The next wake. An edge that only the plant reads (a div or ref_clk fall, a read, a mon_clk
        fall) waits for any wake after its instant, and gets its own wake only before the next
        edge that depends on it."""
        next_reference = self.next_reference(now)
        times = [next_reference, self.clk_rise, self.pd_at]
        if self.drive >> REF_CLK & 1:
            times.append(max(self.clk_fall, next_reference - 1))
        if self.actions:
            times.append(self.actions[0][0])
        if self.ticking():
            times.append((now // REFERENCE_FS + 1) * REFERENCE_FS)
        if self.rate > 0:
            earliest_rise = self.time_of(self.div_theta + DIVIDER_RANGE[0]) - 1
            if not self.read_done:
                times.append(max(self.time_of(self.div_theta + self.read), earliest_rise))
            if not self.fall_done:
                times.append(max(self.time_of(self.div_theta + self.high), earliest_rise))
            if self.ratio is not None:
                times.append(self.time_of(self.div_theta + self.ratio))
            if self.flags["gate_en"]:
                target = self.gate_anchor_theta - self.gated + self.mon_next
                if self.drive >> MON_CLK & 1:
                    times.append(self.time_of(target + MONITOR_RATIO / 2) - 1)
                else:
                    times.append(self.time_of(target))
        self.next = max(min(times), now + 1)
        return self.next

    # MEASURES

    def log_phases(self):
        """Output phase at every reference edge from now on."""
        self.phases = []

    def mean_frequency(self, first_cycle, last_cycle):
        """Output frequency over reference edges first_cycle to last_cycle, from the phase log."""
        if self.phases is None:
            raise ValueError("the output phase is not logged")
        found = {cycle: theta for cycle, theta in self.phases if cycle in (first_cycle, last_cycle)}
        if len(found) != 2 or last_cycle <= first_cycle:
            raise ValueError(f"reference edges {first_cycle} and {last_cycle} are not both in the log")
        return (found[last_cycle] - found[first_cycle]) / ((last_cycle - first_cycle) * REFERENCE_FS * FS)
