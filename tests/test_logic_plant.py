import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_plant  # noqa: E402
from logic_plant import DIV, FS, MON_CLK, PD_Q, REF_CLK, REF_DIRECT, REFERENCE_FS, SENSE_FIELDS  # noqa: E402
from rhifrac.model import plant as plant_module  # noqa: E402

CODES = [0, 128, 255]


def plant_data(mid_hz=4.0e9, step_hz=2.5e6, dtc_s=(100e-12, 1.6e-9), sense=1):
    """Sixteen bands, each linear in code, band 8 at mid_hz at code 128, higher bands slower."""
    rows = []
    for band in range(16):
        centre = mid_hz * (1 - 0.06 * (band - 8))
        rows.append([centre + step_hz * (code - 128) for code in CODES])
    return {"corner": "tt_0v70_25c", "vdd": 0.7, "temp": 25, "bands": list(range(16)), "codes": CODES,
            "frequency_hz": rows, "band_42": 8, "k_dco_hz_per_lsb": step_hz,
            "dtc_delay_s": np.linspace(*dtc_s, 256).tolist(), "latch_offset_s": 1e-12, "latch_sense": sense,
            "latch_delay_s": 30e-12, "div_high_cycles": 5.0, "read_cycles": 5.4}


def make(sense=1, **options):
    plant = plant_module.from_dict(plant_data(sense=sense), noise=False)
    return logic_plant.EdgePlant(plant, bias_settle_s=options.pop("bias_settle_s", 0.0), trace=True, **options)


class FixedLogic:
    """Outputs that never move, as a stand-in for the RTL."""

    def __init__(self, ratio=16, dtc=0, code=128, band=8, gate_en=1, bias_en=1, bias_fast=1):
        self.values = {"ratio": ratio, "dtc": dtc, "code": code, "band": band, "gate_en": gate_en,
                       "bias_en": bias_en, "bias_fast": bias_fast}

    def sense(self, drive, now):
        word = 0
        for name, value in self.values.items():
            low, _ = SENSE_FIELDS[name]
            word |= value << low
        return word


def run(plant, logic, stop_s):
    """The wake loop of the bench with a Python stand-in; returns the edges of every driven bit."""
    stop = int(round(stop_s / FS))
    sense = logic.sense(0, 0)
    plant.start(0)
    plant.plan(0)
    edges = {bit: ([], []) for bit in range(6)}
    drive = 0
    while plant.next < stop:
        now = plant.next
        new = plant.wake(now, sense)
        for bit in range(6):
            before, after = drive >> bit & 1, new >> bit & 1
            if before != after:
                edges[bit][after].append(now)
        drive = new
        sense = logic.sense(drive, now)
        if plant.readonly:
            plant.settle(now, sense)
    return {bit: (np.array(falls), np.array(rises)) for bit, (falls, rises) in edges.items()}


def rises(edges, bit):
    return edges[bit][1] * FS


# DIVIDER

def test_fixed_code_gives_div_edges_at_the_ratio_period():
    plant = make()
    edges = run(plant, FixedLogic(ratio=16), 200e-9)
    div = rises(edges, DIV)
    assert div.size > 40
    assert np.diff(div) == pytest.approx(16 / 4.0e9, abs=2e-15)


def test_div_period_follows_ratio_and_code():
    plant = make()
    edges = run(plant, FixedLogic(ratio=21, code=168), 200e-9)
    frequency = 4.0e9 + 2.5e6 * 40
    assert np.diff(rises(edges, DIV)) == pytest.approx(21 / frequency, abs=2e-15)


def test_higher_band_is_slower():
    plant = make()
    edges = run(plant, FixedLogic(band=9), 100e-9)
    assert np.diff(rises(edges, DIV)) == pytest.approx(16 / (4.0e9 * 0.94), abs=2e-15)


def test_ratio_outside_the_divider_is_counted():
    plant = make()
    run(plant, FixedLogic(ratio=3), 40e-9)
    assert plant.ratio_errors > 0


def test_k_dco_scale_turns_about_mid_code():
    plant = make(k_dco_scale=1.1)
    assert plant.table[8, 128] == pytest.approx(4.0e9)
    assert plant.table[8, 168] - plant.table[8, 128] == pytest.approx(1.1 * 40 * 2.5e6)


def test_plant_without_every_band_is_refused():
    data = plant_data()
    data["bands"] = data["bands"][:8]
    data["frequency_hz"] = data["frequency_hz"][:8]
    data["band_42"] = 7
    with pytest.raises(plant_module.PlantError):
        logic_plant.EdgePlant(plant_module.from_dict(data, noise=False))


# DTC AND LATCH

@pytest.mark.parametrize("dtc", [0, 90, 200])
def test_dtc_delay_moves_ref_clk(dtc):
    plant = make()
    edges = run(plant, FixedLogic(dtc=dtc), 100e-9)
    direct, clock = rises(edges, REF_DIRECT), rises(edges, REF_CLK)
    assert np.diff(direct) == pytest.approx(4e-9, abs=1e-18)
    expected = 100e-12 + dtc * (1.5e-9 / 255)
    assert clock[:direct.size] - direct[:clock.size] == pytest.approx(expected, abs=2e-15)


def test_pd_q_is_one_when_div_leads_and_flips_with_the_sense():
    # At 4.0 GHz and ratio 16 div rises on each reference edge, 100 ps ahead of ref_clk at code 0.
    early = make()
    edges = run(early, FixedLogic(dtc=0), 60e-9)
    assert [edge.decision for edge in early.trace[2:]] == [1] * len(early.trace[2:])
    assert rises(edges, PD_Q)[0] == pytest.approx(rises(edges, REF_CLK)[0] + 30e-12, abs=2e-15)
    assert all(edge.latch_input == pytest.approx(0.4, abs=1e-6) for edge in early.trace[2:])

    swapped = make(sense=-1)
    run(swapped, FixedLogic(dtc=0), 60e-9)
    assert [edge.decision for edge in swapped.trace[2:]] == [0] * len(swapped.trace[2:])


def test_pd_q_is_zero_when_div_lags():
    # Slower by 16 codes, div slips later every period and the latch reads it late.
    plant = make()
    run(plant, FixedLogic(code=112), 60e-9)
    late = [edge for edge in plant.trace if edge.latch_input < 0]
    assert late and all(edge.decision == 0 for edge in late if edge.latch_input > -10)


def test_stuck_latch_holds_pd_q():
    plant = make(stuck=1)
    run(plant, FixedLogic(code=112), 60e-9)
    assert {edge.decision for edge in plant.trace} == {1}


# PRESCALER AND REFERENCE

def test_mon_clk_is_the_output_over_sixteen_and_stops_with_the_gate():
    plant = make()
    edges = run(plant, FixedLogic(), 100e-9)
    assert np.diff(rises(edges, MON_CLK)) == pytest.approx(16 / 4.0e9, abs=2e-15)
    closed = make()
    edges = run(closed, FixedLogic(gate_en=0), 100e-9)
    assert rises(edges, MON_CLK).size == 0


def test_outage_stops_both_references_and_not_div():
    plant = make()
    plant.outage(40e-9, 40e-9)
    edges = run(plant, FixedLogic(), 120e-9)
    direct = rises(edges, REF_DIRECT)
    assert not np.any((direct >= 40e-9 - 1e-15) & (direct < 80e-9 - 1e-15))
    assert np.any(direct > 80e-9)
    div = rises(edges, DIV)
    assert np.count_nonzero((div > 40e-9 + 1e-12) & (div < 80e-9 - 1e-12)) == 9


def test_ring_stops_without_bias_and_ramps_with_it():
    stopped = make()
    edges = run(stopped, FixedLogic(bias_en=0), 100e-9)
    assert rises(edges, DIV).size == 0
    ramping = make(bias_settle_s=200e-9)
    edges = run(ramping, FixedLogic(), 600e-9)
    periods = np.diff(rises(edges, DIV))
    assert periods[0] > 1.5 * 4e-9
    assert periods[-1] == pytest.approx(4e-9, rel=1e-3)
    slow = make(bias_settle_s=200e-9)
    edges = run(slow, FixedLogic(bias_fast=0), 600e-9)
    assert np.diff(rises(edges, DIV))[-1] > 2 * 4e-9


def test_drift_scales_the_frequency():
    plant = make(drift=lambda time: 1.05)
    edges = run(plant, FixedLogic(), 100e-9)
    assert np.diff(rises(edges, DIV))[-5:] == pytest.approx(16 / 4.2e9, abs=2e-15)


def test_mean_frequency_from_the_phase_log():
    plant = make()
    plant.log_phases()
    run(plant, FixedLogic(code=140), 100e-9)
    assert plant.mean_frequency(5, 20) == pytest.approx(4.0e9 + 12 * 2.5e6, rel=1e-9)
    with pytest.raises(ValueError):
        plant.mean_frequency(5, 5000)


def test_truncated_plant_file_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"corner": "tt_0v70_25c", "bands": [')
    with pytest.raises(plant_module.PlantError):
        logic_plant.load(path)
