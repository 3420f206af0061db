# CPU time of the benches

The figures below are from the whole run of `.ci/run` at commit fe00b5d in a clean clone on this
machine's 8 cores. The loop, model and logic benches count the CPU of their own simulations and print it
as cpu_minutes. The other benches are single-threaded, so their time from start to end in the run folder
stands for their CPU time. With eight jobs on eight cores that overstates it a little.

| Bench | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Whole run | Source |
|---|---|---|---|---|---|
| tuning, wire 1 and wire 2 | 2.4 + 2.1 | 2.4 + 1.9 | 2.6 + 2.2 | 13.6 | run folder times |
| mmd, with the ratio word's hold and setup | 5.9 | 5.5 | 7.3 | 18.7 | run folder times |
| loop | 14.6 | 12.7 | 18.3 | 45.6 | cpu_minutes |
| of which the transistor run | 12.7 | 11.0 | 16.3 | 40.0 | the bench's summary |
| dtc, with the timing rows and start_step_ps | 4.8 | 5.3 | 5.7 | 15.8 | run folder times |
| latch | 1.2 | 1.1 | 1.4 | 3.7 | run folder times |
| model | 7.7 | 7.2 | 7.9 | 22.8 | cpu_minutes |
| gate, wire 1 and wire 2 | 2.6 + 2.5 | 2.4 + 2.5 | 3.0 + 3.2 | 16.2 | run folder times |
| logic (no corners) | | | | 1.4 | cpu_minutes |
| planted faults, two | | | | about 2 | 98 s for both |
| set-up, co-simulation build and unit tests | | | | about 3 | |

That run took 22.0 minutes and 142 CPU minutes (user and system time of all its processes, from
`/usr/bin/time`), against the budget of 60 minutes and 280 CPU minutes. The benches it shares with the
whole run at commit 2f5d735 took 51 to 63% of their time there, and 78% for the latch at ff (the
transistor run at tt 12.7 CPU minutes against 23.7), so this machine ran 1.6 to 2 times as fast as in
that run, which took 37.8 minutes and 218 CPU minutes. At that run's speed the gate bench would take
about 30 CPU minutes. The whole runs at 65b2549 and 7a08be1 took 277 and 288 CPU minutes. The loop bench at ff still sets the
wall time.

The gate bench makes 14 runs of 5 ns a corner and wire load: bands 11 and 6, each with the gate nominal
and in six mismatch draws, every run with the ring, divider, output buffer and prescaler on transistors.

## What was added

| Change | CPU |
|---|---|
| The transistor run logs 34 cycles after the load for the slope of φ, against 25, and the rising-edge logic loads on rising edge 10 | 30 to 42 CPU minutes a corner against 24 to 31 |
| The model bench's cold start: the bias's settling run, every band at its end codes (each band of 4.2 GHz's grid reused), the RTL's start in Verilator | 2.9 to 4.0 CPU minutes a corner |
| The spur sweep over 100 channels from 1 word on both sides of every base across the integer range, in the acquisition gear and in fine-step tracking, 2^20 cycles recorded | 5.0 to 5.4 CPU minutes a corner, against about 2 for 30 channels in three gears at 2^19 |
| The logic bench, Verilator and Icarus | 2.8 CPU minutes in one run |
| The timing runs of the DTC and divider benches | about 1 to 1.5 CPU minutes a bench a corner |

The model bench first measured every band at three codes and ran the spur sweep's tracking lanes in both
step sizes: 20.9 and 22.4 CPU minutes at ff and ss. Two codes a band, whose straight line lies about 0.5%
from the measured mid-code at tt and gives the same cold start on the typical logic plant (7.01 µs), and
the tracking lanes in fine steps only, which the logic runs, brought it to 16.7 to 17.7.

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
| The loop bench through the whole logic top, set up on a burst of pclk before the reference, with the DTC at the realigning core's code and S loaded on rising edge 1, so the transistor run leads by 3 periods instead of 12 (note "The whole logic top in the loop bench") | transistor runs of 24.7, 22.2 and 30.0 CPU minutes at tt, ss and ff against 32.6, 30.1 and 42.2, and the bench 27.7, 25.4 and 33.9 against 36.2, 33.5 and 46.2 (cpu_minutes, one corner at a time at commit 41fc070, every row met) |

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

The three transistor runs take 40 of the 142 CPU minutes of the run at fe00b5d. The model and loop
benches still measure the same blocks again, because benches share no results. The power and prescaler
benches, the gate bench's shortest pulse and the logic flow are not built yet, and the plan budgets about
5 CPU minutes a corner for each new bench.
