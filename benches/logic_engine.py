import math

from cocotb import simulator
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from logic_plant import FS, REFERENCE_FS


UNKNOWN_AS_ZERO = str.maketrans("xzuwlh-", "0000000")


class EngineError(RuntimeError):
    pass


class Engine:
    """Runs an EdgePlant against the harness.

    The plant's edges go through the simulator's own timed and read-only callbacks rather than
    coroutines, because a coroutine wake costs about five times as much. A callback left from
    an earlier plant carries an older generation and does nothing.
    """

    def __init__(self, dut, four_state=False):
        if simulator.get_precision() != -15:
            raise EngineError(f"the simulator's precision is 1e{simulator.get_precision()} s, the plant needs 1 fs")
        self.dut = dut
        self.drive = dut.drive._handle
        self.sense = dut.sense._handle
        self.plant = None
        self.generation = 0
        self.error = None
        self.wakes = 0
        self.written = None
        self.pending = None
        self.timed = False
        self.four_state = four_state
        self.unknowns = []          # (fs, sense as text) of every read with an x or z
        self.watch_from = None      # fs from which an x or z is recorded

    def read(self, now):
        if not self.four_state:
            return self.sense.get_signal_val_long()
        text = self.sense.get_signal_val_binstr().lower()
        if text.strip("01"):
            if self.watch_from is not None and now >= self.watch_from:
                self.unknowns.append((now, text))
            text = text.translate(UNKNOWN_AS_ZERO)
        return int(text, 2)

    def begin(self, plant):
        """Starts plant on the next reference edge, with every clock low and reset asserted."""
        self.generation += 1
        now = int(get_sim_time("fs"))
        origin = (now // REFERENCE_FS + 1) * REFERENCE_FS
        plant.start(origin)
        plant.plan(origin - 1)
        self.plant = plant
        self.error = None
        self.written = None
        self.pending = simulator.register_timed_callback(origin - now, self._wake, self.generation)
        self.timed = True

    def schedule(self, time_s, action):
        """An action on the plant at time_s after its start, waking the plant for it if need be."""
        plant = self.plant
        now = int(get_sim_time("fs"))
        time = plant.at(time_s)
        if time <= now:
            raise EngineError(f"an action at {time_s:g} s lies in the past")
        plant.schedule(time_s, action)
        if time < plant.next and self.timed:
            self.pending.deregister()
            plant.next = time
            self.pending = simulator.register_timed_callback(time - now, self._wake, self.generation)

    def end(self):
        """Stops the plant; its clocks stay where they are."""
        self.generation += 1
        self.plant = None
        if self.pending is not None:
            self.pending.deregister()
            self.pending = None

    def _write(self, drive):
        if drive != self.written:
            self.drive.set_signal_val_int(0, drive)
            self.written = drive

    def _wake(self, generation):
        if generation != self.generation or self.error is not None:
            return
        try:
            plant = self.plant
            now = plant.next
            self.wakes += 1
            self._write(plant.wake(now, self.read(now)))
            if plant.readonly:
                self.pending = simulator.register_readonly_callback(self._settle, generation)
                self.timed = False
            else:
                self.pending = simulator.register_timed_callback(plant.next - now, self._wake, generation)
                self.timed = True
        except Exception as error:        # reported by the coroutine that waits on the plant
            self.error = error

    def _settle(self, generation):
        if generation != self.generation or self.error is not None:
            return
        try:
            plant = self.plant
            plant.settle(plant.now, self.read(plant.now))
            self.pending = simulator.register_timed_callback(plant.next - plant.now, self._wake, generation)
            self.timed = True
        except Exception as error:
            self.error = error

    # WAITS FOR THE CASES

    def check(self):
        if self.error is not None:
            raise EngineError(f"the plant stopped: {self.error!r}") from self.error

    def time_s(self):
        return self.plant.seconds(int(get_sim_time("fs")))

    async def run_until(self, time_s, step_s=1e-6):
        """Waits until time_s after the plant began."""
        while True:
            self.check()
            left = time_s - self.time_s()
            if left <= 0:
                return
            await Timer(max(1, math.ceil(min(left, step_s) / FS)), unit="fs")

    async def wait_for(self, predicate, timeout_s, step_s=0.1e-6):
        """Waits until predicate() holds or timeout_s after the plant began; returns whether it held."""
        while True:
            self.check()
            if predicate():
                return True
            left = timeout_s - self.time_s()
            if left <= 0:
                return False
            await Timer(max(1, math.ceil(min(left, step_s) / FS)), unit="fs")


# APB3
WAIT_STATES = 16


async def ready(dut):
    for _ in range(WAIT_STATES):
        if dut.pready.value:
            return
        await RisingEdge(dut.pclk)
        await ReadOnly()
    raise EngineError(f"pready stayed low for {WAIT_STATES} pclk cycles")


async def apb_write(dut, address, data):
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    dut.penable.value = 0
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await ReadOnly()
    await ready(dut)
    error = int(dut.pslverr.value)
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    return error


async def apb_read(dut, address):
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    dut.penable.value = 0
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await ReadOnly()
    await ready(dut)
    data, error = int(dut.prdata.value), int(dut.pslverr.value)
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    return data, error


def idle_bus(dut):
    for name in ("presetn", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0

