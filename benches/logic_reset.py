import json
import os
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import logic_engine
import logic_plant
from logic_cases import BIAS_SETTLE_S, CTRL, CTRL_ENABLE, CTRL_FINE, Case, GATE_S, plant_case
from logic_engine import apb_write
from logic_plant import FS, REFERENCE_FS, SENSE_FIELDS

BUS_OUTPUTS = ("prdata", "pready", "pslverr")
SETTLE_S = 50e-9              # reset assertion to the first judged read
POLL_S = 0.25e-6
HOLD_DIV_EDGES = 2            # div edges that must pass between the gate's closing and any move under it


def unknown_fields(text):
    """Names of the sense fields with an x or z, from the vector as text (most significant bit first)."""
    width = len(text)
    names = []
    for name, (low, bits) in SENSE_FIELDS.items():
        if text[width - low - bits:width - low].strip("01"):
            names.append(name)
    return names


class ResetBench:
    def __init__(self, dut):
        self.dut = dut
        self.engine = logic_engine.Engine(dut, four_state=True)
        self.unknown = set()

    def plant(self):
        plant = logic_plant.EdgePlant(plant_case("tt_0v70_25c"), bias_settle_s=BIAS_SETTLE_S["tt_0v70_25c"],
                                      trace=True)
        plant.history = []
        return plant

    async def watch(self, until_s):
        """Polls the bus outputs until until_s after the plant began; the engine watches the rest."""
        while self.engine.time_s() < until_s:
            if self.engine.watch_from is not None:
                for name in BUS_OUTPUTS:
                    if str(getattr(self.dut, name).value).lower().strip("01"):
                        self.unknown.add(name)
            await self.engine.run_until(min(until_s, self.engine.time_s() + POLL_S))
        for _, text in self.engine.unknowns:
            self.unknown.update(unknown_fields(text))

    def judge(self, case, plant):
        case.figures["unknown_outputs"] = len(self.unknown)
        first = ""
        if self.engine.unknowns:
            time_fs, text = self.engine.unknowns[0]
            first = f", first at {plant.seconds(time_fs) * 1e6:.3f} us after the start ({text})"
        case.check("no unknown output after reset", not self.unknown, f"unknown: {sorted(self.unknown)}{first}")


async def power_up(bench, plant, case, reset_level, presetn_level, release_s, until_s):
    """Power-up with rst_n and presetn first at the levels given (None leaves them unknown)."""
    dut = bench.dut
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    if presetn_level is not None:
        dut.presetn.value = presetn_level
    bench.engine.begin(plant)
    plant.set_reset(reset_level or 0)
    assert_s = 0.0 if not reset_level else 0.5e-6
    if reset_level:
        bench.engine.schedule(assert_s, lambda edge: edge.set_reset(0))
    await Timer(1, unit="ns")
    await bench.engine.run_until(assert_s)
    dut.presetn.value = 0
    bench.engine.watch_from = plant.at(assert_s + SETTLE_S)
    await bench.engine.run_until(assert_s + 0.3e-6)
    dut.presetn.value = 1
    bench.engine.schedule(release_s, lambda edge: edge.set_reset(1))
    await bench.watch(until_s)
    bench.judge(case, plant)


async def case_reset_from_unknown(bench, case):
    await power_up(bench, bench.plant(), case, None, None, 1e-6, 12e-6)


async def case_reset_from_one(bench, case):
    await power_up(bench, bench.plant(), case, 1, 1, 1.5e-6, 12e-6)


async def case_reset_reference_still(bench, case):
    plant = bench.plant()
    plant.outage(0, 5e-6)
    await power_up(bench, plant, case, 1, 1, 1.5e-6, 12e-6)


def first_change(plant, after, names):
    """First time after the given fs that any of the named sense fields moved, and the fields, or (None, [])."""
    before = None
    for time_fs, sense in plant.history:
        if time_fs <= after:
            before = sense
            continue
        moved = [name for name in names if before is not None and logic_plant.field(sense ^ before, name)]
        if moved:
            return time_fs, moved
        before = sense
    return None, []


async def gate_order(bench, case, plant, label, action, undo, at_s=None):
    """gate_en must fall first, and band, code and bias hold until the gate has closed."""
    before = plant.at(bench.engine.time_s())
    await action()
    await bench.engine.run_until(bench.engine.time_s() + 1e-6)
    closed = flag_fall(plant, "gate_en", before)
    if not case.check(f"{label}: gate_en falls", closed is not None, "gate_en stayed up"):
        return
    if at_s is not None:
        late = (closed - plant.at(at_s)) * FS
        case.check(f"{label}: gate_en falls at once", late <= REFERENCE_FS * FS, f"after {late * 1e9:.2f} ns")
    # The code may go on moving with the loop, one step a reference edge, but not with the gate.
    change, moved = first_change(plant, closed - 1, ("band", "code", "bias_en"))
    case.check(f"{label}: nothing moves with gate_en", change != closed, f"{', '.join(moved)} moved with it")
    change, moved = first_change(plant, closed - 1, ("band", "bias_en"))
    edges = sum(1 for rise in plant.div_rises if closed < rise < (change or plant.now))
    case.check(f"{label}: band and bias held until the gate closed", edges >= HOLD_DIV_EDGES,
               f"{edges} div edges between gate_en falling and the first move ({', '.join(moved)}, "
               f"{((change or closed) - closed) * FS * 1e9:.2f} ns after)")
    await undo()


def flag_fall(plant, name, after):
    for time_fs, level in plant.changes[name]:
        if time_fs >= after and not level:
            return time_fs
    return None


async def case_reset_gate_order(bench, case):
    plant = bench.plant()
    await power_up(bench, plant, case, None, None, 1e-6, 1.2e-6)
    opened = await bench.engine.wait_for(lambda: plant.flags["gate_en"], 1e-6 + 12e-6 + GATE_S)
    if not case.check("output on", opened, "gate_en never rose"):
        return

    # reset with the gate open
    at_s = bench.engine.time_s() + 0.3e-6
    at_s = round(at_s / (REFERENCE_FS * FS)) * REFERENCE_FS * FS + 1.3e-9

    async def assert_reset():
        bench.engine.schedule(at_s, lambda edge: edge.set_reset(0))

    async def release():
        bench.engine.schedule(at_s + 2e-6, lambda edge: edge.set_reset(1))
        await bench.engine.run_until(at_s + 2.1e-6)

    await gate_order(bench, case, plant, "reset", assert_reset, release, at_s)
    opened = await bench.engine.wait_for(lambda: plant.flags["gate_en"], bench.engine.time_s() + 12e-6 + GATE_S)
    if not case.check("output on again", opened, "gate_en never rose after the reset"):
        return

    # disable over the bus, with the reference stopped as well
    plant.outage(bench.engine.time_s() + 0.1e-6, 3e-6)
    await bench.engine.run_until(bench.engine.time_s() + 0.2e-6)

    async def disable():
        await apb_write(bench.dut, CTRL, 0)

    async def enable():
        await apb_write(bench.dut, CTRL, CTRL_ENABLE | CTRL_FINE)

    await gate_order(bench, case, plant, "disable without a reference", disable, enable)


CASES = {
    "reset_from_unknown": case_reset_from_unknown,
    "reset_from_one": case_reset_from_one,
    "reset_reference_still": case_reset_reference_still,
    "reset_gate_order": case_reset_gate_order,
}


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def logic_reset(dut):
    name = os.environ["LOGIC_RESET_CASE"]
    bench = ResetBench(dut)
    case = Case(name)
    try:
        await CASES[name](bench, case)
    except Exception as error:
        case.error = f"{type(error).__name__}: {error}"
        dut._log.error(traceback.format_exc())
    bench.engine.end()
    with Path(os.environ["LOGIC_RECORDS"]).open("w") as records:
        records.write(json.dumps(case.record()) + "\n")
        records.write(json.dumps({"end": True}) + "\n")
    dut._log.info(f"{name}: {sum(not check['ok'] for check in case.checks)} failed, {time.process_time():.1f} s")

