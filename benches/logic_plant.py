import dataclasses
import json
import math
import sys
from pathlib import Path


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
SLOW_MASK = ~0xFF & ~(0x1F << 8)     # every field but dtc and ratio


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
    cycle: int                 # reference edges since the plant began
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
        self.planned = []           # the same in seconds after the start

        # drive
        self.drive = 0
        self.actions = []           # (fs, order, callable) done at a wake

        # sense, as read
        self.sense = 0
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
        self.edge_dtc = 0
        self.edges = 0
        self.observer = None        # called with every Edge
        self.history = None         # (fs, sense) at every change when recorded
        self.div_rises = [] if trace else None

        self.dirty = True
        self.read_at = self.fall_at = self.rise_at = self.guard_at = self.mon_at = self.mon_latest = NEVER

        self.origin = self.now = self.previous = self.next = 0
        self.readonly = False

    # TIME AND PHASE

    def theta_at(self, time):
        return self.theta + self.rate * (time - self.anchor)

    def time_of(self, theta):
        if self.rate <= 0:
            return NEVER
        return self.anchor + max(0, math.ceil((theta - self.theta) / self.rate))

    def retune(self, time):
        """Phase carried to time, and the frequency from then on."""
        self.theta = self.theta_at(time)
        self.anchor = time
        base = self.table[self.band, self.code]
        if self.flags["bias_en"] and math.isfinite(base):
            self.rate = base * self.drift_factor * (1 - self.bias_error) * FS
        else:
            self.rate = 0.0
        self.dirty = True

    def predict(self):
        """Times of the phase-timed edges under the frequency in force."""
        self.dirty = False
        if self.rate <= 0:
            self.read_at = self.fall_at = self.rise_at = self.guard_at = self.mon_at = NEVER
            return
        anchor, theta, rate, div = self.anchor, self.theta, self.rate, self.div_theta

        def at(target):
            return anchor + max(0, math.ceil((target - theta) / rate))

        self.guard_at = at(div + DIVIDER_RANGE[0]) - 1
        self.read_at = NEVER if self.read_done else at(div + self.read)
        self.fall_at = NEVER if self.fall_done else at(div + self.high)
        self.rise_at = NEVER if self.ratio is None else at(div + self.ratio)
        if self.flags["gate_en"]:
            target = self.gate_anchor_theta - self.gated + self.mon_next
            self.mon_at = at(target)
            self.mon_latest = at(target + MONITOR_RATIO / 2) - 1 if self.drive >> MON_CLK & 1 else self.mon_at
        else:
            self.mon_at = self.mon_latest = NEVER

    # REFERENCE

    def start(self, origin):
        """Begins the plant at origin (fs, on the reference grid) with every clock low and reset asserted."""
        if origin % REFERENCE_FS:
            raise ValueError(f"the plant must begin on a reference edge, not at {origin} fs")
        self.origin = self.now = self.previous = self.anchor = self.next = origin
        self.div_time = origin
        self.drive = 0
        self.dirty = True
        self.outages = [(self.at(start), self.at(stop)) for start, stop in self.planned]

    def at(self, time_s):
        """The instant time_s after the plant began, in fs."""
        return self.origin + int(round(time_s / FS))

    def seconds(self, time):
        return (time - self.origin) * FS

    def outage(self, start_s, length_s):
        """No reference edges from start_s after the start for length_s, both taken to the reference grid."""
        self.planned.append((start_s, start_s + length_s))
        self.outages.append((self.at(start_s), self.at(start_s + length_s)))

    def reference_present(self, time):
        return not any(start <= time < stop for start, stop in self.outages)

    def next_reference(self, after):
        """Next reference edge, rising or falling, strictly after the time given."""
        time = (after // HALF_FS + 1) * HALF_FS
        while self.outages and not self.reference_present(time):
            stops = [stop for start, stop in self.outages if start <= time < stop]
            time = -(-max(stops) // HALF_FS) * HALF_FS
        return time

    def schedule(self, time_s, action):
        """An action (a callable taking the plant) done at a wake time_s after the start."""
        time = self.at(time_s)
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
        changed = sense ^ self.sense
        if changed and self.history is not None:
            self.history.append((since, sense))
        self.sense = sense
        if not changed & SLOW_MASK:
            self.dtc = sense & 0xFF
            return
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
        self.dirty = True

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
            self.drift_factor = self.drift(self.seconds(time))
        self.retune(time)

    # WAKE

    def wake(self, now, sense):
        """One wake: the outputs as they stood after the last wake, then every edge due now.

        Returns the drive vector. Sets next (the next wake) and readonly (whether the outputs
        must be read again after this wake's writes).
        """
        self.previous, self.now = self.now, now
        self.take(sense, self.previous)
        if self.dirty:
            self.predict()

        # lazy edges: each is due at the first wake after its instant
        if now >= self.read_at:
            self.read_ratio(now)
        if now >= self.fall_at:
            self.fall_done = True
            self.fall_at = NEVER
            self.drive &= ~(1 << DIV)
        if now >= self.clk_fall:
            self.clk_fall = NEVER
            self.drive &= ~(1 << REF_CLK)
        if self.drive >> MON_CLK & 1 and now >= self.mon_at:
            self.mon_next += MONITOR_RATIO / 2
            self.drive &= ~(1 << MON_CLK)
            self.dirty = True

        self.readonly = False
        while self.actions and self.actions[0][0] <= now:
            _, _, action = self.actions.pop(0)
            action(self)
            self.readonly = True
        on_grid = now % HALF_FS == 0
        if on_grid and now % REFERENCE_FS == 0 and self.ticking():
            self.tick(now)
        if self.dirty:
            self.predict()
        if now >= self.rise_at:
            self.div_rise(now)
            self.readonly = True
        if on_grid and (not self.outages or self.reference_present(now)):
            if now % REFERENCE_FS == 0:
                self.reference_rise(now)
            else:
                self.drive &= ~(1 << REF_DIRECT)
        if now >= self.clk_rise:
            self.latch(now)
        if now >= self.pd_at:
            self.pd_at = NEVER
            self.set_drive(PD_Q, self.pd_value)
        if self.dirty:
            self.predict()
        if not self.drive >> MON_CLK & 1 and now >= self.mon_at:
            self.mon_next += MONITOR_RATIO / 2
            self.drive |= 1 << MON_CLK
            self.dirty = True

        self.plan(now)
        return self.drive

    def settle(self, now, sense):
        """The outputs read again after a reference or div edge or an action, which move them at once."""
        self.take(sense, now)
        self.plan(now)

    def reference_rise(self, now):
        self.cycle = (now - self.origin) // REFERENCE_FS
        self.drive |= 1 << REF_DIRECT
        self.clk_rise = now + self.dtc_fs[self.dtc]
        self.edge_dtc = self.dtc
        self.clk_fall = NEVER
        self.readonly = True
        if self.phases is not None:
            self.phases.append((self.cycle, self.theta_at(now)))

    # DIVIDER

    def read_ratio(self, now):
        self.read_done = True
        self.read_at = NEVER
        word = field(self.sense, "ratio")
        low, high = DIVIDER_RANGE
        if not low <= word <= high:
            self.ratio_errors += 1
            word = min(max(word, low), high)
        self.ratio = word
        self.dirty = True
        if self.trace is not None:
            self.ratios.append((now, word))

    def div_rise(self, now):
        self.previous_div_theta, self.previous_div_time = self.div_theta, self.div_time
        self.div_theta += self.ratio
        self.div_time = now
        if self.div_rises is not None:
            self.div_rises.append(now)
        self.ratio = None
        self.read_done = self.fall_done = False
        self.drive |= 1 << DIV
        self.dirty = True

    # LATCH

    def div_level(self, time):
        """Whether div is high at time, from the last two div edges and the next one."""
        theta = self.theta_at(time)
        if time >= self.rise_at:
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
        self.drive |= 1 << REF_CLK
        self.clk_fall = max(self.origin + self.cycle * REFERENCE_FS + HALF_FS, now + 100_000)
        high = self.div_level(now - self.offset_fs)
        decision = int(high != self.swapped) if self.stuck is None else self.stuck
        self.edges += 1
        edge = self.last_edge = Edge(time=now, cycle=self.cycle, latch_input=self.latch_input(now),
                                     decision=decision, dtc=self.edge_dtc, code=self.code, band=self.band)
        if self.trace is not None:
            self.trace.append(edge)
        if self.observer is not None:
            self.observer(edge)
        if decision != self.pd_value:
            self.pd_value = decision
            self.pd_at = now + self.latch_fs

    # NEXT WAKE

    def plan(self, now):
        """The next wake. An edge that only the plant reads (a div or ref_clk fall, a read, a mon_clk
        fall) waits for any wake after its instant, and gets its own wake only before the next
        edge that depends on it."""
        if self.dirty:
            self.predict()
        next_reference = self.next_reference(now)
        guard = self.guard_at
        wake = min(next_reference, self.clk_rise, self.pd_at, self.rise_at, self.mon_latest,
                   max(self.read_at, guard), max(self.fall_at, guard))
        if self.clk_fall != NEVER:
            wake = min(wake, max(self.clk_fall, next_reference - 1))
        if self.actions:
            wake = min(wake, self.actions[0][0])
        # The grid is kept without a reference too, so that no change of the outputs waits
        # longer than a reference period to be read.
        wake = min(wake, (now // REFERENCE_FS + 1) * REFERENCE_FS)
        self.next = max(wake, now + 1)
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
