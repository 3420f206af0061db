# Logic bridges straight on block inputs stalled the slow corner

In the loop bench at the slow corner, ngspice stopped with "timestep too small" at a node of the logic's
output bridges, 10 ns into the run. The bridges are ideal sources with 20 ps edges, and each drove the
gate of a block's input inverter directly.

Fix: each bridge drives its block input through 2 kohm, about the output resistance of a small logic
cell, in the co-simulation wrapper. The run then reached its stop time at the slow corner, and the
ratio word still arrives within a few picoseconds.
