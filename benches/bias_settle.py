#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rhifrac import sim  # noqa: E402

ENABLE_AT = 50e-9
STOP = 1.0e-6
STEP = 0.5e-9
TOLERANCE = 0.01          # of the final gate drive, vdd - v(ibias)
FLAT = 0.5e-3             # V, the most that ibias may still move over FLAT_SPAN at the end
FLAT_SPAN = 200e-9


def deck(corner):
    """The bias enabled with fast held, loaded by the DAC as the analog top connects it."""
    return "\n".join([
        "* bias settling from enable, fast held",
        corner.includes(),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        f"Ven en 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 20e-12:.6g} {{vdd}})",
        "Vfast fast 0 {vdd}",
        "xbias en fast ibias vdd vss bias",
        "xdac vss vss vss vss vss vss vss vss ibias vring vdd vss dac",
        "Vring vring 0 {0.7*vdd}",
        "Cw_ibias ibias vss {0.15f*wire}",
        ".option method=trap",
        sim.tran(STEP / 10, STOP, STEP),
        ".end",
    ])


def settling_time(time, ibias, vdd, start=ENABLE_AT):
    """Time from start until ibias stays within TOLERANCE of its final gate drive.

    The final value is the mean of the last 20 ns, and the run must end flat.
    """
    time, ibias = np.asarray(time, float), np.asarray(ibias, float)
    if time.ndim != 1 or time.shape != ibias.shape or time.size < 10 or np.any(np.diff(time) <= 0):
        raise ValueError("need one rising time axis and one ibias value a time point")
    if not np.all(np.isfinite(ibias)):
        raise ValueError("ibias holds NaN or inf")
    end = time[-1]
    final = float(np.mean(ibias[time >= end - 20e-9]))
    tail = ibias[time >= end - FLAT_SPAN]
    if np.ptp(tail) > FLAT:
        raise ValueError(f"ibias still moves {np.ptp(tail) * 1e3:.2f} mV over the last {FLAT_SPAN * 1e9:.0f} ns")
    drive = vdd - final
    if drive <= 0:
        raise ValueError(f"ibias ends at {final:.3f} V, no gate drive below vdd = {vdd:.3f} V")
    outside = np.flatnonzero((time >= start) & (np.abs(ibias - final) > TOLERANCE * drive))
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1]] - start)


def bias_settle_s(corner):
    """Bias settling time at the corner, from a transistor run."""
    values = sim.run(deck(corner), corner.folder / "bias_settle.sp", STOP, ["v(ibias)"])
    return settling_time(values["time"], values["v(ibias)"], corner.vdd)


def main():
    corner = sim.corner()
    settle = bias_settle_s(corner)
    print(f"bias_settle_ns = {settle * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"bias_settle: {error}", file=sys.stderr)
        sys.exit(1)
