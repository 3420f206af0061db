import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rhifrac import sim  # noqa: E402

REFERENCE_PERIOD = 4e-9

# Nodes held only by leakage (an off capacitor of the DTC, a dynamic node of a
# single-phase divider) stopped the operating point of the prescaler at the
# fast, cold corner. 10 Gohm from every node to ground draws at most 74 pA.
OPTIONS = ".option method=trap rshunt=1e10"

# Steps of the reference buffer's runs. With a 40 ps ceiling and these tolerances the DTC's
# delays hold to 0.17 ps against a 20 ps ceiling, which held to 0.09 ps against a 0.5 ps
# ceiling with tighter tolerances. The tight charge tolerance keeps the steps short through
# fast edges, where longer steps fail Newton and ngspice then stops with "timestep too small".
LONGEST_STEP = 40e-12
STEP_OPTIONS = ".option chgtol=1e-17 trtol=1"

# Reference pad: 50 ohm source with 100 ps edges, first rising edge at 0.2 ns.
# A reference input pad with its ESD diodes presents about 0.3 to 0.5 pF. We
# take 0.5 pF, because the slower edge at ref_in is the harder case for the
# input inverter of the reference buffer.
PAD = """Vpad pad 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
Rpad pad ref_in 50
Cpad ref_in 0 500f"""


def stop_time(cycles):
    return float(f"{cycles * REFERENCE_PERIOD + 0.5e-9:.6g}")


def rising_after(edges, start, stop, what):
    found = edges[(edges > start) & (edges < stop)]
    if found.size == 0:
        raise sim.SimulationError(f"no {what} edge between {start:.4g} s and {stop:.4g} s")
    return found[0]


def run_bench(name, bench):
    """Run one bench at the corner that signoff sets, exiting non-zero on any failure."""
    try:
        bench(sim.corner())
    except (sim.SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
