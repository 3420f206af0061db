#!/usr/bin/env python3
import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

TOP = "logic_harness"
HARNESS = BENCHES / "logic_harness.sv"
SEED = 1
RESET_CASES = ("reset_from_unknown", "reset_from_one", "reset_reference_still", "reset_gate_order")
FIGURES = ("failures", "unknown_outputs", "lor_flag_periods", "relock_us", "monitor_error_ppm", "coldstart_us")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


RTL = ROOT / "rtl"


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not any(path.name == "rhifrac_logic.sv" for path in found):
        raise BenchError("rtl/rhifrac_logic.sv is missing, so there is no top to test")
    return found + [HARNESS]


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# SIMULATIONS

def runner_for(simulator, folder):
    """The harness built in simulator."""
    from cocotb_tools import runner as runners
    runners.MAX_PARALLEL_BUILD_JOBS = 1
    runner = runners.get_runner(simulator)
    arguments = {"verilator": ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style"], "icarus": []}[simulator]
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / f"build_{simulator}",
                     build_args=arguments, timescale=("1ns", "1fs"), always=True,
                     log_file=folder / f"build_{simulator}.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the {simulator} build failed ({error}); see {folder / f'build_{simulator}.log'}") from None
    return runner


def simulate(simulator, module, folder, environment, runner=None, name=None):
    """Runs one cocotb module on the harness, built first unless a runner is given; returns its records."""
    runner = runner or runner_for(simulator, folder)
    build = folder / f"build_{simulator}"
    module_name = name or module
    records = folder / f"{module_name}.jsonl"
    records.unlink(missing_ok=True)
    environment = {"LOGIC_RECORDS": str(records), "PYTHONPATH": os.pathsep.join([str(BENCHES), str(ROOT)]),
                   **environment}
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder, seed=SEED,
                    extra_env=environment, results_xml=str(folder / f"{module_name}.xml"),
                    log_file=folder / f"{module_name}.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the {simulator} run of {module_name} failed ({error}); "
                         f"see {folder / f'{module_name}.log'}") from None
    return read_records(records)


def read_records(path):
    """Case records written by the cocotb module, one JSON object a line, closed by an end record."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written, so the simulation did not run")
    records, ended = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path.name}:{number} is not a record") from None
        if record.get("end"):
            ended = True
            continue
        for key in ("case", "checks", "figures", "error"):
            if key not in record:
                raise BenchError(f"{path.name}:{number} has no {key}")
        records.append(record)
    if not ended:
        raise BenchError(f"{path.name} has no end record, so the simulation stopped early")
    return records


# FIGURES

def worst(records, name, pick=max):
    values = [record["figures"][name] for record in records if name in record["figures"]]
    return pick(values) if values else None


def summary(records):
    """The bench's figures from the case records; a case that could not run is an error."""
    broken = [record["case"] for record in records if record["error"]]
    failures = sum(not check["ok"] for record in records for check in record["checks"])
    figures = {"failures": failures + len(broken)}
    for name in FIGURES[1:]:
        value = worst(records, name)
        if value is not None:
            figures[name] = value
    return figures, broken


def print_records(records):
    for record in records:
        failed = sum(not check["ok"] for check in record["checks"]) + (1 if record["error"] else 0)
        print(f"case_{record['case']}_failed = {failed}")
        for check in record["checks"]:
            if not check["ok"]:
                print(f"note: {record['case']}: {check['name']} failed: {check['detail']}", file=sys.stderr)
        if record["error"]:
            print(f"note: {record['case']}: could not run: {record['error']}", file=sys.stderr)


def plant_dict(plant):
    """A plant without its ring noise as the JSON that the cases read."""
    return {"corner": plant.corner, "vdd": plant.vdd, "temp": plant.temp, "bands": plant.bands.tolist(),
            "codes": plant.codes.tolist(), "frequency_hz": plant.frequency_hz.tolist(), "band_42": plant.band_42,
            "k_dco_hz_per_lsb": plant.k_dco_hz_per_lsb, "dtc_delay_s": plant.dtc_delay_s.tolist(),
            "latch_offset_s": plant.latch_offset_s, "latch_sense": plant.latch_sense,
            "latch_delay_s": plant.latch_delay_s, "div_high_cycles": plant.div_high_cycles,
            "read_cycles": plant.read_cycles}


def coldstart_us(plant, bias_settle_s, folder):
    """Reset release to the lock flag at 4.2 GHz, the RTL's start-up around a plant with every band."""
    folder = Path(folder) / "coldstart"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "coldstart_plant.json"
    path.write_text(json.dumps(plant_dict(plant), indent=1))
    records = simulate("verilator", "logic_cases", folder,
                       {"LOGIC_CASES": "coldstart_model", "LOGIC_PLANT": str(path),
                        "LOGIC_BIAS_SETTLE_S": repr(float(bias_settle_s))})
    record = records[0] if records else None
    if record is None or record["error"] or "coldstart_us" not in record["figures"]:
        raise BenchError(f"the cold start did not lock: {record and (record['error'] or record['checks'])}")
    return record["figures"]["coldstart_us"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", help="comma-separated cases, all when left out")
    parser.add_argument("--rtl", type=Path, help="folder of the logic's sources, rtl/ when left out")
    arguments = parser.parse_args()
    global RTL
    RTL = arguments.rtl or RTL
    started = cpu_seconds()
    folder = work_folder()
    environment = {"LOGIC_CASES": arguments.cases} if arguments.cases and arguments.cases != "reset" else {}

    records = []
    if arguments.cases != "reset":
        records += simulate("verilator", "logic_cases", folder, environment)
    if not arguments.cases or arguments.cases == "reset":
        icarus = runner_for("icarus", folder)
        for case in RESET_CASES:
            records += simulate("icarus", "logic_reset", folder, {"LOGIC_RESET_CASE": case}, icarus, case)
    figures, broken = summary(records)
    print_records(records)
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.4g}" if isinstance(figures[name], float) else f"{name} = {figures[name]}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")
    if broken:
        raise BenchError(f"cases that could not run: {', '.join(broken)}")
    if not arguments.cases:
        unmeasured(figures)


def unmeasured(figures):
    """A figure that no case gave is a bench fault, unless failed checks explain it.

    With failed checks the failures row already fails, and the missing figure's own row fails
    as not measured, so the bench still ends normally and signoff reads the count.
    """
    missing = [name for name in ("unknown_outputs", "lor_flag_periods", "relock_us", "monitor_error_ppm")
               if name not in figures]
    if not missing:
        return
    if figures.get("failures", 0) > 0:
        print(f"note: no case gave {', '.join(missing)}, with {figures['failures']} failed checks", file=sys.stderr)
        return
    raise BenchError(f"no case gave {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
