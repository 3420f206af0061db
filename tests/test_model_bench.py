import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from rhifrac.model import plant as plant_module, sweeps  # noqa: E402
import model as bench  # noqa: E402

CASE = Path(__file__).parent / "cases" / "model_plant.json"


def eight_bit(plant):
    """The case's DTC stretched to 256 codes over 5.5 periods at 3.6 GHz, its INL kept in shape."""
    delay = plant.dtc_delay_s
    line = np.linspace(delay[0], delay[-1], delay.size)
    shape = np.interp(np.linspace(0, 1, 256), np.linspace(0, 1, delay.size), (delay - line) / (delay[-1] - delay[0]))
    span = 5.5 / 3.6e9
    return plant.replace(dtc_delay_s=delay[0] + span * (np.linspace(0, 1, 256) + shape))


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
        bench.main()
    return run


def test_swapped_latch_reports_a_failing_jitter_without_the_long_runs(bench_on, capsys):
    bench_on(eight_bit(plant_module.load(CASE)).replace(latch_sense=-1))
    output = capsys.readouterr()
    found = figures(output.out)
    assert found["lock_slips"] > 500
    assert found["jitter_ps"] > 5
    assert "cpu_minutes" in found
    assert "not run" in output.err
    assert "spur_dbc" not in found


def test_a_locked_loop_goes_on_to_the_long_runs(bench_on):
    with pytest.raises(AssertionError, match="long run"):
        bench_on(eight_bit(plant_module.load(CASE)))
