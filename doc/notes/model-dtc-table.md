# DTC table of the model

The model needs the delay of all 256 DTC codes at each corner. A sweep of every code on the 8-bit
reference buffer is too slow for the model bench, so the bench measures 17 codes and builds the table
from them. The table is checked once against a sweep of all 256 codes at the typical corner.

## Method

The ramp of the reference buffer falls through its tail resistor into a bank of binary switched
capacitors, so each bit adds a share of delay. The delay grows slower than the sum of the shares,
and the plain sum of the eight one-bit steps over code 0 is 27 ps long at code 255 at the typical
corner (three LSBs). The bench therefore models the delay as

    t(code) = t(0) + x - beta x^2,   x = sum of the shares of the code's bits

where the share of each bit is solved from its own step and beta is fitted on code 255 and six check
codes (37, 90, 127, 128, 181, 222). The table must be monotonic, and the worst miss at the top and check
codes is printed as dtc_fit_ps.

Every code is measured in the reference period right after its change at the logic's instant
(out_direct's fall plus the bridge delay), as the loop meets it, in one run of 16 periods:
code 0 twice, the eight one-bit codes, code 255 and the check codes. Code 0 and code 255 are first run
held, for a straight-line table that feeds the lock check before the DTC run. Both runs use the DTC
bench's deck and time step (a 40 ps ceiling with tight charge tolerance).

## Check against the full sweep

At tt_0v70_25c all 256 codes were run once each in a seeded random order, each just after its change
(schematic, 257 periods). Against that sweep:

| Table | Worst error | rms error |
|---|---|---|
| sum of the one-bit steps | 26.8 ps (code 255) | 10.9 ps |
| one-bit shares with the fitted compression | 4.7 ps | 1.7 ps |

The sweep spans 2235 ps (LSB 8.77 ps), with an endpoint INL of 8.3 ps, and is monotonic. The fitted
table stays monotonic, but it misses the code-to-code INL under a few ps. The 127 to 128 step is
8.41 ps in the sweep, and the one-bit steps of bits 0 to 6 add up to 3.4 ps more than bit 7's own step.

## Cost

The full one-visit sweep took more than 7 CPU minutes, with eight other ngspice runs sharing the
machine. The 16-period run costs about a sixteenth of that, and the model bench prints cpu_dtc_minutes
for it at each corner.
