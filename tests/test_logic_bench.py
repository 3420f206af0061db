import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import logic_cases  # noqa: E402
import logic_plant  # noqa: E402
import logic_plants  # noqa: E402
import logic_reset  # noqa: E402
from test_logic_plant import make, plant_data  # noqa: E402
from rhifrac.model import plant as plant_module  # noqa: E402


def record(case, checks=(), figures=None, error=None):
    return {"case": case, "checks": [{"name": name, "ok": ok, "detail": ""} for name, ok in checks],
            "figures": figures or {}, "error": error}


def write(path, records, end=True):
    lines = [json.dumps(item) for item in records] + ([json.dumps({"end": True})] if end else [])
    path.write_text("\n".join(lines) + "\n")
    return path


# RECORDS

def test_records_read_back(tmp_path):
    path = write(tmp_path / "cases.jsonl", [record("a", [("x", True)]), record("b", [("y", False)])])
    assert [item["case"] for item in logic.read_records(path)] == ["a", "b"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "no end", "no checks"])
def test_damaged_records_fail(tmp_path, damage):
    path = tmp_path / "cases.jsonl"
    if damage == "garbled":
        path.write_text('{"case": "a", "checks": [\n{"end": true}\n')
    elif damage == "no end":
        write(path, [record("a")], end=False)
    elif damage == "no checks":
        path.write_text(json.dumps({"case": "a", "figures": {}, "error": None}) + "\n" + '{"end": true}\n')
    with pytest.raises(logic.BenchError):
        logic.read_records(path)


def test_summary_counts_failed_checks_and_broken_cases():
    records = [record("a", [("x", True), ("y", False)]), record("b", [("z", False)]), record("c", error="crash")]
    figures, broken = logic.summary(records)
    assert figures["failures"] == 3
    assert broken == ["c"]


@pytest.mark.parametrize("order", [(1.5, 6.25), (6.25, 1.5)])
def test_summary_takes_the_worst_in_either_order(order):
    records = [record(f"case{index}", figures={"relock_us": value, "lor_flag_periods": 8 - value})
               for index, value in enumerate(order)]
    figures, _ = logic.summary(records)
    assert figures["relock_us"] == 6.25
    assert figures["lor_flag_periods"] == 6.5
    assert "monitor_error_ppm" not in figures


def test_missing_top_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    (tmp_path / "pml.sv").write_text("module pml; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.sources()


# CASE HELPERS

def test_frequency_word_of_the_range_ends():
    assert logic_cases.word(4.2e9) == 8808038
    assert logic_cases.word(3.6e9) == 7549748       # 14.4 rounded up into the range
    assert logic_cases.word(4.8e9) == 10066329
    assert logic_cases.hz(16 << 19) == 4.0e9


def test_signed_fields():
    assert logic_cases.signed(0xFFFFF, 20) == -1
    assert logic_cases.signed(0x7FFFF, 20) == 0x7FFFF
    assert logic_cases.signed(0x80, 8) == -128


def test_band_pair_is_adjacent_and_both_reach():
    plant = make()
    fast, slow = logic_cases.band_pair(plant, 4.2e9)
    assert abs(fast - slow) == 1
    assert plant.table[fast, 0] <= 4.2e9 <= plant.table[slow, 255]
    assert plant.table[fast, 128] > plant.table[slow, 128]


def test_true_gain_of_the_dtc():
    plant = make()
    step = 1.5e-9 / 255
    assert logic_cases.true_gain(plant, 4.0e9) == pytest.approx(1 / (step * 4.0e9))


def test_coldstart_channels_straddle_the_overlap():
    channels = logic_cases.coldstart_channels("tt_0v70_25c")
    assert len(channels) == logic_cases.COLDSTART_CHANNELS and channels == sorted(channels)
    plant = logic_plant.EdgePlant(logic_cases.plant_case("tt_0v70_25c"))
    fast, slow = logic_cases.band_pair(plant)
    low, high = plant.table[fast, 0], plant.table[slow, 255]
    frequencies = np.array([logic_cases.hz(fcw) for fcw in channels])
    assert np.count_nonzero(frequencies < low) >= 2 and np.count_nonzero(frequencies > high) >= 2
    assert np.count_nonzero((frequencies > low) & (frequencies < high)) >= 3


# RESET TEST

def test_unknown_fields_name_the_outputs():
    clean = "0" * 31
    assert logic_reset.unknown_fields(clean) == []
    code = list(clean)
    code[31 - 17 - 1] = "x"           # code bit 0 sits at vector bit 17
    assert logic_reset.unknown_fields("".join(code)) == ["code"]
    flags = "z" + clean[1:]
    assert logic_reset.unknown_fields(flags) == ["cal_fail"]


def test_first_change_sees_only_the_fields_named():
    plant = make()
    low, _ = logic_plant.SENSE_FIELDS["code"]
    band, _ = logic_plant.SENSE_FIELDS["band"]
    plant.history = [(10, 5 << low), (20, 6 << low), (30, (6 << low) | (3 << band))]
    assert logic_reset.first_change(plant, 10, ["band"]) == (30, ["band"])
    assert logic_reset.first_change(plant, 10, ["code", "band"]) == (20, ["code"])
    assert logic_reset.first_change(plant, 30, ["band"]) == (None, [])


# PLANT GENERATOR

def test_k_dco_of_a_straight_band():
    codes = [0, 128, 255]
    row = [4.0e9 + 2.5e6 * (code - 128) for code in codes]
    assert logic_plants.k_dco_at(codes, row, 4.05e9) == pytest.approx(2.5e6, rel=1e-6)


def test_band_nearest_mid_scale():
    data = plant_data()
    table = data["frequency_hz"]
    assert logic_plants.band_nearest_mid(data["codes"], table, 4.0e9) == 8
    assert logic_plants.band_nearest_mid(data["codes"], table, 4.0e9 * 0.94) == 9
    with pytest.raises(Exception):
        logic_plants.band_nearest_mid(data["codes"], table, 20e9)


@pytest.mark.parametrize("corner", logic_cases.CORNERS)
def test_committed_plants_hold_every_band(corner):
    data = json.loads((ROOT / "tests" / "cases" / f"logic_plant_{corner}.json").read_text())
    assert data["generated"].startswith("generated by benches/logic_plants.py")
    plant = plant_module.from_dict(data, noise=False)
    table = logic_plant.frequency_table(plant)
    assert table.shape == (16, 256) and np.all(np.isfinite(table))
    assert table.min() < 3.6e9 and table.max() > 4.8e9


def test_plant_dict_round_trip():
    plant = plant_module.from_dict(plant_data(), noise=False)
    again = plant_module.from_dict(json.loads(json.dumps(logic.plant_dict(plant))), noise=False)
    assert np.array_equal(again.frequency_hz, plant.frequency_hz)
    assert np.array_equal(again.dtc_delay_s, plant.dtc_delay_s)
    assert again.latch_sense == plant.latch_sense


def test_modulator_fault_applies_and_says_so(tmp_path):
    import shutil
    import subprocess
    patch = ROOT / "tests" / "faults" / "modulator_late.patch"
    assert patch.read_text().startswith("# Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, input=patch.read_bytes(), check=True)
    patched = (tmp_path / "rtl" / "pml.sv").read_text()
    assert "dtc_code(s_up, fine_up, m_before," in patched


def test_every_band_keeps_the_block_figures(monkeypatch):
    data = plant_data(sense=-1)
    rows = {band: row for band, row in enumerate(data["frequency_hz"])}
    monkeypatch.setattr(logic_plants.tuning, "frequency",
                        lambda corner, band, code: float(np.interp(code, [0, 128, 255], rows[band])))
    blocks = dict(data, bands=[8], frequency_hz=[rows[8]], ring_noise=None)
    plant = logic_plants.every_band(None, blocks)
    assert plant.bands.tolist() == list(range(16))
    assert plant.band_42 == 7           # 4.24 GHz at mid-code, the nearest to 4.2 GHz
    assert plant.latch_sense == -1
    assert np.array_equal(plant.dtc_delay_s, np.array(data["dtc_delay_s"]))
    assert plant.frequency(9, 128) == pytest.approx(4.0e9 * 0.94)


def test_missing_figure_fails_without_failed_checks():
    full = {"failures": 0, "unknown_outputs": 0, "lor_flag_periods": 5.0, "relock_us": 0.7,
            "monitor_error_ppm": 100.0}
    logic.unmeasured(full)
    with pytest.raises(logic.BenchError):
        logic.unmeasured({name: value for name, value in full.items() if name != "monitor_error_ppm"})
    with pytest.raises(logic.BenchError):
        logic.unmeasured({"unknown_outputs": 0})


def test_missing_figure_explained_by_failed_checks(capsys):
    logic.unmeasured({"failures": 88, "unknown_outputs": 0, "lor_flag_periods": 4.3, "relock_us": 4.5})
    assert "monitor_error_ppm" in capsys.readouterr().err
