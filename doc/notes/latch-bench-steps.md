# Latch bench stopped at the fast corner

At a 2 ps maximum step, the latch bench's divider run stopped with "timestep too small" at the fast
corner, 8 ns into the run, at the input of the oscillator clock's driver. Its offset sweep, which has no
divider, stopped the same way 2 ns into the run at the input of the latch clock's driver. The note on
"timestep too small" in the analog top found a step of 3 ps or less enough in every case it tried, and
these two cases are exceptions.

Fix: the divider run takes a 1.5 ps step and the sweep a 1 ps step. Both then reached their stop times
at all three corners. The bench takes about 3 minutes of CPU a corner on a busy machine (3 min 19 s at each
corner in the runs behind the latch kickback note), of which the divider run is about half and the sweep
about a third.
