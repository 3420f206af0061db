# Latch bench stopped at the fast corner

At a 2 ps maximum step, the latch bench's divider run stopped with "timestep too small" at the fast
corner, 8 ns into the run, at the input of the oscillator clock's driver. Its offset sweep, which has no
divider, stopped the same way 2 ns into the run at the input of the latch clock's driver. The note on
"timestep too small" in the analog top found a step of 3 ps or less enough in every case it tried, and
these two cases are exceptions.

Fix: the divider run took a 1.5 ps step and the sweep a 1 ps step. Both then reached their stop times
at all three corners. The bench took about 3 minutes of CPU a corner on a busy machine (3 min 19 s at each
corner in the runs behind the latch kickback note), of which the divider run was about half and the sweep
about a third.

The steps were later made cheaper. The sweep now runs with a 5 ps ceiling and the reference buffer's
tolerances (chgtol = 1e-17, trtol = 1), which keep the steps short through every edge, and it reaches its
stop at all three corners. The divider run takes its step from the table of the divider decks in
`rhifrac/sim.py` (2 ps at tt and ss, 1.5 ps at ff, one retry at a shorter step). In single-corner runs of
the latch bench the decisions and the delay were unchanged to 0.05 ps and the kickback moved by under
0.25 mV (1.78 to 1.75 mV at tt, 1.21 to 0.99 mV at ss), and the bench took 2.1 CPU minutes at tt and
2.3 at ff.
