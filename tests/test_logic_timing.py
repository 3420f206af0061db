import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtc  # noqa: E402
import mmd  # noqa: E402
from rhifrac import logic_timing  # noqa: E402

TT = logic_timing.cells("tt")
FF = logic_timing.cells("ff")
PERIOD = 1 / 3.6e9
LEVEL = 0.35


def square(time, moves, start=0):
    """0/0.7 V wave with 10 ps ramps centred on each (time, level) move."""
    wave = np.full_like(time, 0.7 * start)
    level = start
    for moment, new in sorted(moves):
        ramp = np.clip((time - moment) / 10e-12 + 0.5, 0, 1)
        wave = np.where(time >= moment - 5e-12, 0.7 * (level + (new - level) * ramp), wave)
        level = new
    return wave


# LIBERTY FIGURES

def test_unknown_process_fails():
    with pytest.raises(ValueError):
        logic_timing.cells("nokit")


def test_slow_cells_are_slower():
    slow = logic_timing.cells("ss")
    assert slow.setup > TT.setup > FF.setup
    assert slow.clock_to_q[1] > TT.clock_to_q[1] > FF.clock_to_q[1]
    for cells in (slow, TT, FF):
        assert cells.clock_to_q[0] < cells.clock_to_q[1] and cells.data[0] < cells.data[1]
        assert cells.select > cells.data[1]


def test_largest_step_is_the_clamp_with_the_gain_error():
    assert logic_timing.largest_step() == pytest.approx(5.5 * 1.03 / 3.6e9)
    assert logic_timing.largest_step() == pytest.approx(1573.6e-12, abs=0.1e-12)


def test_reset_start_gain_read_from_the_register_block():
    text = "    localparam logic [23:0] RESET_DTC    = 24'd1572864;       // 24 codes a cycle\n"
    assert logic_timing.reset_start_gain(text) == 24 << 16
    assert logic_timing.reset_start_gain(logic_timing.REGISTERS.read_text()) > 0


def test_reset_start_gain_missing_or_twice_fails():
    line = "localparam logic [23:0] RESET_DTC = 24'd100;\n"
    for text in ("", line * 2, line.replace("24'd100", "24'hff")):
        with pytest.raises(ValueError):
            logic_timing.reset_start_gain(text)


def test_clamp_code_is_five_and_a_half_periods_up_to_255():
    assert logic_timing.clamp_code(24 << 16) == 132
    assert logic_timing.clamp_code(40 << 16) == 220
    assert logic_timing.clamp_code((24 << 16) - 1) == 131
    assert logic_timing.clamp_code(50 << 16) == 255
    for gain in (0, 1 << 24):
        with pytest.raises(ValueError):
            logic_timing.clamp_code(gain)


# PD_Q AT THE FLOPS

def test_pdq_setup_takes_the_nearest_next_rise_in_either_order():
    rises = [0.02e-9, 4.02e-9, 8.02e-9]
    for settled in ([1.0e-9, 5.5e-9], [5.5e-9, 1.0e-9]):
        margin = logic_timing.pdq_setup(settled, rises, "tt")
        assert margin == pytest.approx(2.52e-9 - TT.setup)


def test_pdq_setup_inputs_missing_or_garbled():
    with pytest.raises(ValueError):
        logic_timing.pdq_setup([], [4e-9], "tt")
    with pytest.raises(ValueError):
        logic_timing.pdq_setup([1e-9, np.nan], [4e-9], "tt")
    with pytest.raises(ValueError):
        logic_timing.pdq_setup([5e-9], [4e-9], "tt")           # no rise after pd_q


def test_pdq_hold_takes_the_rise_before_each_edge_in_either_order():
    rises = [0.02e-9, 4.02e-9]
    for changes, edges in (([0.30e-9, 4.28e-9], [0.25e-9, 4.25e-9]), ([4.28e-9, 0.30e-9], [4.25e-9, 0.25e-9])):
        margin = logic_timing.pdq_hold(changes, edges, rises, "ff")
        assert margin == pytest.approx(0.26e-9 - 0.15e-9 - FF.hold)


def test_pdq_hold_inputs_missing_or_garbled():
    with pytest.raises(ValueError):
        logic_timing.pdq_hold([0.3e-9], [0.25e-9, 4.25e-9], [0.02e-9], "ff")
    with pytest.raises(ValueError):
        logic_timing.pdq_hold([0.2e-9], [0.25e-9], [0.02e-9], "ff")   # pd_q before its edge
    with pytest.raises(ValueError):
        logic_timing.pdq_hold([0.3e-9], [0.25e-9], [0.3e-9], "ff")    # no rise before the edge


# DTC CODE

def test_latest_code_change_picks_the_later_path():
    launch = 2.0e-9 + 0.15e-9 + TT.clock_to_q[1] + TT.data[1]
    assert logic_timing.latest_code_change(2.0e-9, 2.1e-9, "tt") == (pytest.approx(launch), "launch")
    assert logic_timing.latest_code_change(2.0e-9, 2.3e-9, "tt") == (pytest.approx(2.3e-9 + TT.select), "pd_q")


# RATIO WORD

def test_ratio_setup_known_answer_and_later_path():
    flops = 0.15e-9 + TT.clock_to_q[1] + TT.data[1]
    margin = logic_timing.ratio_setup(1.4e-9, 0.02e-9, "tt")
    assert margin == pytest.approx(1.4e-9 - 1.6 * PERIOD - flops)
    assert margin == pytest.approx(670.6e-12, abs=0.1e-12)
    late = logic_timing.ratio_setup(1.4e-9, 0.3e-9, "tt")
    assert late == pytest.approx(1.4e-9 - 1.6 * PERIOD - 0.3e-9 - TT.select)


def test_ratio_hold_known_answer_and_the_step_sign():
    margin = logic_timing.ratio_hold(1.5e-9, 13e-12, "tt")
    change = 13e-12 + TT.data[0]
    assert margin == pytest.approx(4e-9 - 5.5 * 1.03 * PERIOD + change - 1.6 * PERIOD - 1.5e-9)
    assert margin == pytest.approx(530.8e-12, abs=0.1e-12)
    assert logic_timing.ratio_hold(1.5e-9, 13e-12, "tt", step=0) == pytest.approx(margin + 5.5 * 1.03 * PERIOD)
    flops = logic_timing.ratio_hold(1.5e-9, 1e-9, "tt")        # a slow latch leaves the flops first
    assert flops == pytest.approx(margin - change + TT.clock_to_q[0] + TT.data[0])


# DTC BENCH: PD_Q AND DIV

def decision_wave(edges, delays, decisions, stop):
    time = np.arange(0, stop, 1e-12)
    clock = square(time, [(edge, 1) for edge in edges] + [(edge + 0.5e-9, 0) for edge in edges])
    q = square(time, [(edge + delay, decision) for edge, delay, decision in zip(edges, delays, decisions)])
    return time, clock, q


def test_decision_times_known_answer():
    edges = [0.5e-9, 4.5e-9, 8.5e-9]
    time, _, q = decision_wave(edges, [20e-12, 35e-12, 25e-12], [1, 0, 1], 12e-9)
    settled = dtc.decision_times(time, edges, q, LEVEL, [1, 0, 1])
    assert settled - edges == pytest.approx([20e-12, 35e-12, 25e-12], abs=0.5e-12)


def test_decision_times_wrong_missing_or_late_fail():
    edges = [0.5e-9, 4.5e-9]
    time, _, q = decision_wave(edges, [20e-12, 30e-12], [1, 0], 8e-9)
    with pytest.raises(ValueError):
        dtc.decision_times(time, edges, q, LEVEL, [0, 1])
    time, _, q = decision_wave(edges, [20e-12, 30e-12], [1, 1], 8e-9)
    with pytest.raises(ValueError):
        dtc.decision_times(time, edges, q, LEVEL, [1, 0])            # no move after the second edge
    time, _, q = decision_wave(edges, [20e-12, 300e-12], [1, 0], 8e-9)
    with pytest.raises(ValueError):
        dtc.decision_times(time, edges, q, LEVEL, [1, 0])            # outside the latch window
    with pytest.raises(ValueError):
        dtc.decision_times(time, edges, q, LEVEL, [1])


def test_div_moves_lead_the_top_code_and_ref_in_at_code_0():
    delay = 250e-12 + 12e-12 * np.arange(dtc.CODES)              # 3.31 ns at code 255
    moves = dtc.div_moves([0, 180, 0, 255, 0], delay, 0.27e-9)
    assert moves[0] == (pytest.approx(0.27e-9 + dtc.REFERENCE_PERIOD + delay[180] - dtc.DIV_LEAD), 1)
    assert moves[1] == (pytest.approx(0.27e-9 + 2 * dtc.REFERENCE_PERIOD - (dtc.REFERENCE_PERIOD - delay[180]) / 2), 0)
    assert moves[2][1] == 1
    assert moves[3] == (pytest.approx(0.27e-9 + 4 * dtc.REFERENCE_PERIOD - (dtc.REFERENCE_PERIOD - delay[255]) / 2), 0)
    assert [moment for moment, _ in moves] == sorted(moment for moment, _ in moves)
    assert len(dtc.div_source(moves, 0.7)) == 3


def test_div_source_out_of_order_fails():
    with pytest.raises(ValueError):
        dtc.div_source([(5e-9, 1), (4.9e-9, 0)], 0.7)
    with pytest.raises(ValueError):
        dtc.div_source([(5e-9, 1), (5.01e-9, 0)], 0.7)              # a runt on div


def test_div_leads_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    div = square(time, [(1.0e-9, 1), (5.99e-9, 0)])
    leads = dtc.div_leads(time, div, LEVEL, [2.0e-9, 6.0e-9])
    assert leads == pytest.approx([1.0e-9, 10e-12], abs=0.5e-12)
    with pytest.raises(ValueError):
        dtc.div_leads(time, div, LEVEL, [0.5e-9])


def test_timing_run_holds_every_case():
    codes = dtc.timing_codes(180)
    assert codes[0] == 0 and codes.count(180) == 4 and codes.count(255) == 2 and codes.count(0) == 7
    changes = dtc.decisions(len(codes))
    for code in (180, 255, 0):
        after = {changes[cycle] for cycle in range(1, len(codes)) if codes[cycle] == code}
        assert after == {0, 1}                                      # pd_q rises and falls at each code


# DTC BENCH: SETTLE AFTER THE TOP CODE

def test_settle_difference_either_sign_and_order():
    held = 250e-12 + 8e-12 * np.arange(dtc.CODES)
    codes = dtc.settle_codes(180)
    assert codes.count(180) == len(dtc.SETTLE_CODES) and 0 in codes[2:]
    for first, second in ((0.3e-12, -0.6e-12), (-0.6e-12, 0.3e-12)):
        delay = held[codes].copy()
        delay[codes.index(32)] += first
        delay[codes.index(224)] += second
        delay[codes.index(180)] += 5e-12                          # the top code itself is not compared
        assert dtc.settle_difference(delay, codes, 180, held) == pytest.approx(0.6e-12)


def test_settle_after_code_255_compares_the_other_codes():
    held = 250e-12 + 8e-12 * np.arange(dtc.CODES)
    codes = dtc.settle_codes(255)
    assert codes[1::2] == [255] * (len(dtc.SETTLE_CODES) - 1) and 255 not in codes[2::2]
    delay = held[codes].copy()
    delay[codes.index(255)] -= 5e-12                          # code 255 after a late change is not judged
    delay[2] += 0.5e-12
    assert dtc.settle_difference(delay, codes, 255, held) == pytest.approx(0.5e-12)


def test_settle_difference_missing_or_garbled():
    held = 250e-12 + 8e-12 * np.arange(dtc.CODES)
    codes = dtc.settle_codes(180)
    with pytest.raises(ValueError):
        dtc.settle_difference(held[codes][:-1], codes, 180, held)
    gap = held.copy()
    gap[64] = np.nan
    with pytest.raises(ValueError):
        dtc.settle_difference(held[codes], codes, 180, gap)
    with pytest.raises(ValueError):
        dtc.settle_difference(held[[0, 32]], [0, 32], 180, held)  # nothing follows the top code


# DIVIDER BENCH: READ INSTANT, LATCH AND WORDS

def divider_wave(rises, closes, stop):
    time = np.arange(0, stop, 1e-12)
    div = square(time, [(rise, 1) for rise in rises] + [(rise + 1.4e-9, 0) for rise in rises])
    window = square(time, [(rise + 0.05e-9, 1) for rise in rises] + [(close, 0) for close in closes])
    return time, div, window


def test_read_instants_known_answer():
    rises = [0.2e-9, 4.6e-9, 9.0e-9]
    time, div, window = divider_wave(rises, [1.7e-9, 6.12e-9, 10.5e-9], 12e-9)
    assert mmd.read_instants(time, div, window, LEVEL, 0) == pytest.approx([1.5e-9, 1.52e-9], abs=0.5e-12)
    assert mmd.read_instants(time, div, window, LEVEL, 4.5e-9) == pytest.approx([1.52e-9], abs=0.5e-12)


def test_read_instants_skip_the_start_up():
    rises = [0.01e-9, 4.6e-9, 9.0e-9, 13.4e-9]
    time, div, window = divider_wave(rises, [0.28e-9, 6.12e-9, 10.5e-9, 14.9e-9], 16e-9)
    assert mmd.read_instants(time, div, window, LEVEL, 4.5e-9) == pytest.approx([1.52e-9, 1.5e-9], abs=0.5e-12)


def test_read_instants_missing_close_fails():
    rises = [0.2e-9, 4.6e-9, 9.0e-9]
    time, div, window = divider_wave(rises, [1.7e-9, 10.5e-9], 12e-9)
    with pytest.raises(ValueError):
        mmd.read_instants(time, div, window, LEVEL, 0)
    with pytest.raises(ValueError):
        mmd.read_instants(time[:100], div[:100], window[:100], LEVEL, 0)
    with pytest.raises(ValueError):
        mmd.read_instants(time, div, window, LEVEL, 8.9e-9)             # no whole cycle from start


def test_latch_delays_known_answer_and_skipped_edges():
    edges = [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9]
    time, clock, q = decision_wave(edges, [20e-12, 30e-12, 15e-12, 25e-12], [1, 1, 0, 1], 16e-9)
    assert mmd.latch_delays(time, clock, q, LEVEL) == pytest.approx([20e-12, 15e-12, 25e-12], abs=0.5e-12)


def test_latch_delays_too_few_or_garbled_fail():
    edges = [0.5e-9, 4.5e-9]
    time, clock, q = decision_wave(edges, [20e-12, 30e-12], [1, 1], 8e-9)
    with pytest.raises(ValueError):
        mmd.latch_delays(time, clock, q, LEVEL)
    q[1000] = np.nan
    with pytest.raises(ValueError):
        mmd.latch_delays(time, clock, q, LEVEL)


def test_word_errors_counts_wrong_missing_and_extra_cycles():
    start = 5e-9
    words = [16, 15, 16, 15]
    rises = start + PERIOD * np.cumsum([0, *words])
    assert mmd.word_errors(rises, start, words, PERIOD) == 0
    assert mmd.word_errors(np.append(rises[rises < start], rises), start, words, PERIOD) == 0
    short = rises.copy()
    short[2:] -= 9 * PERIOD                                          # a partial read: 6 for 15
    assert mmd.word_errors(short, start, words, PERIOD) == 1
    assert mmd.word_errors(rises[:-2], start, words, PERIOD) == 2
    assert mmd.word_errors(np.append(rises, rises[-1] + 16 * PERIOD), start, words, PERIOD) == 1


def test_read_check_arrives_at_the_guards():
    sequence = mmd.read_check(1.49e-9, 1.51e-9, PERIOD)
    assert [word for word, _ in sequence] == [15, 16, 15, 16]
    early = (1.49e-9 - mmd.SETUP_GUARD) / PERIOD
    late = (1.51e-9 + mmd.HOLD_GUARD) / PERIOD
    assert [arrival for _, arrival in sequence] == pytest.approx([early, late - 15, late - 16, early])
