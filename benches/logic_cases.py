import json
import math
import os
import random
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

import logic_engine
import logic_plant
from logic_engine import apb_read, apb_write
from logic_plant import FS, REFERENCE_FS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_0v70_25c", "ss_0v665_105c", "ff_0v735_m40c")
REFERENCE_HZ = 250e6
WORD_ONE = 1 << 19
LOWEST_WORD = math.ceil(14.4 * WORD_ONE)      # 3.6 GHz
HIGHEST_WORD = math.floor(19.2 * WORD_ONE)    # 4.8 GHz

# REGISTERS
CTRL, FCW, STATUS, MONITOR, DTC_GAIN = 0x00, 0x04, 0x08, 0x0C, 0x14
CTRL_ENABLE, CTRL_PRESET, CTRL_FINE = 1 << 0, 1 << 1, 1 << 3
STATUS_FCW_ERROR = 1 << 3
MONITOR_VALID = 1 << 31
MONITOR_COUNT = (1 << 14) - 1
MONITOR_CYCLES = 4096
SEARCH_WINDOW = 2           # band_search's state while it counts
TRACKING_GEAR = 4

# LIMITS OF THE CHECKS
# The lock rows of the loop bench (500 ppm, a span of 4 cycles) judge the loop once the flag
# is up, so the flag's quality is held to them here.
LOCK_PPM = 500
LOCK_CYCLES = 4.0
QUALITY_EDGES = 256
COLD_START_S = 10e-6
RELOCK_S = 2e-6
STEP_S = 2e-6              # a step of the ring to the lock flag's verdict on it
WRITE_S = 2e-6             # a write to the lock flag's verdict on it
GATE_S = 15e-6             # lock to the gate's opening: the gear stages and their margin
FLAG_PERIODS = 8
MONITOR_PPM = 500
LATCH_SIGMA = 1.0           # cycles rms of the latch input in lock at a fractional channel
RELEASE_S = 1.0e-6          # reset release after the plant starts
COLDSTART_SPREAD = 5
COLDSTART_CHANNELS = 5 + COLDSTART_SPREAD
# bias settling at each corner from benches/bias_settle.py (schematic)
BIAS_SETTLE_S = {"tt_0v70_25c": 164e-9, "ss_0v665_105c": 302e-9, "ff_0v735_m40c": 78e-9}
KELVIN_SPAN = 1.0e9 / 4.2e9 / 145       # share of the frequency a degree, about 1 GHz over 145 C
SUPPLY_SPAN = 0.266e9 / 4.2e9 / 0.05    # share of the frequency for a share of the supply


def word(hz):
    """The frequency word nearest hz inside the range that the registers take."""
    return min(max(int(round(hz / REFERENCE_HZ * WORD_ONE)), LOWEST_WORD), HIGHEST_WORD)


def hz(fcw):
    return fcw * REFERENCE_HZ / WORD_ONE


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) & 1 else value


def plant_case(corner):
    return logic_plant.load(CASES / f"logic_plant_{corner}.json")


# CASE RECORD

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.error = None
        self.started = time.process_time()

    def check(self, name, ok, detail=""):
        self.checks.append({"name": name, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    def record(self):
        return {"case": self.name, "checks": self.checks, "figures": self.figures, "error": self.error,
                "cpu_s": round(time.process_time() - self.started, 2)}


class Bench:
    """The harness, the engine and the plant of the case in progress."""

    def __init__(self, dut):
        self.dut = dut
        self.engine = logic_engine.Engine(dut)
        self.plant = None
        self.handles = {}

    def peek(self, path):
        """An inner signal of the top as an unsigned number, read at once."""
        if path not in self.handles:
            item = self.dut.dut
            for part in path.split("."):
                item = getattr(item, part)
            self.handles[path] = item._handle
        return self.handles[path].get_signal_val_long()

    async def start(self, plant, fcw, writes=(), release_s=RELEASE_S):
        """Power-up with rst_n and presetn low, the frequency word and other writes, then release."""
        dut = self.dut
        logic_engine.idle_bus(dut)
        self.engine.end()
        plant.log_phases()
        self.engine.begin(plant)
        self.plant = plant
        await Timer(100, unit="ns")
        dut.presetn.value = 1
        await Timer(60, unit="ns")
        for address, value in ((FCW, fcw), *writes):
            if await apb_write(dut, address, value):
                raise logic_engine.EngineError(f"the write of {value:#x} to {address:#x} was refused")
        status, _ = await apb_read(dut, STATUS)
        if status & STATUS_FCW_ERROR:
            raise logic_engine.EngineError(f"the frequency word {fcw:#x} was refused")
        self.engine.schedule(release_s, lambda edge: edge.set_reset(1))
        await self.engine.run_until(release_s)

    def describe(self):
        plant = self.plant
        return (f"sequencer state {self.peek('control.state')}, band {plant.band}, code {plant.code}, "
                f"gear {self.peek('core.gear')}, ref_lost {plant.flags['ref_lost']}, "
                f"cal_fail {plant.flags['cal_fail']}, gate_en {plant.flags['gate_en']}")

    def flag_time(self, name, value=1, after=0):
        """First time at or after the time given (fs) that the flag held value, or None."""
        level = 0
        for time_fs, new in self.plant.changes[name]:
            if time_fs > after:
                break
            level = new
        if level == value:
            return after
        for time_fs, new in self.plant.changes[name]:
            if new == value and time_fs >= after:
                return time_fs
        return None

    async def wait_flag(self, name, value, timeout_s, after=0):
        await self.engine.wait_for(lambda: self.flag_time(name, value, after) is not None, timeout_s)
        return self.flag_time(name, value, after)

    def quality(self, first_cycle, target_hz, edges=QUALITY_EDGES):
        """Frequency error in ppm and the widest latch input over the edges after first_cycle."""
        plant = self.plant
        last = first_cycle + edges
        error = (plant.mean_frequency(first_cycle, last) / target_hz - 1) * 1e6
        inputs = [abs(edge.latch_input) for edge in plant.trace if first_cycle <= edge.cycle <= last]
        return error, max(inputs) if inputs else math.inf

    def cycle_at(self, time_fs):
        return (time_fs - self.plant.origin) // REFERENCE_FS + 1

    async def check_lock(self, case, label, since_fs, timeout_s, target_hz, limit_s=None):
        """Waits for the lock flag after since_fs, then judges its frequency and phase; returns its time."""
        found = await self.wait_flag("lock", 1, self.plant.seconds(since_fs) + timeout_s, after=since_fs)
        if not case.check(f"{label}: lock", found is not None, f"no lock within {timeout_s * 1e6:.0f} us "
                          f"({self.describe()})"):
            return None
        took = (found - since_fs) * FS
        if limit_s is not None:
            case.check(f"{label}: lock time", took <= limit_s, f"{took * 1e6:.2f} us")
        first = self.cycle_at(found)
        await self.engine.run_until(self.plant.seconds(found) + (QUALITY_EDGES + 2) * REFERENCE_FS * FS)
        error, widest = self.quality(first, target_hz)
        case.check(f"{label}: frequency at lock", abs(error) <= LOCK_PPM, f"{error:+.1f} ppm")
        case.check(f"{label}: phase at lock", widest <= LOCK_CYCLES, f"latch input reached {widest:.2f} cycles")
        return found

    def new_plant(self, corner="tt_0v70_25c", **options):
        options.setdefault("bias_settle_s", BIAS_SETTLE_S.get(corner, 180e-9))
        base = options.pop("base", None) or plant_case(corner)
        return logic_plant.EdgePlant(base, trace=True, **options)


def channel(plant, band, code):
    """Frequency word of a band and code of the plant's table."""
    return word(float(plant.table[band, code]))


def band_pair(plant, target_hz=4.2e9):
    """Two adjacent bands that both reach target_hz, the faster first."""
    table = plant.table
    for band in range(15):
        slow, fast = (band, band + 1) if table[band, 128] < table[band + 1, 128] else (band + 1, band)
        if table[fast, 0] <= target_hz <= table[slow, 255]:
            return fast, slow
    raise ValueError(f"no two adjacent bands both reach {target_hz / 1e9:g} GHz")


# CASES

async def coldstart(bench, case, corner, fcw, release_s=RELEASE_S):
    plant = bench.new_plant(corner)
    await bench.start(plant, fcw, release_s=release_s)
    release = plant.at(release_s)
    found = await bench.check_lock(case, "start", release, 3 * COLD_START_S, hz(fcw), COLD_START_S)
    if found is not None:
        case.figures["coldstart_us"] = (found - release) * FS * 1e6
        opened = await bench.wait_flag("gate_en", 1, plant.seconds(found) + GATE_S, after=release)
        case.check("output on after lock", opened is not None, f"gate_en low {GATE_S * 1e6:.0f} us after lock")
    case.check("no calibration failure", not plant.flags["cal_fail"], "cal_fail set")
    case.check("divider words in range", plant.ratio_errors == 0, f"{plant.ratio_errors} words outside 8 to 31")
    return found


def coldstart_channels(corner):
    """Channels across two adjacent bands: outside, inside and at both ends of their overlap, and an
    even spread over both bands."""
    plant = logic_plant.EdgePlant(plant_case(corner))
    fast, slow = band_pair(plant)
    low, high = plant.table[fast, 0], plant.table[slow, 255]
    step = plant.table[slow, 128] - plant.table[fast, 128]
    points = [low + 0.25 * step, low + 0.02 * (high - low), (low + high) / 2, high - 0.02 * (high - low),
              high - 0.25 * step]
    points += list(np.linspace(plant.table[slow, 16], plant.table[fast, 239], COLDSTART_SPREAD))
    return sorted(word(point) for point in points)


async def case_coldstart(bench, case, corner, index):
    fcw = coldstart_channels(corner)[index]
    jitter = random.Random(f"{corner}{index}").randrange(REFERENCE_FS) * FS
    await coldstart(bench, case, corner, fcw, RELEASE_S + jitter)


async def case_coldstart_model(bench, case):
    """The model bench's cold start: its plant, its bias settling time, the start-up channel."""
    base = logic_plant.load(os.environ["LOGIC_PLANT"])
    plant = logic_plant.EdgePlant(base, trace=True, bias_settle_s=float(os.environ["LOGIC_BIAS_SETTLE_S"]))
    fcw = word(4.2e9)
    await bench.start(plant, fcw)
    release = plant.at(RELEASE_S)
    found = await bench.check_lock(case, "start", release, 3 * COLD_START_S, hz(fcw))
    if found is not None:
        case.figures["coldstart_us"] = (found - release) * FS * 1e6


async def case_cal_fail(bench, case):
    # the tt plant run 40% slow cannot reach 4.6 GHz in any band
    slow = plant_case("tt_0v70_25c")
    slow = slow.replace(frequency_hz=slow.frequency_hz * 0.6)
    plant = bench.new_plant(base=slow)
    target = word(4.6e9)
    if not case.check("target out of reach", plant.table.max() < hz(target), f"{plant.table.max() / 1e9:.3f} GHz"):
        return
    await bench.start(plant, target)
    release = plant.at(RELEASE_S)
    found = await bench.wait_flag("cal_fail", 1, 60e-6, after=release)
    case.check("cal_fail set", found is not None, "cal_fail still low after 60 us")
    await bench.engine.run_until(plant.seconds(found or release) + 5e-6)
    case.check("no lock", bench.flag_time("lock", 1, release) is None, "lock was claimed")
    case.check("output gated", bench.flag_time("gate_en", 1, release) is None, "gate_en rose")


async def reference_outage(bench, case, plant, length_s, target_hz, label="outage"):
    """A reference outage from the next reference edge; judges the flag, the frozen code and relock."""
    start = plant.seconds(plant.now) + 0.5e-6
    start = math.ceil(start / (REFERENCE_FS * FS)) * REFERENCE_FS * FS
    plant.outage(start, length_s)
    loss = plant.at(start)
    locked = plant.flags["lock"]
    codes = []
    await bench.engine.run_until(start + 0.2e-6)
    codes.append(plant.code)
    flag = bench.flag_time("ref_lost", 1, loss)
    periods = math.inf if flag is None else (flag - loss) / REFERENCE_FS
    case.figures["lor_flag_periods"] = max(case.figures.get("lor_flag_periods", 0), periods)
    case.check(f"{label}: flag", periods <= FLAG_PERIODS, f"{periods:.2f} reference periods")
    await bench.engine.run_until(start + length_s - 0.1e-6)
    codes.append(plant.code)
    case.check(f"{label}: code frozen", codes[0] == codes[-1], f"code moved {codes[0]} to {codes[-1]}")
    if locked:
        fell = bench.flag_time("lock", 0, loss)
        case.check(f"{label}: lock fell", fell is not None and fell < plant.at(start + length_s),
                   "lock stayed up through the outage")
    back = plant.at(start + length_s)
    found = await bench.check_lock(case, f"{label}: relock", back, 20e-6, target_hz)
    if found is not None:
        case.figures["relock_us"] = max(case.figures.get("relock_us", 0), (found - back) * FS * 1e6)
    return found


async def case_outage(bench, case):
    plant = bench.new_plant()
    fcw = word(4.2e9) + 12345
    await bench.start(plant, fcw)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    relocked = await reference_outage(bench, case, plant, 10e-6, hz(fcw))
    if relocked is not None:
        case.check("relock time", case.figures["relock_us"] <= RELOCK_S * 1e6, f"{case.figures['relock_us']:.2f} us")


async def case_outage_search(bench, case, step):
    """An outage at cycle 30 of a band search step (0 to 3 binary, 4 bracket, 5 gain)."""
    plant = bench.new_plant()
    fcw = word(4.3e9)
    await bench.start(plant, fcw)
    fired = []

    def watch(edge):
        if fired:
            return
        if bench.peek("search.state") == SEARCH_WINDOW and bench.peek("search.step") == step \
                and bench.peek("search.timer") == 30:
            fired.append(edge.cycle)
            plant.outage(plant.seconds(plant.origin + (edge.cycle + 1) * REFERENCE_FS), 3e-6)

    plant.observer = watch
    await bench.engine.wait_for(lambda: bool(fired), 20e-6)
    plant.observer = None
    if not case.check("search step reached", fired, f"step {step} never counted 30 cycles"):
        return
    back = plant.origin + (fired[0] + 1) * REFERENCE_FS + int(round(3e-6 / FS))
    await bench.engine.run_until(plant.seconds(back))
    await bench.check_lock(case, "after the outage", back, 30e-6, hz(fcw))
    case.check("no calibration failure", not plant.flags["cal_fail"], "cal_fail set")


async def case_outage_state(bench, case, where):
    """An outage in acquisition, in tracking or inside a monitor window."""
    plant = bench.new_plant()
    fcw = word(4.15e9) + 777
    await bench.start(plant, fcw)
    release = plant.at(RELEASE_S)
    if where == "acquisition":
        ok = await bench.engine.wait_for(lambda: bench.peek("control.state") == 3, 20e-6)
        if not case.check("acquisition reached", ok, "the sequencer never acquired"):
            return
        await bench.engine.run_until(bench.engine.time_s() + 0.12e-6)
    else:
        found = await bench.check_lock(case, "start", release, 30e-6, hz(fcw))
        if found is None:
            return
        if where == "tracking":
            ok = await bench.engine.wait_for(lambda: bench.peek("core.gear") == TRACKING_GEAR, 30e-6)
            if not case.check("tracking reached", ok, "the gears never reached tracking"):
                return
        else:
            await monitor_readings(bench, 1)
            await bench.engine.run_until(bench.engine.time_s() + 6e-6)
    await reference_outage(bench, case, plant, 3e-6, hz(fcw), where)
    if where == "monitor":
        readings = await monitor_readings(bench, 2)
        errors = [abs(read / truth - 1) * 1e6 for read, truth in readings]
        if case.check("valid monitor readings", len(readings) == 2, f"{len(readings)} of 2"):
            case.check("valid monitor readings right", max(errors) <= MONITOR_PPM, f"{max(errors):.0f} ppm")


async def case_integer(bench, case):
    """Exactly 4.0 GHz: decisions alternate and ref_lost must stay low."""
    plant = bench.new_plant()
    fcw = 16 * WORD_ONE
    await bench.start(plant, fcw)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    await bench.engine.run_until(plant.seconds(found) + 20e-6)
    case.check("ref_lost low", bench.flag_time("ref_lost", 1, found) is None, "ref_lost rose with the reference there")
    case.check("lock held", bench.flag_time("lock", 0, found) is None, "lock fell")
    late = [edge.decision for edge in plant.trace if edge.time > found]
    changes = np.count_nonzero(np.diff(late))
    case.check("decisions alternate", changes > 0.3 * len(late), f"{changes} changes over {len(late)} edges")


async def case_reset_in_outage(bench, case):
    """Reset with ref_in still: the flag must be set and div must run, then the start completes."""
    plant = bench.new_plant()
    plant.outage(0, 6e-6)
    fcw = word(4.2e9)
    await bench.start(plant, fcw)
    await bench.engine.run_until(4e-6)
    case.check("ref_lost set without a reference", plant.flags["ref_lost"], "ref_lost low")
    case.check("bias on", plant.flags["bias_en"], "bias_en low, so div is silent")
    case.check("div runs", plant.div_time > plant.at(RELEASE_S), "no div edge after release")
    back = plant.at(6e-6)
    cleared = await bench.wait_flag("ref_lost", 0, 6e-6 + RELOCK_S, after=back)
    case.check("ref_lost cleared on return", cleared is not None, f"ref_lost still set {RELOCK_S * 1e6:g} us after")
    await bench.check_lock(case, "start", back, 30e-6, hz(fcw))


async def write_and_relock(bench, case, plant, fcw, label, in_band=False):
    """A write, then the lock flag judged once the write has had WRITE_S to act.

    An in-band write must leave the output on.
    """
    written = plant.at(bench.engine.time_s())
    error = await apb_write(bench.dut, FCW, fcw)
    case.check(f"{label}: write taken", not error, "pslverr")
    await bench.engine.run_until(bench.engine.time_s() + WRITE_S)
    since = plant.at(bench.engine.time_s())
    found = await bench.check_lock(case, label, since, 40e-6, hz(fcw))
    if found is not None:
        code = plant.code
        case.check(f"{label}: code inside the DAC", 8 <= code <= 247, f"code {code}")
    if in_band:
        case.check(f"{label}: output kept on", bench.flag_time("gate_en", 0, written) is None, "gate_en fell")
    return found


async def case_writes(bench, case, scale):
    """Writes with the plant's K_dco off by scale: inside the band both ways, near either end of it, far
    both ways, and out of range."""
    plant = bench.new_plant(k_dco_scale=scale)
    fast, _ = band_pair(plant)
    start = channel(plant, fast, 128)
    await bench.start(plant, start)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(start))
    if found is None:
        return
    opened = await bench.wait_flag("gate_en", 1, plant.seconds(found) + GATE_S, after=found)
    if not case.check("output on", opened is not None, "gate_en never rose"):
        return
    band, code = plant.band, plant.code
    middle = float(plant.table[band, 128])
    steps = [("in band up", channel(plant, band, code + 50), True),
             ("in band down", channel(plant, band, code - 50), True),
             ("near the top", channel(plant, band, 236), False), ("near the bottom", channel(plant, band, 20), False),
             ("far down", word(middle - 450e6), False), ("far up", word(middle + 400e6), False)]
    for label, fcw, in_band in steps:
        if in_band:
            await bench.wait_flag("gate_en", 1, bench.engine.time_s() + GATE_S, after=plant.now)
        if await write_and_relock(bench, case, plant, fcw, label, in_band) is None:
            return
    kept = plant.at(bench.engine.time_s())
    error = await apb_write(bench.dut, FCW, int(5.0e9 / REFERENCE_HZ * WORD_ONE))
    status, _ = await apb_read(bench.dut, STATUS)
    case.check("out of range refused", status & STATUS_FCW_ERROR, f"STATUS {status:#x}, pslverr {error}")
    await bench.engine.run_until(bench.engine.time_s() + 3e-6)
    case.check("out of range keeps lock", bench.flag_time("lock", 0, kept) is None, "lock fell")


async def case_frequency_step(bench, case, fine):
    """A step of 40 codes in the ring's own frequency once the loop tracks."""
    step = {"factor": 1.0}
    plant = bench.new_plant(drift=lambda time_s: step["factor"])
    fcw = word(4.2e9) + 4321
    control = CTRL_ENABLE | (CTRL_FINE if fine else 0)
    await bench.start(plant, fcw, writes=[(CTRL, control)])
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    ok = await bench.engine.wait_for(lambda: bench.peek("core.gear") == TRACKING_GEAR, 30e-6)
    if not case.check("tracking reached", ok, "the gears never reached tracking"):
        return
    if fine:
        ok = await bench.engine.wait_for(lambda: bench.peek("core.fine"), bench.engine.time_s() + 10e-6)
        case.check("fine steps in tracking", ok, "fine steps never began")
    step["factor"] = 1 + 40 * plant.plant.k_dco_hz_per_lsb / hz(fcw)
    since = plant.at(bench.engine.time_s())
    await bench.engine.run_until(bench.engine.time_s() + STEP_S)
    lost = bench.flag_time("lock", 0, since)
    back = await bench.check_lock(case, "after the step", plant.at(bench.engine.time_s()), 20e-6, hz(fcw))
    case.figures["step_lock_fell"] = int(lost is not None)
    relocked = bench.flag_time("lock", 1, lost) if lost is not None else None
    if relocked is not None:
        case.figures["step_relock_us"] = (relocked - since) * FS * 1e6


async def case_fcw_19_2(bench, case):
    fcw = HIGHEST_WORD
    await coldstart(bench, case, "tt_0v70_25c", fcw)


async def case_drift(bench, case):
    """Temperature -40 to 105 C with the supply from +5% to -5% and back, band hops with the gate open."""
    half, begin = 150e-6, 30e-6

    def factor(time_s):
        share = min(max((time_s - begin) / half, 0.0), 2.0)
        share = share if share <= 1 else 2 - share
        kelvin = -40 + 145 * share
        supply = 0.05 - 0.10 * share
        return 1 - KELVIN_SPAN * (kelvin - 25) + SUPPLY_SPAN * supply

    plant = bench.new_plant(drift=factor)
    fcw = word(4.2e9) + 999
    await bench.start(plant, fcw)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    opened = await bench.wait_flag("gate_en", 1, plant.seconds(found) + GATE_S, after=found)
    if not case.check("output on", opened is not None, "gate_en never rose"):
        return
    bands = set()
    plant.observer = lambda edge: bands.add(edge.band)
    await bench.engine.run_until(begin + 2 * half + 5e-6)
    plant.observer = None
    case.figures["drift_bands"] = len(bands)
    case.check("band hops", len(bands) >= 3, f"bands used {sorted(bands)}")
    case.check("output never gated", bench.flag_time("gate_en", 0, opened) is None, "gate_en fell")
    late = bench.cycle_at(plant.now) - QUALITY_EDGES - 2
    error, widest = bench.quality(late, hz(fcw))
    case.check("locked at the end", plant.flags["lock"] and abs(error) <= LOCK_PPM and widest <= LOCK_CYCLES,
               f"lock {plant.flags['lock']}, {error:+.1f} ppm, latch input {widest:.2f} cycles")
    worst = 0.0
    for first in range(bench.cycle_at(found), late, 250):
        worst = max(worst, abs(plant.mean_frequency(first, first + 250) / hz(fcw) - 1) * 1e6)
    case.figures["drift_worst_ppm"] = worst
    case.check("frequency held through the drift", worst <= 5000, f"{worst:.0f} ppm over 1 us at worst")


async def case_tracking(bench, case):
    """A fractional channel: lock held through the gear stages, and the latch input's spread in tracking."""
    plant = bench.new_plant()
    fcw = word(4.2e9) + 183500
    await bench.start(plant, fcw)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    ok = await bench.engine.wait_for(lambda: bench.peek("core.gear") == TRACKING_GEAR, 30e-6)
    case.check("tracking reached", ok, "the gears never reached tracking")
    tracking = plant.at(bench.engine.time_s())
    await bench.engine.run_until(bench.engine.time_s() + 8e-6)
    case.check("lock held through the gears", bench.flag_time("lock", 0, found) is None, "lock fell")
    inputs = np.array([edge.latch_input for edge in plant.trace if edge.time > tracking])
    sigma = float(np.std(inputs)) if inputs.size else math.inf
    case.figures["latch_sigma_cycles"] = sigma
    case.check("latch input spread", sigma <= LATCH_SIGMA, f"{sigma:.3f} cycles rms")


def true_gain(plant, frequency_hz):
    """DTC codes a cycle of the plant at frequency_hz, in the Q8.16 of the register."""
    delay = plant.plant.dtc_delay_s
    step = (delay[-1] - delay[0]) / (len(delay) - 1)
    return 1 / (step * frequency_hz)


async def case_lms(bench, case, start):
    """The DTC gain estimate from a start off by start, through a relock, with the code inside its span."""
    plant = bench.new_plant()
    fcw = word(4.2e9) + 61234
    truth = true_gain(plant, hz(fcw))
    gain = int(round(truth * start * 2**16))
    await bench.start(plant, fcw, writes=[(DTC_GAIN, gain)])
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    top = []
    plant.observer = lambda edge: top.append(edge.dtc) if edge.dtc in (0, 255) else None
    await bench.engine.run_until(plant.seconds(found) + 40e-6)
    await reference_outage(bench, case, plant, 1e-6, hz(fcw), "relock")
    await bench.engine.run_until(bench.engine.time_s() + 30e-6)
    estimate = bench.peek("core.accumulator.gain") / 2**16
    error = (estimate / truth - 1) * 100
    case.figures["lms_error_pct"] = error
    case.check("gain estimate within 3%", abs(error) <= 3, f"{error:+.2f}% from a {start:.1f} start")
    share = len(top) / max(plant.edges, 1)
    case.check("DTC code inside its span", share <= 1e-3, f"{len(top)} edges at code 0 or 255")


async def case_lms_reset(bench, case, corner, fcw):
    """The gain estimate from its reset value at the corner and channel furthest from it."""
    plant = bench.new_plant(corner)
    truth = true_gain(plant, hz(fcw))
    await bench.start(plant, fcw)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    top = []
    plant.observer = lambda edge: top.append(edge.dtc) if edge.dtc in (0, 255) else None
    await bench.engine.run_until(plant.seconds(found) + 60e-6)
    estimate = bench.peek("core.accumulator.gain") / 2**16
    error = (estimate / truth - 1) * 100
    case.figures["lms_error_pct"] = error
    case.check("gain estimate within 3%", abs(error) <= 3, f"{error:+.2f}% from {truth:.1f} codes a cycle")
    share = len(top) / max(plant.edges, 1)
    case.check("DTC code inside its span", share <= 1e-3, f"{len(top)} edges at code 0 or 255")


async def case_lms_whole_steps(bench, case):
    """Near 1/2 in whole steps the estimate must hold still."""
    plant = bench.new_plant()
    fcw = word(4.125e9) // WORD_ONE * WORD_ONE + WORD_ONE // 2 + 2
    await bench.start(plant, fcw, writes=[(CTRL, CTRL_ENABLE)])
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    await bench.engine.run_until(plant.seconds(found) + 2e-6)
    values = []
    for _ in range(20):
        await bench.engine.run_until(bench.engine.time_s() + 1e-6)
        values.append(bench.peek("core.accumulator.gain"))
    spread = (max(values) - min(values)) / np.mean(values) * 100
    case.check("estimate steady in whole steps", spread <= 1.0, f"moved {spread:.2f}% over 20 us")


async def case_stuck_latch(bench, case):
    """The latch stuck one way for 200 us: S saturates and nothing reverses.

    The preset start keeps the loop running without a new search, so S can run to its end.
    """
    plant = bench.new_plant()
    fcw = word(4.2e9) + 1111
    band = plant.plant.band_for(hz(fcw))
    code = int(round(float(plant.plant.code_for(band, hz(fcw)))))
    control = CTRL_ENABLE | CTRL_PRESET | CTRL_FINE | band << 8 | code << 16
    await bench.start(plant, fcw, writes=[(CTRL, control)])
    await bench.engine.run_until(RELEASE_S + 3e-6)
    plant.stuck = 1
    values, codes = [], []

    def watch(edge):
        values.append(signed(bench.peek("core.accumulator.s"), 20))
        codes.append(edge.dtc)

    plant.observer = watch
    await bench.engine.run_until(bench.engine.time_s() + 200e-6)
    plant.observer = None
    steps = np.diff(values)
    case.check("S never turns back", values and np.all(steps >= 0), f"S fell by {-steps.min() if values else 0}")
    held = values[-1000:]
    case.figures["stuck_s_cycles"] = values[-1] / 16 if values else 0
    case.check("S saturates", values and min(held) == max(held) == max(values) and steps[:1000].min() > 0,
               f"S ends at {values[-1] / 16 if values else None} cycles")
    drops = [index for index in range(1, len(codes)) if codes[index - 1] >= 200 and codes[index] <= 55]
    case.check("DTC code never wraps", not drops, f"{len(drops)} drops from the top to the bottom")


async def monitor_readings(bench, count, windows=4):
    """Valid MONITOR readings as (Hz read, true Hz over the window read), one a window, over at most
    windows windows beyond count."""
    readings = []
    for _ in range(count + windows):
        if len(readings) == count:
            break
        await bench.engine.run_until(bench.engine.time_s() + MONITOR_CYCLES * REFERENCE_FS * FS)
        value, _ = await apb_read(bench.dut, MONITOR)
        if not value & MONITOR_VALID:
            continue
        # The window read ended when the window timer last wrapped.
        end = bench.cycle_at(bench.plant.now) - bench.peek("output_monitor.timer")
        truth = bench.plant.mean_frequency(end - MONITOR_CYCLES, end)
        readings.append(((value & MONITOR_COUNT) * 16 * REFERENCE_HZ / MONITOR_CYCLES, truth))
    return readings


async def case_monitor(bench, case, target_hz):
    plant = bench.new_plant()
    fcw = word(target_hz)
    await bench.start(plant, fcw)
    found = await bench.check_lock(case, "start", plant.at(RELEASE_S), 30e-6, hz(fcw))
    if found is None:
        return
    readings = await monitor_readings(bench, 2)
    if not case.check("valid monitor readings", len(readings) == 2, f"{len(readings)} of 2"):
        return
    errors = [abs(read / truth - 1) * 1e6 for read, truth in readings]
    case.figures["monitor_error_ppm"] = max(errors)
    case.check("monitor reading", max(errors) <= MONITOR_PPM, f"{max(errors):.0f} ppm")


# CASE LIST

def case_list():
    cases = {}
    for corner in CORNERS:
        for index in range(COLDSTART_CHANNELS):
            cases[f"coldstart_{corner}_{index}"] = (case_coldstart, (corner, index))
    cases.update({
        "coldstart_model": (case_coldstart_model, ()),
        "cal_fail": (case_cal_fail, ()),
        "outage_10us": (case_outage, ()),
        **{f"outage_search_step{step}": (case_outage_search, (step,)) for step in range(6)},
        "outage_acquisition": (case_outage_state, ("acquisition",)),
        "outage_tracking": (case_outage_state, ("tracking",)),
        "outage_monitor": (case_outage_state, ("monitor",)),
        "integer_4ghz": (case_integer, ()),
        "reset_in_outage": (case_reset_in_outage, ()),
        "writes_kdco_0p9": (case_writes, (0.9,)),
        "writes_kdco_1p1": (case_writes, (1.1,)),
        "step_whole": (case_frequency_step, (False,)),
        "step_fine": (case_frequency_step, (True,)),
        "fcw_19_2": (case_fcw_19_2, ()),
        "drift": (case_drift, ()),
        "tracking_fractional": (case_tracking, ()),
        "lms_high": (case_lms, (1.4,)),
        "lms_low": (case_lms, (0.6,)),
        "lms_reset_ff_3g6": (case_lms_reset, ("ff_0v735_m40c", word(3.6e9) + 61234)),
        "lms_reset_ss_4g8": (case_lms_reset, ("ss_0v665_105c", word(4.8e9) - 61234)),
        "lms_whole_steps": (case_lms_whole_steps, ()),
        "stuck_latch": (case_stuck_latch, ()),
        "monitor_3g6": (case_monitor, (3.6e9,)),
        "monitor_4g8": (case_monitor, (4.8e9,)),
    })
    return cases


def chosen():
    cases = case_list()
    names = os.environ.get("LOGIC_CASES")
    if not names:
        return [(name, *entry) for name, entry in cases.items() if name != "coldstart_model"]
    unknown = [name for name in names.split(",") if name not in cases]
    if unknown:
        raise ValueError(f"unknown cases {unknown}")
    return [(name, *cases[name]) for name in names.split(",")]


# A bound on the whole run, far beyond its 1.6 ms, so that no wait can hang the bench.
@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_cases(dut):
    bench = Bench(dut)
    path = Path(os.environ["LOGIC_RECORDS"])
    with path.open("w") as records:
        for name, function, arguments in chosen():
            case = Case(name)
            try:
                await function(bench, case, *arguments)
            except Exception as error:
                case.error = f"{type(error).__name__}: {error}"
                dut._log.error(traceback.format_exc())
            bench.engine.end()
            records.write(json.dumps(case.record()) + "\n")
            records.flush()
            dut._log.info(f"{name}: {sum(not check['ok'] for check in case.checks)} failed, "
                          f"{case.record()['cpu_s']} s")
        records.write(json.dumps({"end": True}) + "\n")
