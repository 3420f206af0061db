import subprocess

import numpy as np
import pytest

from rhifrac import sim

RC = """* rc step
V1 in 0 PULSE(0 1 1n 10p 10p 1 2)
R1 in out 1k
C1 out 0 1p
.tran 10p {stop}
"""


def test_rc_step_has_its_time_constant(tmp_path):
    values = sim.run(RC.format(stop="6n"), tmp_path / "rc.sp", 6e-9, ["v(out)"])
    time, out = values["time"], values["v(out)"]
    crossing = np.interp(1 - np.exp(-1), out[time > 1e-9], time[time > 1e-9])
    assert crossing - 1.005e-9 == pytest.approx(1e-9, rel=0.03)


def test_run_short_of_its_stop_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "deck_stop", lambda deck: 6e-9)
    with pytest.raises(sim.SimulationError, match="stopped at"):
        sim.run(RC.format(stop="3n"), tmp_path / "rc.sp", 6e-9, ["v(out)"])


def test_deck_rounded_short_of_the_stop_time_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="deck stops at"):
        sim.run(RC.format(stop="1.38649e-07"), tmp_path / "rc.sp", 1.3864951e-7, ["v(out)"])


@pytest.mark.parametrize("text, value", [("6n", 6e-9), ("1.38649e-07", 1.38649e-7), ("2MEG", 2e6), ("1.5ns", 1.5e-9),
                                         ("3", 3.0), (".5u", 0.5e-6), ("7m", 7e-3)])
def test_spice_numbers(text, value):
    assert sim.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("deck", [".tran 1p\n", "* none\n", ".tran 1p 2n\n.tran 1p 3n\n", ".tran 1p 2x-9\n"])
def test_garbled_tran_lines_fail(deck):
    with pytest.raises(sim.SimulationError):
        sim.deck_stop(deck)


def test_deck_error_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run(RC.format(stop="6n") + "Xmissing out 0 nosuchcell\n", tmp_path / "bad.sp", 6e-9, ["v(out)"])


def test_missing_vector_fails(tmp_path):
    with pytest.raises((sim.SimulationError, ValueError)):
        sim.run(RC.format(stop="6n"), tmp_path / "rc.sp", 6e-9, ["v(nowhere)"])


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sim.SimulationError, match="not run by signoff"):
        sim.corner()


def test_corner_reads_environment(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = {"HEADER": header, "NETLIST": netlist, "DIR": tmp_path, "CORNER": "ss_0v665_105c",
                   "PROCESS": "ss", "VDD": "0.665", "TEMP": "105", "RSCALE": "1.2", "CSCALE": "1.2", "WIRE": "2"}
    for name, value in environment.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    corner = sim.corner()
    assert (corner.vdd, corner.temp, corner.rscale, corner.wire) == (0.665, 105, 1.2, 2)
    assert f'.include "{netlist}"' in corner.includes()


def test_failure_at_the_stop_time_only_passes(tmp_path, monkeypatch):
    log = ("doAnalyses: TRAN:  Timestep too small; time = {at}, timestep = 1.25e-24: trouble with node \"x\"\n"
           "run simulation(s) aborted\nError: incomplete or empty netlist\n")
    def fake(at):
        def run(*arguments, **options):
            (tmp_path / "rc.dat").write_text(" time v(out)\n 0 0\n 6e-09 1\n")
            return subprocess.CompletedProcess(arguments, 1, stdout=log.format(at=at), stderr="")
        return run

    monkeypatch.setattr(sim.subprocess, "run", fake("6e-09"))
    assert sim.run("* rc\n.tran 1p 6n\n", tmp_path / "rc.sp", 6e-9, ["v(out)"])["time"][-1] == 6e-9
    monkeypatch.setattr(sim.subprocess, "run", fake("5e-09"))
    with pytest.raises(sim.SimulationError, match="exited 1"):
        sim.run("* rc\n.tran 1p 6n\n", tmp_path / "rc.sp", 6e-9, ["v(out)"])


def test_repeated_times_keep_the_last_point(tmp_path, monkeypatch):
    def run(*arguments, **options):
        (tmp_path / "rc.dat").write_text(" time v(out)\n 0 0\n 1e-09 0.2\n 1e-09 0.3\n 6e-09 1\n")
        return subprocess.CompletedProcess(arguments, 0, stdout="", stderr="")

    monkeypatch.setattr(sim.subprocess, "run", run)
    values = sim.run("* rc\n.tran 1p 6n\n", tmp_path / "rc.sp", 6e-9, ["v(out)"])
    assert list(values["time"]) == [0, 1e-9, 6e-9]
    assert list(values["v(out)"]) == [0, 0.3, 1]


@pytest.mark.parametrize("stop", [1.38649413302e-07, 1.37060957375e-07, 5e-9, 2.0000000000000004e-06])
def test_tran_line_reads_back_its_stop_time(stop):
    assert sim.deck_stop(sim.tran(1e-12, stop, 2e-12, uic=True)) == stop
    assert sim.deck_stop(sim.tran(np.float64(1e-12), np.float64(stop))) == stop


def corner_of(process, tmp_path):
    return sim.Corner(name=f"{process}_corner", process=process, vdd=0.7, temp=25, rscale=1, cscale=1, wire=1,
                      seed=0, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def test_fast_corner_takes_the_shorter_step_and_each_retry_is_shorter(tmp_path):
    typical, fast = sim.longest_steps(corner_of("tt", tmp_path)), sim.longest_steps(corner_of("ff", tmp_path))
    assert fast[0] < typical[0]
    assert typical[1] < typical[0] and fast[1] < fast[0]


@pytest.mark.parametrize("process", ["", "nokit", "TT"])
def test_unknown_process_has_no_step(process, tmp_path):
    with pytest.raises(sim.SimulationError, match="no longest step"):
        sim.longest_steps(corner_of(process, tmp_path))


def test_stopped_on_step_reads_the_log(tmp_path):
    deck = tmp_path / "run.sp"
    assert not sim.stopped_on_step(deck)
    deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.17e-08\n")
    assert sim.stopped_on_step(deck)
    deck.with_suffix(".log").write_text("Error: no such vector v(div)\n")
    assert not sim.stopped_on_step(deck)


def fake_runs(monkeypatch, outcomes):
    """sim.run replaced by one that fails with a log line or returns, outcome by outcome."""
    steps = []

    def run(deck, path, stop, vectors, minutes=60):
        steps.append(float(deck.split()[-1]))
        log = outcomes[len(steps) - 1]
        if log is None:
            return {"time": np.array([0.0, stop])}
        path.with_suffix(".log").write_text(log)
        raise sim.SimulationError(log)

    monkeypatch.setattr(sim, "run", run)
    return steps


def test_run_stepped_retries_once_at_the_second_step_after_a_step_too_small(tmp_path, monkeypatch):
    steps = fake_runs(monkeypatch, ["Timestep too small; time = 3.17e-08", None])
    sim.run_stepped(lambda step: f"* deck\n{step}", tmp_path / "run.sp", 1e-9, [], (2e-12, 1.5e-12))
    assert steps == [2e-12, 1.5e-12]


def test_run_stepped_passes_other_failures_on_without_retry(tmp_path, monkeypatch):
    steps = fake_runs(monkeypatch, ["Error: no such vector v(div)", None])
    with pytest.raises(sim.SimulationError, match="no such vector"):
        sim.run_stepped(lambda step: f"* deck\n{step}", tmp_path / "run.sp", 1e-9, [], (2e-12, 1.5e-12))
    assert steps == [2e-12]


def test_run_stepped_fails_when_the_retry_stops_too(tmp_path, monkeypatch):
    steps = fake_runs(monkeypatch, ["Timestep too small; time = 3.17e-08"] * 2)
    with pytest.raises(sim.SimulationError, match="Timestep too small"):
        sim.run_stepped(lambda step: f"* deck\n{step}", tmp_path / "run.sp", 1e-9, [], (2e-12, 1.5e-12))
    assert steps == [2e-12, 1.5e-12]
