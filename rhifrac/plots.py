"""Plots for the datasheet, drawn from a loop bench's run folder."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rhifrac import measure  # noqa: E402

REFERENCE_PERIOD = 4e-9


def lock_transient(folder, output):
    folder = Path(folder)
    summary = json.loads((folder / "loop_summary.json").read_text())
    edges = np.load(folder / "settling_edges.npy")
    integrator = measure.read_cycle_log(folder / "settling_cycles.log", ("integrator",))["integrator"]
    target = summary["settling_settings"]["fcw"] / 2**19 / REFERENCE_PERIOD
    if edges.size < 100 or integrator.size < 16:
        raise ValueError(f"{folder}: too little data for a lock transient")

    phase = np.arange(edges.size) - (edges - edges[0]) * target
    judged = edges >= edges[-1] - 1e-6
    phase -= phase[judged].mean()
    # The log starts at the load, so its rows are placed back from the end of the run.
    cycles = edges[-1] - np.arange(integrator.size, 0, -1) * REFERENCE_PERIOD

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.plot(cycles * 1e6, integrator, color="tab:blue", linewidth=0.8)
    top.set_ylabel("PI integrator (DAC codes)")
    top.grid(alpha=0.3)
    bottom.plot(edges[::8] * 1e6, phase[::8], color="tab:red", linewidth=0.6)
    bottom.axvspan(edges[judged][0] * 1e6, edges[-1] * 1e6, color="0.9", zorder=0)
    bottom.set_ylabel("output phase (cycles)")
    bottom.set_xlabel("time (µs)")
    bottom.grid(alpha=0.3)
    error = measure.frequency_error_ppm(edges[judged], target)
    span = measure.phase_span_cycles(edges[judged], target)
    figure.suptitle(f"Lock at {target / 1e9:.1f} GHz, {summary['corner']}, settling run on fitted stand-ins: "
                    f"{error:+.0f} ppm, span {span:.2f} cycles", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m rhifrac.plots RUN_FOLDER OUTPUT.png")
    lock_transient(sys.argv[1], sys.argv[2])
