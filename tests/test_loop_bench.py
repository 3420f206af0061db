import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from rhifrac import sim  # noqa: E402

PERIOD = 1 / 4.2e9


def clock(cycles, start=1e-9):
    return start + np.arange(cycles) * PERIOD


# DIVIDER COUNT

def test_counts_match_their_words():
    oscillator = clock(200)
    words = [16, 17, 15, 24, 10, 18]
    divider = oscillator[np.concatenate([[3], 3 + np.cumsum(words)])] + 0.3 * PERIOD
    assert loop.count_errors(divider, oscillator, words) == 0


def test_each_wrong_count_is_caught():
    oscillator = clock(200)
    words = [16, 17, 15, 24, 10, 18]
    divider = oscillator[np.concatenate([[3], 3 + np.cumsum(words)])] + 0.3 * PERIOD
    assert loop.count_errors(divider, oscillator, [16, 16, 15, 24, 11, 18]) == 2
    assert loop.count_errors(divider, oscillator, [17, 17, 15, 24, 10, 18]) == 1


def test_count_needs_a_word_a_period():
    oscillator = clock(100)
    divider = oscillator[[2, 18, 34]]
    with pytest.raises(ValueError):
        loop.count_errors(divider, oscillator, [16])


# LATCH DECISIONS

def test_decisions_follow_the_edge_order():
    divider = 1e-9 + np.arange(6) * 4e-9
    leads = np.array([2.0, -1.5, 0.5, -3.0, 4.0, -0.3])      # cycles the divided edge leads by
    reference = divider + leads * PERIOD
    wrong, judged = loop.decision_errors(reference, divider, leads > 0, PERIOD)
    assert (wrong, judged) == (0, 6)


def test_swapped_decision_is_caught_either_way():
    divider = 1e-9 + np.arange(6) * 4e-9
    leads = np.array([2.0, -1.5, 0.5, -3.0, 4.0, -0.3])
    reference = divider + leads * PERIOD
    for index in (0, 1):
        decisions = leads > 0
        decisions[index] = ~decisions[index]
        assert loop.decision_errors(reference, divider, decisions, PERIOD) == (1, 6)


def test_close_and_far_edges_are_not_judged():
    divider = 1e-9 + np.arange(4) * 4e-9
    leads = np.array([0.05, -0.08, 5.0, 1.0])
    reference = divider + leads * PERIOD
    assert loop.decision_errors(reference, divider, np.zeros(4, dtype=bool), PERIOD) == (1, 1)


def test_decisions_need_one_a_reference_edge():
    with pytest.raises(ValueError):
        loop.decision_errors([1e-9, 5e-9], [1e-9], [True], PERIOD)
    with pytest.raises(ValueError):
        loop.decision_errors([1e-9], [], [True], PERIOD)


def test_latch_input_sign_and_size():
    divider = np.array([1e-9, 5e-9, 9e-9])
    assert loop.latch_input(5e-9 + 1.5 * PERIOD, divider, PERIOD) == pytest.approx(1.5)
    assert loop.latch_input(5e-9 - 0.25 * PERIOD, divider, PERIOD) == pytest.approx(-0.25)


def test_bus_value_at_given_times():
    time = np.linspace(0, 10e-9, 1001)
    values = {"time": time}
    word = [(0, 5), (4e-9, 19), (8e-9, 10)]
    for bit in range(5):
        levels = [0.7 * (value >> bit & 1) for _, value in word]
        values[f"v(ratio{bit})"] = np.interp(time, [0, 3.99e-9, 4.01e-9, 7.99e-9, 8.01e-9, 10e-9],
                                             [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]])
    assert loop.bus_value(values, "ratio", 5, [1e-9, 5e-9, 9e-9], 0.35).tolist() == [5, 19, 10]


# CORRECTION

def test_correction_of_a_step_above_lock():
    codes = np.array([152, 151, 151, 150, 149, 149, 148, 148])
    assert loop.correction_ok(codes, 152, 16, 4.250e9, 4.241e9) == 1
    assert loop.correction_ok(codes, 152, 16, 4.241e9, 4.250e9) == 0
    assert loop.correction_ok(codes + 8, 152, 16, 4.250e9, 4.241e9) == 0


def test_correction_of_a_step_below_lock():
    codes = np.array([100, 101, 101, 102, 103, 103, 104, 104])
    assert loop.correction_ok(codes, 100, -16, 4.150e9, 4.159e9) == 1
    assert loop.correction_ok(codes, 100, 16, 4.150e9, 4.159e9) == 0


# SETTINGS AND FITS

def test_dtc_gain_in_codes_a_cycle():
    fit = {"band": 8, "kdco": 1.8e6}
    settings = loop.settings_at(loop.FCW, fit, 140.4, 6e-12, 4)
    assert settings["dtc_gain"] == round(2**16 / (6e-12 * 4.2e9))
    assert settings["dtc_gain"] / 2**16 == pytest.approx(39.68, abs=0.01)
    assert settings["preset_code"] == 140
    assert (settings["kp_mantissa"], settings["ki_mantissa"]) == (loop.KP[0], loop.KI[0])


def test_gains_scale_with_kdco_and_slow_stages():
    fit = {"band": 8, "kdco": 3.6e6}
    acquisition = loop.settings_at(loop.FCW, fit, 128, 6e-12, 0)
    slow = loop.settings_at(loop.FCW, fit, 128, 6e-12, 0, slow_stages=2)
    assert acquisition["kp_mantissa"] == loop.KP[0] // 2
    assert acquisition["ki_mantissa"] == loop.KI[0] // 2
    assert slow["kp_shift"] - acquisition["kp_shift"] == 2 * slow["kp_stage_shift"]
    assert slow["ki_shift"] - acquisition["ki_shift"] == 2 * slow["ki_stage_shift"]
    assert slow["hold_acq"] == 1


def test_start_offset_turns_at_the_top():
    assert loop.start_offset(120.0, 16) == 16
    assert loop.start_offset(240.0, 16) == -16


def test_divider_timing_places_the_read():
    assert loop.divider_timing(5.07, 5.375) == (5, 5, pytest.approx(0.375))
    assert loop.divider_timing(4.9, 5.6) == (5, 5, pytest.approx(0.6))
    with pytest.raises(sim.SimulationError):
        loop.divider_timing(6.2, 5.4)


def test_delay_table_between_measured_codes():
    buffer = {"codes": [0, 64, 128, 192, 255], "delays_s": np.array([50, 400, 760, 1110, 1480]) * 1e-12}
    table = loop.delay_table(buffer)
    assert table.size == 256
    assert table[[0, 64, 128, 192, 255]] == pytest.approx(buffer["delays_s"])
    assert table[32] == pytest.approx(225e-12)
    assert table[224] == pytest.approx(1110e-12 + 32 / 63 * 370e-12)


def test_table_source_lists_every_pair():
    text = loop.table_source("Bdtc", "delay", "dtc", [0, 64, 128, 192, 255], [50, 400, 760, 1110, 1480])
    assert text.startswith("Bdtc delay vss V = pwl((128*v(dtc7) + 64*v(dtc6)")
    body = text.split("/ {vdd},", 1)[1].replace("+", "").replace("\n", " ").rstrip(")")
    numbers = [float(item) for item in body.split(",")]
    assert numbers == [0, 50, 64, 400, 128, 760, 192, 1110, 255, 1480]


def test_reference_pad_moves_its_first_edge():
    text = loop.reference(3.25e-9)
    assert "pulse(0 {vdd} 3.25e-09 100p" in text
    assert "Rpad pad ref_in 50" in text


# MODEL ROWS

def test_mirror_runs_from_the_logged_fall():
    mirror = loop.LoggedFrom({"fcw": loop.FCW, "preset_code": 150}, 3, first=5)
    seen = []
    for _ in range(7):
        seen.append(mirror.running)
        mirror.rise()
        mirror.fall(np.zeros(3, dtype=bool))
    assert seen == [False] * 5 + [True] * 2
    assert mirror.code.tolist() == [150, 150, 150]
    assert mirror.dtc.shape == (3,)


def test_mirror_runs_the_wrappers_set_up_before_the_first_fall():
    # Three falls of the set-up with one loop-enabled edge: the DTC holds a realigning code, the
    # integrator the preset, and the divider word steps by one either way.
    settings = {"fcw": loop.FCW, "preset_code": 150, "setup_edges": 1, "idle_edges": 9}
    mirror = loop.LoggedFrom(settings, 2, first=1)
    assert not mirror.running
    assert mirror.code.tolist() == [150, 150] and np.all(mirror.dtc > 0)
    mirror.rise()
    assert np.all(mirror.ratio(np.array([True, True])) - mirror.ratio(np.array([False, False])) == 2)
    mirror.fall(np.array([True, False]))
    assert mirror.running
    assert mirror.logic.running.tolist() == [True, False]


# SET-UP CLOCK

def test_set_up_clock_pulses_end_before_the_reference():
    text = loop.setup_clock()
    numbers = [float(item) if item != "{vdd}" else 1.0
               for item in text.replace("Vsetup pclk 0 PWL(", "").replace("+", " ").replace(")", " ").split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    rising = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]
    assert rising.size == loop.SETUP_PULSES
    assert rising[0] > loop.RESET_RELEASE and times[-1] <= loop.SETUP_END
    assert np.diff(rising) == pytest.approx(loop.SETUP_PERIOD)


def report(tmp_path, text):
    path = tmp_path / "run.sp"
    path.with_suffix(".log").write_text(text)
    return path


def test_hand_over_read_from_the_log(tmp_path):
    path = report(tmp_path, "Circuit: x\nrhifrac_logic_cosim: hand-over after idle_edges=9 setup_edges=1 "
                            "dtc=61 ratio=15\nDone\n")
    assert loop.hand_over(path) == {"idle_edges": 9, "dtc": 61, "ratio": 15}


@pytest.mark.parametrize("text", [
    "",
    "rhifrac_logic_cosim: hand-over after idle_edges=9 setup_edges=2 dtc=61 ratio=15\n",
    "rhifrac_logic_cosim: hand-over after idle_edges=9 setup_edges=1 dtc=61\n",
    "rhifrac_logic_cosim: hand-over after idle_edges=9 setup_edges=1 dtc=61 ratio=15\n" * 2,
])
def test_hand_over_missing_garbled_or_twice_fails(tmp_path, text):
    with pytest.raises(sim.SimulationError):
        loop.hand_over(report(tmp_path, text))


def test_hand_over_without_a_log_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        loop.hand_over(tmp_path / "run.sp")


def test_reference_delay_puts_ref_clk_after_the_divided_edge():
    # ref_clk comes pad + code delay after the pulse starts, ALIGN_CYCLES after the divided edge.
    edges = np.array([2.3e-9, 6.1e-9])
    delay = loop.reference_delay(edges, 4.2e9, 0.8e-9, 0.1e-9)
    assert delay + 0.1e-9 + 0.8e-9 - edges[0] == pytest.approx(loop.ALIGN_CYCLES / 4.2e9)


def test_reference_delay_skips_an_edge_too_close_to_the_set_up():
    edges = np.array([2.0e-9, 5.8e-9])
    delay = loop.reference_delay(edges, 4.2e9, 1.4e-9, 0.15e-9)
    assert delay + 0.15e-9 + 1.4e-9 - edges[1] == pytest.approx(loop.ALIGN_CYCLES / 4.2e9)
    assert delay >= loop.SETUP_END + loop.DTC_SETTLE
    with pytest.raises(sim.SimulationError):
        loop.reference_delay(edges[:1], 4.2e9, 1.4e-9, 0.15e-9)


# DELAYED REFERENCE

def test_delayed_edges_pair_each_pad_edge():
    pads = 2e-9 + np.arange(5) * 4e-9
    delays = np.array([0.4, 1.6, 0.9, 0.05, 1.2]) * 1e-9
    clock = np.concatenate([[3e-12], pads + delays])
    edges, extra = loop.delayed_edges(pads, clock)
    assert edges == pytest.approx(pads + delays)
    assert extra == 0


def test_delayed_edges_count_a_second_pulse():
    pads = 2e-9 + np.arange(4) * 4e-9
    clock = np.sort(np.concatenate([pads + 0.8e-9, [pads[1] + 2.1e-9]]))
    edges, extra = loop.delayed_edges(pads, clock)
    assert edges == pytest.approx(pads + 0.8e-9)
    assert extra == 1


def test_delayed_edges_missing_edge_fails():
    pads = 2e-9 + np.arange(4) * 4e-9
    clock = np.delete(pads + 0.8e-9, 2)
    with pytest.raises(sim.SimulationError):
        loop.delayed_edges(pads, clock)


# CO-SIMULATION LIBRARIES

def test_library_older_than_its_sources_fails(tmp_path, monkeypatch):
    import subprocess
    import types
    calls = []

    def make(arguments, **options):
        calls.append(arguments)
        return subprocess.CompletedProcess(arguments, 1)
    monkeypatch.setattr(loop.subprocess, "run", make)
    monkeypatch.setattr(Path, "is_file", lambda self: True)
    with pytest.raises(sim.SimulationError, match="older than its sources"):
        loop.cosim_library(types.SimpleNamespace(folder=tmp_path), "rhifrac_logic")
    assert calls[0][:2] == ["make", "-q"]
