# CPU time of the benches

The figures below are from the whole run of `.ci/run` at commit 33dce6e in a clean clone on this
machine's 8 cores, with nothing else running. The loop and model benches count the CPU of their own
simulations and print it as cpu_minutes. The other benches are single-threaded, so their time from start
to end in the run folder stands for their CPU time, with eight jobs sharing the eight cores.

| Bench | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Whole run | Source |
|---|---|---|---|---|---|
| tuning, wire 1 and wire 2 | 4.5 + 4.5 | 4.6 + 4.8 | 4.8 + 5.0 | 28.2 | run folder times |
| mmd | 11.0 | 10.4 | 13.1 | 34.5 | run folder times |
| loop | 29.7 | 27.1 | 36.7 | 93.5 | cpu_minutes |
| of which the transistor run | 24.6 | 21.7 | 30.3 | 76.6 | cpu_minutes |
| dtc | 8.4 | 7.7 | 9.4 | 25.5 | run folder times |
| latch | 2.9 | 3.0 | 2.9 | 8.8 | run folder times |
| model | 10.7 | 11.0 | 12.2 | 33.9 | cpu_minutes |
| planted fault (model bench up to its lock check) | | | | about 13 | 4.5 minutes a corner |
| set-up, co-simulation build and unit tests | | | | about 3 | |

The whole `.ci/run` took 46.3 minutes and 237 CPU minutes (user and system time of all its processes,
from `/usr/bin/time`). Both are over the budget of 45 minutes and 200 CPU minutes. Earlier whole runs of
nearly the same work took 234 CPU minutes (commit 81cf149), 256 (f8873cc) and 285 (a8f4fbb), so the
machine's speed alone moves the total by a tenth or more. The last whole run, at commit 5784d56 (the same
benches with one retry helper in rhifrac/sim.py), printed the same figures and took 47.9 minutes and 231
CPU minutes, with `make loop` running in a second clone beside it.

The loop bench is the largest item, and its transistor run sets the length of the whole run. That run
covers 32.6 reference periods of the analog top with the logic co-simulated, about 90000 to 103000 time
points at 14 to 18 ms each, and it needs nothing from the bench's settling runs, so it runs beside them.
The fast corner's loop bench cannot start before the first tuning job ends, about 4.5 minutes in, and ends
about 32 minutes later. The planted fault then runs the model bench at the three corners, 4.5 minutes.

## What was tried

| Change | Result | Taken |
|---|---|---|
| Divider decks at a 2 ps longest step at tt and ss, 1.5 ps at ff (table in rhifrac/sim.py) | divider bench 10.4 to 11.0 CPU minutes at tt and ss against 11 to 15 at 1.5 ps, same figures but the least high time at ss (5.002 cycles, 5.003 before) | yes |
| The transistor run's stop one period earlier (load on the eighth fall, 25 cycles logged) | 3% off each transistor run | yes |
| The top at 2 ps at tt | 21% fewer time points but 24.9 CPU minutes, against 22 to 26 at 1.5 ps, since each point took more iterations | no |
| The top at ff with xmu = 0.3 at 2 ps, cut at 34 ns | ran past the point where 2 ps stops, 3% less CPU than 1.5 ps | no |
| The top at ff with KLU | slower than Sparse | no |
| The top at ff with abstol 1e-10 and vntol 1e-5 | no change in CPU | no |
| Junction areas on every device (note "Junction areas") | cure the fast corner's stop, but the top took more CPU a point | not yet in the design |
| The DTC sweep at trtol = 2 | settle figure at ss moved from 0.148 to 0.194 ps, no clear saving | no |
| The loop and model benches' block runs beside each other in threads | the planted fault ran in 2.9 minutes instead of 4.5, but the extra threads slowed the tuning jobs and the transistor runs beside them, and the whole run took 51 minutes and 285 CPU minutes | no |

## What is left

The three transistor runs alone take about 77 CPU minutes, the model and loop benches measure the same
blocks again (benches share no results), and the wire 2 tuning runs repeat the whole range. Cuts still
open: the FCW 19.2 settling run (about 1.5 CPU minutes a corner) could move to a make target, the wire 2
tuning jobs could skip the runs that feed no wire 2 row (8 of 40), and the model's logic step could be made
faster in Python. None of these reaches 200 CPU minutes on its own.
