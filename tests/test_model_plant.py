import copy
import json
from pathlib import Path

import numpy as np
import pytest

from rhifrac.model import plant as plant_module

CASE = Path(__file__).parent / "cases" / "model_plant.json"


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


def test_loads_the_case():
    plant = plant_module.load(CASE)
    assert plant.dtc_codes == 128
    assert plant.band_42 == 8
    assert plant.frequency(8, 100) == pytest.approx(4.2e9, rel=1e-5)
    assert plant.code_for(8, 4.2e9) == pytest.approx(100, abs=0.01)
    assert plant.band_for(4.2e9) == 8


def test_round_trip(tmp_path, data):
    plant = plant_module.from_dict(data)
    plant_module.dump(plant, tmp_path / "plant.json")
    again = plant_module.load(tmp_path / "plant.json")
    assert np.array_equal(again.dtc_delay_s, plant.dtc_delay_s)
    assert again.ring_noise.sources["dac"].tolist() == plant.ring_noise.sources["dac"].tolist()


def test_one_band_grid(data):
    data["bands"] = [8]
    data["frequency_hz"] = data["frequency_hz"][1:2]
    plant = plant_module.from_dict(data)
    assert plant.band_for(4.2e9) == 8
    data["bands"] = [8, 8]
    data["frequency_hz"] = data["frequency_hz"] * 2
    with pytest.raises(plant_module.PlantError):
        plant_module.from_dict(data)


def test_cycles_table_follows_the_grid(data):
    plant = plant_module.from_dict(data)
    table = plant.cycles_table()
    assert table[8, 100] == pytest.approx(4.2e9 / 250e6, rel=1e-5)
    assert np.all(np.isnan(table[0]))
    assert np.all(np.diff(table[8]) > 0)


def test_ring_noise_scales_with_the_output(data):
    plant = plant_module.from_dict(data)
    here = plant.ring_noise.at([1e6], 4.2e9)["ring"][0]
    doubled = plant.ring_noise.at([1e6], 8.4e9)["ring"][0]
    assert doubled == pytest.approx(4 * here)
    assert here == pytest.approx(2 * 10 ** (-103 / 10) * 1.1, rel=0.02)


@pytest.mark.parametrize("name", ["corner", "vdd", "frequency_hz", "k_dco_hz_per_lsb", "dtc_delay_s",
                                  "latch_offset_s", "latch_sense", "latch_delay_s", "div_high_cycles",
                                  "read_cycles", "ring_noise", "band_42"])
def test_missing_field(data, name):
    del data[name]
    with pytest.raises(plant_module.PlantError):
        plant_module.from_dict(data)


def test_missing_noise_source(data):
    del data["ring_noise"]["sources"]["header"]
    with pytest.raises(plant_module.PlantError):
        plant_module.from_dict(data)


@pytest.mark.parametrize("change", [
    lambda d: d.__setitem__("vdd", float("nan")),
    lambda d: d.__setitem__("k_dco_hz_per_lsb", float("inf")),
    lambda d: d["dtc_delay_s"].__setitem__(5, float("nan")),
    lambda d: d["ring_noise"]["sources"]["ring"].__setitem__(3, float("nan")),
    lambda d: d.__setitem__("read_cycles", "5.4"),
    lambda d: d.__setitem__("latch_sense", True),
    lambda d: d.__setitem__("latch_sense", 0),
    lambda d: d.__setitem__("frequency_hz", d["frequency_hz"][:2]),
    lambda d: d.__setitem__("dtc_delay_s", "garbled"),
    lambda d: d["frequency_hz"][1].__setitem__(2, "x"),
])
def test_garbled_field(data, change):
    change(data)
    with pytest.raises(plant_module.PlantError):
        plant_module.from_dict(data)


def test_non_monotonic_dtc(data):
    delay = data["dtc_delay_s"]
    delay[40], delay[41] = delay[41], delay[40]
    with pytest.raises(plant_module.PlantError, match="monotonic"):
        plant_module.from_dict(data)


def test_wrong_number_of_codes(data):
    shorter = copy.deepcopy(data)
    shorter["dtc_delay_s"] = data["dtc_delay_s"][:127]
    with pytest.raises(plant_module.PlantError, match="codes"):
        plant_module.from_dict(shorter)
    with pytest.raises(plant_module.PlantError, match="codes"):
        plant_module.from_dict(data, dtc_codes=256)


def test_negative_k_dco(data):
    data["k_dco_hz_per_lsb"] = -2.9e6
    with pytest.raises(plant_module.PlantError):
        plant_module.from_dict(data)


def test_frequency_falling_with_code(data):
    data["frequency_hz"][1] = data["frequency_hz"][1][::-1]
    with pytest.raises(plant_module.PlantError, match="K_dco"):
        plant_module.from_dict(data)


def test_garbled_file(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"corner": "tt", "vdd": 0.7,')
    with pytest.raises(plant_module.PlantError):
        plant_module.load(path)


@pytest.mark.parametrize("margin, fails", [(-1e-12, False), (1e-12, True)])
def test_code_zero_must_leave_the_dtc_its_precharge(data, margin, fails):
    latest = plant_module.REFERENCE_PERIOD - 0.7e-9 - data["latch_delay_s"]
    delay = np.array(data["dtc_delay_s"])
    data["dtc_delay_s"] = (delay * 0.1 + latest + margin - delay[0] * 0.1).tolist()
    if fails:
        with pytest.raises(plant_module.PlantError, match="precharge"):
            plant_module.from_dict(data)
    else:
        assert plant_module.from_dict(data).dtc_delay_s[0] == pytest.approx(latest + margin)
