# CPU time of the benches

CPU minutes a corner (user and system time of the bench and its simulations, one ngspice thread a run),
as measured by the benches themselves or by the helpers' runs on this machine while other runs shared
its 8 cores. CI runs the three corners of every bench, the tuning bench also at doubled wire loads, and
the planted fault's jitter row at every corner.

| Bench | CPU a corner (min) | Source |
|---|---|---|
| tuning (wire 1 and wire 2 together) | 10.0 to 11.5 | tuning runs of the ring feed's repair |
| mmd | about 6 | mmd runs at each corner, 1.5 ps step |
| loop | 14 to 16, more at ff when the transistor run is made again at 1 ps | the bench's cpu_minutes |
| dtc | 17.5 to 19 | the DTC bench's own count of its children's CPU |
| latch | about 3 | latch runs on the divider's own output |
| model | 11.2 to 11.5 | the bench's cpu_minutes (block runs 4.4, ring noise 2.3, spur sweep 2.7) |
| planted fault (model bench up to its lock check) | about 5 | the swapped-latch run |

The whole run is therefore about 200 CPU minutes, at the budget. The DTC sweep of 256 codes at a 1 ps
step is the largest single item, and the next change to cut is there.
