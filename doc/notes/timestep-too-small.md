# "Timestep too small" in the analog top

Transient runs of the whole analog top stopped with "Timestep too small" and a time step of about
6e-24 s, a few hundred picoseconds after the first reference edge. The node named in the message moved
from run to run (ref_in, clk_outp, a DAC select line), and the time of the failure moved with any
change of options. The same blocks ran cleanly on their own.

We cut the circuit down until it failed in the smallest form. The reference buffer with its DTC bank,
clocking the StrongARM latch with a full-swing high input, failed on its own at a 4 ps maximum step.
Without the DTC's switched capacitors it ran. The whole top without the DTC bank still failed, later, so
the bank is not the only cause.

Options tried at a 4 to 5 ps maximum step, none of which helped: rshunt, gmin, itl4 up to 500,
abstol, vntol, pivrel, a looser reltol, gear integration, xmu of 0.1 to 0.4, KLU and Sparse, and a
100 fF pad capacitance on ref_in. A reltol of 1e-4 ran but took five times as long. A maximum step of
3 ps or less ran every case we tried.

Fix: every transient of the whole top uses a 2 ps maximum step, which is the rate measured in the note
on the loop's run time. Block benches keep their own steps at 1 or 2 ps.

At the slow corner every run of the top with the co-simulated logic ends with "timestep too small" on
the stop time itself, named at a node of the logic's output bridges, and ngspice exits 1. The last point
is already stored. The runner passes over exactly that case (the failure at the stop time, exit code 1),
and still checks that the saved data reach the stop time. A failure at any earlier time still fails the
run.

The repaired top (8-bit DTC, resistor ring feed, buffered latch) stopped once more at the fast corner in
the whole run at commit a28b7a7: the loop bench's transistor run ended at 31.7 ns with "timestep too
small" at a 2 ps longest step, so none of its transistor figures were printed there. The bench now makes
a stopped run once more at a 1 ps longest step, which costs about twice the CPU of that run at ff only.
That retry has not been seen to run yet; if it stops too, the transistor rows at ff fail as not measured.

The 1 ps rerun did not decide the slow corner's case in the whole run at commit ddab670. There the
transistor run reached its stop time, but the deck gave that time to six digits (1.38649e-07 s) while
the bench checked the data against the unrounded 1.3864941e-07 s, so the run read as one that stopped
half a picosecond early and no transistor figure was printed. Every bench now writes its .tran line
through one formatter that prints the stop time in full, and the runner refuses a deck whose stop time
differs from the one it is asked to check before it starts ngspice. The 1 ps rerun is now made only
after a log that names a step too small.

At the fast corner the whole top stopped again at 31.7 ns in the next whole run, at a 2 ps longest step
and at 1.9 ps, just after div rose while ref_clk was high, and ran past that point at 1.5 ps (runs of
the transistor deck cut at 34 ns, in a scratch folder). The divider bench had met the same limit with
the buffered latch as its load. The transistor run therefore uses a 1.5 ps longest step at every
corner, which costs about a third more CPU at tt and ss than 2 ps and less at ff than a stopped run
with its rerun. It runs beside the two settling runs, since it needs nothing from them, so the loop
bench takes about as long as its transistor run.

The cause was found later. The schematics carry no junction areas (note "Junction areas"), so the clocked
latch's drain and tail nodes have almost no capacitance, and ngspice fails to converge there when div
rises while the latch's clock is high. At the fast corner this happens at a 2 ps longest step. Cut decks
of the divider bench at ff ran at 2 ps with 1 fF on those nodes, with junction areas on every device, or
with the latch's clock held low, and a cut deck of the top at ff ran at 2 to 3 ps with junction areas. The areas are not in the design yet, because they move
several blocks' figures at the slow corner. Until then the divider bench and the model bench's divider
runs take their longest step from one table in rhifrac/sim.py: 2 ps at tt and ss, 1.5 ps at ff. A run
that stops with a step too small is made once more at 1.5 ps (1 ps at ff). At 2 ps the divider bench took
10.3 to 10.5 CPU minutes at tt and ss in runs of the bench alone, and 10.4 to 11.0 in the whole run at
commit 33dce6e, against 11 to 15 at 1.5 ps, with the same figures to the third decimal but for the least
high time at ss (5.002 cycles, 5.003 before).

The loop bench's runs of the top stay at 1.5 ps at every corner, with the same retry at 1 ps. At 2 ps the typical corner's transistor
run needed 21% fewer time points (76106) but took 24.9 CPU minutes, against 22 to 26 at 1.5 ps in the
whole runs, because each point took more iterations.
