# CPU time of the benches

The figures below are from the whole run of `.ci/run` at commit 81cf149 in a clean clone on this
machine's 8 cores, with nothing else running. The loop and model benches count the CPU of their own
simulations and print it as cpu_minutes. The other benches are single-threaded, so their time from start
to end in the run folder stands for their CPU time, with eight jobs sharing the eight cores.

| Bench | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Whole run | Source |
|---|---|---|---|---|---|
| tuning, wire 1 and wire 2 | 5.8 + 5.4 | 5.6 + 5.4 | 6.3 + 6.3 | 34.7 | run folder times |
| mmd | 12.2 | 10.9 | 11.5 | 34.6 | run folder times |
| loop | 28.9 | 26.5 | 32.7 | 88.1 | cpu_minutes |
| dtc | 7.7 | 7.2 | 8.8 | 23.8 | run folder times |
| latch | 2.7 | 2.1 | 2.5 | 7.2 | run folder times |
| model | 9.9 | 10.2 | 10.2 | 30.3 | cpu_minutes |
| planted fault (model bench up to its lock check) | 5.2 | 4.8 | 5.2 | 15.2 | cpu_minutes |
| set-up, co-simulation build and unit tests | | | | about 3 | |

The whole `.ci/run` took 44.5 minutes and 234 CPU minutes (user and system time of all its processes,
from `/usr/bin/time`). A second whole run at commit f8873cc, which differs only in documents, printed the
same figures and took 51.3 minutes and 256 CPU minutes. The same transistor deck at ff took 27 CPU minutes
in the first and 34 in the second, so the machine's speed alone moves the totals by about a tenth. Both
are over the budget of 200 CPU minutes, which keeps a run on a 2-core machine near 100 minutes against
its limit of 120. On 2 cores these runs would take 117 to 128 minutes.

The loop bench is the largest item. Its transistor run of 33 reference periods with the logic
co-simulated takes 21 to 26 CPU minutes a corner at a 1.5 ps longest step. At 2 ps it took a quarter
less at tt and ss, but stopped at ff with a step too small and had to be run again (note "Timestep too
small in the analog top"), which made the fast corner's bench the longest job and the run over 45
minutes. The divider bench is held to the same 1.5 ps for the same reason, at every frequency.

Cuts made for this run: the DTC sweep meets every code once and holds only a spread of codes (18 to 8
CPU minutes a corner, note on the DTC design), and the divider bench no longer probes the read instant,
which the model bench does, and starts its sweeps after a shorter start-up run.

Tried and not taken: a tighter reltol (5e-4) let the divider and the top run at 2 ps past the fast
corner's failure in a cut deck, but the divider bench at ff then stopped in its 3.0 GHz sweep. Gear
integration also ran the cut deck, but the kit notes ask for trap. The next cuts to try are the
numerical cause of the fast corner's failure (it comes when div rises while the latch's clock is high),
which would let the loop, divider and latch benches run at 2 ps or more, and a shorter start for the
transistor run, whose first 7 reference periods pass before the logic loads.
