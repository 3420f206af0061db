# The operating point of the analog top does not converge

With all blocks in one netlist, ngspice's operating point fell back to gmin and source stepping, reported
singular inner nodes of the large MOS capacitors of the band, and at some band and code failed with
"Transient op failed, timestep too small". The dynamic nodes of the divider and prescaler have no DC path
while their clock is static, so the solution is not unique.

Fix: runs of the whole top skip the operating point (uic). A separate operating point of the bias and
the DAC alone gives the voltage of the 20 kHz bias filter, which is set as an initial condition together
with vdd and a kick that pulls one ring stage apart. Every other node starts at 0 V and settles within
the first reference period. vdd must be in the initial conditions, because the filter capacitor hangs
from vdd and would otherwise start with the whole supply step across it.
