# Latch kickback on div

The latch's 12-fin input pair sat directly on div. When the clock rises, the tail pulls the pair's
drains down and the gate capacitance couples that step into div, and the divider's output pulled up
through a single fin. The loop's ten transistor cycles showed div dipping by 260 to 290 mV at every
reference edge while div was high. The latch bench's divider run of the first cut (first-cut latch and
divider, schematic) gives the same picture:

| Corner | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| worst dip of div, first cut (mV) | 269 | 234 | 283 |
| worst kickback, buffered latch (mV) | 1.8 | 1.2 | 2.6 |

Fix: a buffer of two inverters inside the latch block drives the input pair, and only its 1-fin input
hangs on div. The pair now kicks the buffer's 3-fin output, which holds. The ports are unchanged. The
lower row is from `signoff sim signoff/rhifrac.toml latch` at each corner (schematic), worst of the dip
while div is high and the rise while div is low, at clock edges from 1 to 4 cycles into the high phase and
across the low phase.

## Decisions near the div edge

The buffer's delay lies in div's path, so the latch now takes div a few picoseconds before its clock
crossing. The bench's offset sweep places a div edge at 2 ps steps around the clock edge, after a decision
of each sign, for both 3-sigma offsets. The switching offset is the div crossing minus the clock crossing
where the decision flips (negative when div moves first), schematic, same runs:

| Latch offset, div edge, previous decision | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| +3 sigma, rising, after 0 | −7.0 | −9.0 | −5.0 |
| +3 sigma, rising, after 1 | −3.0 | −5.0 | −3.0 |
| +3 sigma, falling, after 0 | −5.0 | −7.0 | −3.0 |
| +3 sigma, falling, after 1 | −7.0 | −9.0 | −5.0 |
| −3 sigma, rising, after 0 | −10.9 | −14.8 | −8.8 |
| −3 sigma, rising, after 1 | −8.9 | −12.9 | −6.9 |
| −3 sigma, falling, after 0 | −3.0 | −5.0 | −3.0 |
| −3 sigma, falling, after 1 | −5.0 | −7.0 | −5.0 |

Every sweep steps cleanly from one decision to the other, so there is no dead band at this resolution.
The latch leans toward its previous decision by 2 to 4 ps (latch_hysteresis_ps: 3.95, 3.96 and 2.02 ps).
The first-cut latch did far worse behind a divider-like driver with a 1-fin pull-up. In a run of the same
sweep at 5 ps steps at the typical corner, the −3 sigma latch read a rising div as high only if it had
risen 15 to 20 ps before the clock after a 1, and not even 60 ps before the clock after a 0.

At the slow corner one sweep point (falling div, 6 ps before the clock, after a 0) did not settle within
the clock's high time. The input moved while the StrongARM evaluated, the sample node turned the
discharging side's input device off, and the sense nodes stalled at 0.31 and 0.58 V until reset. The hold
latch then keeps its previous decision. This needs the div edge within about half a picosecond of the
switching point.

Delay from clock to held decision, worst of both decisions and both offsets (latch_delay_ps): 30.1 ps at
tt, 39.0 ps at ss, 23.2 ps at ff.
