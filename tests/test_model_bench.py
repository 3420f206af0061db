import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from rhifrac.model import plant as plant_module, sweeps  # noqa: E402
import model as bench  # noqa: E402
from conftest import eight_bit  # noqa: E402

CASE = Path(__file__).parent / "cases" / "model_plant.json"


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.fixture
def bench_on(monkeypatch, tmp_path):
    """The bench around a given plant, its block runs and long runs replaced."""
    def run(plant):
        corner = types.SimpleNamespace(name="tt_0v70_25c", folder=tmp_path)
        monkeypatch.setattr(bench.sim, "corner", lambda: corner)

        def block_runs(corner, clock):
            clock.lap("blocks")
            return plant, sweeps.lock_check(plant), None
        monkeypatch.setattr(bench, "block_runs", block_runs)

        def long_run(*args, **kwargs):
            raise AssertionError("a long run started")
        for name in ("floor_run", "jitter_sweep", "spur_sweep"):
            monkeypatch.setattr(bench.sweeps, name, long_run)
        monkeypatch.setattr(bench.bias_settle, "bias_settle_s", long_run)
        monkeypatch.setattr(bench.logic_plants, "every_band", long_run)
        bench.main()
    return run


@pytest.mark.parametrize("fault", [{"latch_sense": -1}, {"div_high_cycles": 2.0}])
def test_a_loop_that_cannot_lock_prints_no_jitter_and_fails(bench_on, capsys, fault):
    bench_on(eight_bit(plant_module.load(CASE)).replace(**fault))
    output = capsys.readouterr()
    found = figures(output.out)
    assert "does not lock" in output.err
    assert found["model_locked"] == 0
    assert "lock_error_ppm" in found and "cpu_minutes" in found
    assert not any(name.startswith(("jitter", "spur", "coldstart")) for name in found)


def test_a_locked_loop_says_so(bench_on, capsys):
    with pytest.raises(AssertionError, match="long run"):
        bench_on(eight_bit(plant_module.load(CASE)))
    assert figures(capsys.readouterr().out)["model_locked"] == 1


def test_swapped_latch_shows_its_slips(bench_on, capsys):
    bench_on(eight_bit(plant_module.load(CASE)).replace(latch_sense=-1))
    assert figures(capsys.readouterr().out)["lock_slips"] > 500


def test_a_locked_loop_goes_on_to_the_long_runs(bench_on):
    with pytest.raises(AssertionError, match="long run"):
        bench_on(eight_bit(plant_module.load(CASE)))


# DTC TABLE

@pytest.fixture
def dtc_runs(monkeypatch):
    """The DTC runs replaced by a table of delays, one a code."""
    import dtc
    import model_blocks

    def install(delays):
        seen = {}

        def changing_run(corner, codes, change, name):
            seen["codes"] = codes
            return {"time": None, "v(ref_in)": None, "v(ref_clk)": None}
        monkeypatch.setattr(dtc, "changing_run", changing_run)
        monkeypatch.setattr(dtc, "edge_delays", lambda *args: np.array([delays[code] for code in seen["codes"]]))
        return model_blocks.dtc_table(types.SimpleNamespace(vdd=0.7), (0.0, 0.0, 0.0))
    return install


def compressed(beta, start=80e-12, lsb=9e-12):
    summed = lsb * np.arange(256) * (1 + 0.01 * np.sin(np.arange(256)))
    return start + summed - beta * summed**2


def test_dtc_table_follows_a_compressed_ramp(dtc_runs):
    # On exactly binary shares the fit has a known answer, and the plain sum of steps misses by far.
    shares = 9e-12 * 2.0 ** np.arange(8)
    beta = 0.02 / 2.3e-9
    chosen = (np.arange(256)[:, None] >> np.arange(8)) & 1
    summed = chosen @ shares
    truth = 80e-12 + summed - beta * summed**2
    table, miss = dtc_runs(truth)
    assert np.max(np.abs(table - truth)) < 0.01e-12
    assert miss < 0.01e-12
    steps = truth[1 << np.arange(8)] - truth[0]
    assert np.max(np.abs(80e-12 + chosen @ steps - truth)) > 20e-12


def test_dtc_table_reports_its_miss(dtc_runs):
    truth = compressed(0.02 / 2.3e-9)
    truth[222] += 5e-12
    _, miss = dtc_runs(truth)
    assert miss > 2e-12


def test_dtc_bit_without_delay_fails(dtc_runs):
    truth = compressed(0.0)
    truth[4] = truth[0]
    with pytest.raises(bench.sim.SimulationError):
        dtc_runs(truth)


# DIVIDER READ

def test_read_probe_sorts_whole_and_partial_reads():
    import model_blocks
    assert model_blocks.took_new_word(12, 16, 12, "probe")
    assert not model_blocks.took_new_word(16, 16, 12, "probe")
    assert not model_blocks.took_new_word(6, 16, 12, "probe")
    assert model_blocks.took_new_word(16, 12, 16, "probe")


@pytest.mark.parametrize("length", [0, 1, 40])
def test_read_probe_outside_the_range_fails(length):
    import model_blocks
    with pytest.raises(bench.sim.SimulationError, match="outside"):
        model_blocks.took_new_word(length, 16, 12, "probe")


# BANDS FOR THE SWEEP
