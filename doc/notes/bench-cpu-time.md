# CPU time of the benches

The figures below are from the whole run of `.ci/run` at commit 216ec95 in a clean clone on this
machine's 8 cores. The loop and model benches count the CPU of their own simulations and print it as
cpu_minutes. The other benches are single-threaded, so their time from start to end in the run folder
stands for their CPU time. With eight jobs and the loop benches' second threads on eight cores that
overstates it a little.

| Bench | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Whole run | Source |
|---|---|---|---|---|---|
| tuning, wire 1 and wire 2 | 5.8 + 4.8 | 5.5 + 4.7 | 6.2 + 5.5 | 32.5 | run folder times |
| mmd | 11.2 | 11.5 | 14.9 | 37.6 | run folder times |
| loop | 30.7 | 27.4 | 35.6 | 93.7 | cpu_minutes |
| of which the transistor run | 26.6 | 23.5 | 31.1 | 81.2 | cpu_minutes |
| dtc | 9.6 | 8.7 | 10.3 | 28.6 | run folder times |
| latch | 2.9 | 2.2 | 2.7 | 7.8 | run folder times |
| model | 10.6 | 10.2 | 10.9 | 31.7 | cpu_minutes |
| planted fault (model bench up to its first lock check) | | | | about 6 | 2 minutes for the three corners |
| set-up, co-simulation build and unit tests | | | | about 4 | |

That run took 43.5 minutes and 232 CPU minutes (user and system time of all its processes, from
`/usr/bin/time`), against the budget of 45 minutes and 200 CPU minutes. The wall time is met and the CPU
time is not.

The machine's load moves the CPU figure more than any single cut. The same work took 41.0 minutes and
198 CPU minutes at commit 0ed7d4e, which differs only in the model's Python, and 41.7 minutes and 222
CPU minutes at commit 216ec95 in an earlier run. A profiling job ran beside the first two runs and, for
part of the time, beside the last one. The transistor runs, whose work is the same in every run, took
72 CPU minutes in the first run and 81 in the last, and the tuning jobs 4.0 to 5.0 minutes against 4.7
to 6.2. The run at commit 5784d56, before these cuts, took 231 CPU minutes with `make loop` beside it.

The loop bench's transistor run sets the length of the whole run. That run covers 32.6 reference periods
of the analog top with the logic co-simulated, about 90000 to 103000 time points, and runs beside the
bench's settling run. The fast corner's loop bench starts when the first tuning job ends, 4 to 5 minutes
in, and ends about 35 minutes later. The planted fault then runs the model bench at the three corners up
to its first lock check, 1 to 2 minutes.

## What was cut

| Change | Result |
|---|---|
| Tuning runs stop at 4.2 ns, five periods of the slowest band after the 2 ns settle, instead of 5 ns | 16% off every tuning run of the tuning, loop, model and ring-noise runs; at tt the lowest frequency moved from 2.5870 to 2.5871 GHz and K_dco at 4.2 GHz from 2.4541 to 2.4567 MHz a code |
| The wire 2 tuning jobs end after the range and overlap | 8 of 40 runs left out; only those rows are judged at wire 2 |
| The settling run from FCW 19.2 became `make loop-top` | about 1.3 CPU minutes a corner out of the loop bench; it has no row |
| DTC runs of the DTC and model benches at a 40 ps ceiling instead of 20 ps | 14% fewer time points; delays within 0.17 ps (note "DTC design") |
| The loop bench's reference-buffer run with the DTC bench's steps instead of a fixed 1 ps step | 8 to 10 times fewer time points; the DTC step at tt moved from 8.7663 to 8.7665 ps |
| Latch runs of the model and loop benches and the latch bench's offset sweep at a 5 ps ceiling with the tight charge tolerance, instead of a fixed 1 ps step | 2.7 times faster; threshold within 0.1 ps, the same decisions and delays |
| The latch bench's divider run takes the divider decks' step (2 ps at tt and ss) | kickback within 0.25 mV (note "Latch bench stopped at the fast corner") |
| The divider bench's start-up runs cover 24 cycles instead of 32 | the first edge comes after 14 to 18 |
| The model bench's first lock check runs before the divider runs, on the divider's design timing | the planted fault took 59 to 121 s instead of 224 s |
| The model's loop and the logic's mirror in fewer array operations, with a one-lane mirror in plain integers for the floor and lock runs | the same figures bit for bit; the Python part of the model bench fell from about 3.1 to 1.6 CPU minutes a corner in runs on the last whole run's plants |
| The unit tests run beside the sign-off | about 2 minutes of wall time |

## What was tried and not taken

| Change | Result |
|---|---|
| The divider bench's sweeps at a 3 ps ceiling at tt and ss | 25% less CPU, but the least high time at tt moved from 5.0035 to 5.0023 cycles, too near its limit of 5 |
| The divider bench's sweeps with the tight charge tolerance | 70% more CPU at 2 ps |
| Gear integration for the top (a 25 ns cut of the tt transistor run) | 11% more time points and 18% more CPU than trapezoidal |
| The DTC sweep at an 80 ps ceiling | 6% fewer time points than at 40 ps |
| An earlier load in the transistor run, by the start phase | the model of the logic loads on the seventh or eighth fall from any start phase, because the DTC code jumps by about two cycles when the core leaves reset and the PML takes two to three edges to walk back |
| The top at 2 ps at tt | 21% fewer time points but 24.9 CPU minutes, against 22 to 26 at 1.5 ps, since each point took more iterations |
| The top at ff with xmu = 0.3 at 2 ps, cut at 34 ns | ran past the point where 2 ps stops, 3% less CPU than 1.5 ps |
| The top at ff with KLU | slower than Sparse |
| The top at ff with abstol 1e-10 and vntol 1e-5 | no change in CPU |
| Junction areas on every device (note "Junction areas") | cure the fast corner's stop, but the top took more CPU a point |
| The DTC sweep at trtol = 2 | settle figure at ss moved from 0.148 to 0.194 ps, no clear saving |
| The loop and model benches' block runs beside each other in threads | the extra threads slowed the tuning jobs and the transistor runs beside them, and that whole run took 51 minutes and 285 CPU minutes |

## What is left

The three transistor runs take 72 to 81 CPU minutes, and nothing tried makes them cheaper without a
change to the logic's start from reset. The model and loop benches still measure the same blocks again,
because benches share no results. The last whole runs put the total at 198 to 232 CPU minutes for the
same work, so the budget of 200 is met only on a quiet machine. Two later, smaller speed-ups of the
model's loop were not merged, because no whole run covers them.
