# The whole loop on transistors is too slow for CI

The closed-loop row asks for 1 µs of settling and 1 µs judged at 4.2 GHz, which is about 8400 oscillator
cycles. At about 50 steps a cycle that is at least 420,000 time points for a netlist of about 270
BSIM-CMG devices, and ngspice evaluates every device at every Newton iteration whether it switches or not.

Measured on this machine, one ngspice thread, typical corner, first-cut blocks:

| Run | Simulated | Max step | CPU | Scaled to 2 µs |
|---|---|---|---|---|
| whole analog top, open loop | 8 ns | 4.5 ps | 13.3 s (transient only) | about 55 min |
| whole analog top with the logic co-simulated | 44 ns | 2 ps | 223 s | about 2.8 h |

The 4.5 ps run is only a rate: at that step the top stops with "timestep too small" (see the note on
that failure), and 2 ps is the step that runs reliably. The slow corner is not faster, because the
oscillator runs at 4.2 GHz at every corner and the step is set by its period.

Both are over the 30 minutes a corner that the specification allows, so the loop bench uses the
specification's two runs at every corner:
- the settling run, 2 µs of the logic around stand-ins of the oscillator, divider and latch, with the
  oscillator's frequency and gain and the DTC's step fitted from transistor runs at that corner;
- ten reference cycles on transistors alone with the logic co-simulated, started at the lock code with
  the divider aligned, which show the right divider count, the right latch decisions and a correction of
  the right sign.

In CI the loop bench, with its fitting runs, takes 7.7 to 8.5 CPU minutes a corner. The whole 2 µs run
on transistors stays open on the pending list.
