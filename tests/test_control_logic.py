import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in (
    "rhifrac_logic", "regs", "sequencer", "band_search", "lock_detect", "lor_detect", "monitor",
    "reset_sync", "synchronizer", "gray_counter", "gray_to_binary", "serial_divider", "serial_multiplier",
    "loop_logic", "mash111", "pml", "pi_filter")]
SMOKE = ROOT / "tests" / "rtl" / "rhifrac_logic_smoke.sv"
ARITHMETIC = ROOT / "tests" / "rtl" / "arithmetic_check.sv"

FCW_RESET = 8808038
BIAS, SEARCH, LOAD, ACQUIRE, GEARS, LOCKED, WRITE, CLOSING, FAIL, PRESET = range(10)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path")
    return path


def run(command, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command[:3]))} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


# LINT AND SYNTHESIS
def test_lint_clean():
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "rhifrac_logic", *map(str, RTL)], 60)


def synthesis_script(sources, top):
    # read_slang turns a latch written in always_comb into a loop through a multiplexer, which
    # only check -assert catches, so the script asks for both. The core is a black box here,
    # because its DTC products take most of a minute in ABC.
    return (f"read_slang --blackboxed-module loop_logic {' '.join(map(str, sources))} --top {top}; "
            f"synth -top {top}; check -assert; select -assert-none t:$dlatch t:$_DLATCH*; stat")


def test_synthesis_without_latches():
    log = run([tool("yosys"), "-p", synthesis_script(RTL, "rhifrac_logic")], 120)
    cells = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    if not cells:
        pytest.fail("no cell count in the Yosys log")
    print(f"rhifrac_logic without the core: {cells[-1]} cells")
    assert "Latch inferred" not in log
    assert int(cells[-1]) > 1000


def test_latch_check_rejects_a_latch():
    result = subprocess.run([tool("yosys"), "-p", synthesis_script([ROOT / "tests" / "cases" / "comb_latch.sv"],
                                                                 "comb_latch")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "Found 1 problems in 'check -assert'" in result.stdout + result.stderr


# SERIAL ARITHMETIC
def test_serial_divider_and_multiplier(tmp_path):
    binary = tmp_path / "arithmetic_check.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(binary), str(ARITHMETIC),
         str(ROOT / "rtl" / "serial_divider.sv"), str(ROOT / "rtl" / "serial_multiplier.sv")], 60)
    out = run([tool("vvp"), "-n", str(binary)], 60)
    found = re.search(r"checked=(\d+) mismatches=(\d+)", out)
    if found is None:
        pytest.fail(f"no summary line:\n{out[-2000:]}")
    assert int(found[1]) == 409
    assert int(found[2]) == 0, out


# SMOKE RUNS AROUND THE IDEAL PLANT
@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    binary = tmp_path_factory.mktemp("smoke") / "smoke.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(binary), str(SMOKE), *map(str, RTL)], 60)

    def simulate(*arguments):
        return Events(run([tool("vvp"), "-n", str(binary), *arguments], 60))

    return simulate


class Events:
    """The smoke bench's key=value lines, in order."""

    def __init__(self, text):
        self.text = text
        self.lines = []
        for line in text.splitlines():
            words = line.split()
            if not words or "=" not in line:
                continue
            name = words[0] if "=" not in words[0] else words[0].split("=")[0]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            self.lines.append((name, values))
        if not any(name == "done" or name == "never_locked" or name.startswith("fcw") for name, _ in self.lines):
            pytest.fail(f"the smoke run did not finish:\n{text[-2000:]}")
        unknown = [int(values[key]) for name, values in self.lines for key in ("unknown", "unknown_samples")
                   if key in values]
        if not unknown or any(unknown):
            pytest.fail(f"unknown outputs after reset: {unknown}")

    def all(self, name):
        return [values for key, values in self.lines if key == name]

    def one(self, name):
        found = self.all(name)
        if not found:
            pytest.fail(f"no {name} line in the smoke run:\n{self.text[-3000:]}")
        return found[0]

    def number(self, name, key):
        return float(self.one(name)[key])

    def states(self):
        return [int(values["state"]) for key, values in self.lines if key == "state"]


def test_start_to_gate_on_and_reference_loss(smoke):
    events = smoke("+scenario=0")
    assert int(events.one("reset_outputs")["unknown"]) == 0

    # bias, search, load, acquisition, gears, locked
    states = events.states()
    assert states[:6] == [SEARCH, LOAD, ACQUIRE, GEARS, LOCKED, ACQUIRE]
    search = events.one("search_done")
    assert search["fail"] == "0" and search["band"] == "8"
    # the plant needs code 128 - 50 MHz / 2.9 MHz = 110.8, and 96 codes give 17.8 counts
    assert abs(int(search["start_code"]) - 110.8) <= 2
    assert abs(int(search["span_count"]) - 17.8) <= 1.5
    assert events.number("lock_on", "at_ns") < 10000
    # the mantissas 96 and 128 scaled by the search's gain scale
    scale = int(search["scale"]) / 128
    gains = events.one("gains")
    expected = [min(255, math.floor(mantissa * scale + 0.5)) for mantissa in (96, 128, 96, 128)]
    assert [int(gains[name]) for name in ("kp", "ki", "kp_track", "ki_track")] == expected
    assert events.number("gate_on", "at_ns") > events.number("lock_on", "at_ns")

    # 4.2 GHz / 16 over 4096 reference cycles
    monitor = events.one("monitor")
    assert monitor["valid"] == "1"
    assert abs(int(monitor["count"]) / 4300.8 - 1) < 500e-6

    # the flag within 8 periods, lock down in the same instant, relock within 2 us
    lost = events.one("ref_lost")
    assert 2 < float(lost["periods"]) <= 8
    assert events.all("lock_off")[-1]["at_ns"] == lost["at_ns"]
    assert events.number("relock_us", "relock_us") <= 2.0
    assert events.one("monitor_after_return")["valid"] == "0"
    print(f"lock {events.number('lock_on', 'at_ns') / 1000:.2f} us, flag {float(lost['periods']):.2f} periods, "
          f"relock {events.number('relock_us', 'relock_us'):.3f} us")


@pytest.mark.parametrize("word", [7549748, 10066329])
def test_flag_at_the_ends_of_the_range(smoke, word):
    events = smoke("+scenario=0", f"+fcw={word}")
    frequency = word / 2**19 * 250e6
    assert events.states()[:5] == [SEARCH, LOAD, ACQUIRE, GEARS, LOCKED]
    assert abs(int(events.one("monitor")["count"]) / (frequency * 4096 / 4e9) - 1) < 500e-6
    lost = events.one("ref_lost")
    assert 2 < float(lost["periods"]) <= 8
    assert events.number("relock_us", "relock_us") <= 2.0


def test_gain_twice_the_nominal_halves_the_code_offset(smoke):
    events = smoke("+scenario=0", "+gain_hz=5.8e6")
    search = events.one("search_done")
    assert abs(int(search["span_count"]) - 35.6) <= 1.5
    assert abs(int(search["start_code"]) - (128 - 50 / 5.8)) <= 2
    # the acquisition gains fall by 1.8 / 5.8
    assert abs(int(search["scale"]) / 128 - 1.8 / 5.8) < 0.05


def test_calibration_that_cannot_succeed(smoke):
    events = smoke("+scenario=1", "+gain_hz=0")
    searches = events.all("search_done")
    assert [values["fail"] for values in searches] == ["1", "1"]
    assert "cal_fail" in [name for name, _ in events.lines]
    final = events.one("status")
    assert final["gate_en"] == "0" and final["lock"] == "0"
    status = int(final["status"], 16)
    assert status & 0b111 == 0b100
    assert (status >> 8) & 0xF == FAIL
    assert events.one("monitor_gated")["valid"] == "0"


def test_disable_without_reference(smoke):
    events = smoke("+scenario=2")
    disable = events.number("disable", "at_ns")
    assert events.all("gate_off")[-1]["at_ns"] == events.one("disable")["at_ns"]
    bias_off = events.one("bias_off")
    held = float(bias_off["at_ns"]) - disable
    # four div cycles of the free-running ring at ratio 17 or so
    assert 5 < held < 40
    assert int(bias_off["code"]) > 0
    assert int(events.one("after_bias_off")["code"]) == 0


def test_reset_in_lock(smoke):
    events = smoke("+scenario=9")
    reset = events.number("reset", "at_ns")
    assert events.all("gate_off")[-1]["at_ns"] == events.one("reset")["at_ns"]
    bias_off = events.one("bias_off")
    assert 5 < float(bias_off["at_ns"]) - reset < 40
    assert int(bias_off["code"]) > 0 and bias_off["band"] == "8"
    assert int(events.one("after_bias_off")["code"]) == 0


def test_register_access(smoke):
    events = smoke("+scenario=3")
    assert events.one("unknown_read")["error"] == "1"
    assert events.one("fcw_low_write")["status_fcw_error"] == "1"
    readbacks = [int(values["fcw_readback"]) for values in events.all("fcw_readback")]
    assert readbacks == [FCW_RESET, 10066329]
    assert int(events.one("fcw_high_write")["fcw_readback"]) == FCW_RESET
    assert events.one("fcw_top_write")["status_fcw_error"] == "0"
    assert events.one("gain_acq")["gain_acq"] == "09800360"


def test_frequency_writes(smoke):
    events = smoke("+scenario=4")
    small = events.one("small_write")
    assert small["gate_en"] == "1"
    states = events.states()
    locked = states.index(LOCKED)
    assert states[locked + 1:locked + 4] == [WRITE, GEARS, LOCKED]
    large = events.one("large_write")
    assert large["gate_en"] == "0"
    assert states[locked + 4:locked + 7] == [WRITE, CLOSING, SEARCH]
    after = events.one("after_large_write")
    assert after["state"] == str(LOCKED) and after["band"] == "9"


def test_reset_without_reference(smoke):
    events = smoke("+scenario=5")
    waiting = events.one("no_reference")
    assert waiting["bias_en"] == "1" and waiting["ref_lost"] == "1" and waiting["gate_en"] == "0"
    assert int(waiting["state"]) == BIAS
    assert events.states()[:5] == [SEARCH, LOAD, ACQUIRE, GEARS, LOCKED]


def test_band_hop_keeps_the_gate_open(smoke):
    events = smoke("+scenario=6")
    hop = events.one("hop")
    assert hop["band"] == "9" and hop["gate_en"] == "1"
    after = events.one("after_hop")
    assert after["state"] == str(LOCKED) and after["gate_en"] == "1" and after["lock"] == "1"
    # the integrator moved down by about one band step (73 codes in the plant)
    assert 140 < int(after["code"]) < 200
    assert not events.all("gate_off")


def test_preset_start_and_restart(smoke):
    events = smoke("+scenario=7")
    start = events.one("preset_start")
    assert start == {"load": "1", "enable": "1", "realign": "1", "load_code": "111", "band": "8"}
    preset = events.one("preset_run")
    assert preset["state"] == str(PRESET) and preset["running"] == "1" and preset["lock"] == "1"
    states = events.states()
    assert states[:4] == [PRESET, CLOSING, SEARCH, LOAD]
    assert states[-1] == LOCKED


def test_outage_in_a_search_window(smoke):
    events = smoke("+scenario=8")
    outage = events.number("search_outage", "at_ns")
    search = events.one("search_done")
    assert float(search["at_ns"]) > outage + 10000
    assert search["band"] == "8" and abs(int(search["start_code"]) - 110.8) <= 2
    assert events.states()[-1] == LOCKED


def test_acquisition_timeout_searches_again_then_fails(smoke):
    events = smoke("+scenario=0", "+stuck_latch=1")
    states = events.states()
    assert states == [SEARCH, LOAD, ACQUIRE, CLOSING, SEARCH, LOAD, ACQUIRE, FAIL]
    assert [values["fail"] for values in events.all("search_done")] == ["0", "0"]
    final = events.one("status")
    assert final["gate_en"] == "0" and final["lock"] == "0"
    assert int(final["status"], 16) & 0b111 == 0b100


def test_auto_mode_written_with_the_release_of_reset(smoke):
    # Preset mode stands in the settings from an earlier write, and auto mode is written on the
    # pclk edge that releases rst_n, so the sequencer must search rather than start a preset loop.
    events = smoke("+scenario=10")
    assert events.states()[:5] == [SEARCH, LOAD, ACQUIRE, GEARS, LOCKED]
    assert events.one("search_done")["fail"] == "0"


def test_frequency_word_written_with_the_release_of_reset_and_a_slow_pclk(smoke):
    # 4.45 GHz written on the pclk edge that releases rst_n, with pclk at 1 MHz: the first search
    # must aim at the new word (band 9 at 128 - 12.5 / 2.9 codes, within the 5.4 codes of one
    # count), with no second search.
    events = smoke("+scenario=11", "+pclk_ns=1000")
    assert events.states()[:5] == [SEARCH, LOAD, ACQUIRE, GEARS, LOCKED]
    search = events.one("search_done")
    assert search["band"] == "9" and abs(int(search["start_code"]) - 123.7) <= 4
    monitor = events.one("monitor")
    assert monitor["valid"] == "1"
    assert abs(int(monitor["count"]) / 4556.8 - 1) < 500e-6
