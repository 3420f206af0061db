# Divider low time at ratio 10

div rises on the clk edge that ends count N − 1 and falls on the clk edge five cycles later. Let s be how
much later the fall trails its clk edge than the rise does. The high time is then 5 cycles + s and the low
time N − 5 cycles − s, so at N = 10 the rows for both (at least 5 cycles each) hold only for s = 0. The
bench prints three decimals, so |s| must stay under 0.0005 cycle, which is 0.07 ps at 7 GHz, at all four
bench frequencies and three corners.

No circuit gives that by construction. A rising clk edge reaches a rising div through an even number of
inversions and a falling div through an odd number, so the last stage pulls div up through PMOS devices
for one edge and down through NMOS devices for the other. s can be set to zero by sizing at one corner
and frequency, and what is left is how differently the two paths scale over corners and frequencies. We
therefore set s just above zero everywhere, so that the high row holds and the low row misses by the
spread. The low row stays open, and its limit is unchanged.

## Attempts

s was read from the steady high time at N = 10 in scratch runs of the divider alone (clocked through the
bench's clock driver, the buffered latch as load), schematic, at 3.0 and 7.0 GHz and every corner.

| Design | s at tt (ps) | s at ss (ps) | s at ff (ps) | least low (cycles) |
|---|---|---|---|---|
| first cut, weak pull-up on div | 16.5 to 16.6 | 20.6 to 21.5 | 13.0 | 4.849 |
| 1: rise through four more inverters, AND output | 1.25 to 1.29 | 0.22 to 1.09 | 1.21 to 1.24 | 4.991 |
| 2: fall clocked by clk, armed in count 4 | 0.91 | 2.29 to 2.67 | 0.48 to 0.50 | 4.981 |
| 3: rise waits on div_bar four inverters later, NOR output, div_bar held | 1.03 to 1.12 | 0.82 to 1.22 | 0.93 to 0.94 | 4.991 |

1. The first cut's fall comes through the ripple counter, four gates more than the rise, so s was 13 to
   22 ps. An AND of div and a copy four inverters later delays only the rise. The two paths then scale
   alike over the corners, but the AND stage adds 13 ps to the fall and 28 ps to the rise, so the read
   moves to about 5.28 cycles after div's edge (estimated from the later rise). At the slow corner s also
   rose by 0.9 ps from 3 to 7 GHz.
2. To keep the read, the fall was taken from the same clk edge as the rise: a node armed during count 4
   (counter at 5, div high) while clk is low, and a PMOS stack on div_bar driven by the inverted clk. Its
   first version lost div a few picoseconds after each rise, because the arm node shared its charge with
   the stack below it, and the clocked device was moved next to the node. div then rose 18 to 28 ps after
   its clk edge, but the inverted-clock stage scales more with the corner than the rise. Of the sizings that put s
   near zero, none brought its spread under 2.2 ps (the table gives the one with s above zero everywhere,
   measured at 7 GHz only at tt).
3. The rise goes through a NOR of div_bar and a copy of div_bar four inverters later, and the fall goes
   straight through. This adds less than attempt 1 to both edges. The 0.9 ps rise of s with frequency at
   the slow corner came from div_bar, which floated through the high phase and leaked up at 105 C, so the
   release started from a level that depended on the cycle's length. div_bar is now held low from the set
   until bit 2's sample node falls. This is the design kept.

## Late hit at 7 GHz

With s near zero, the mmd bench at the slow corner read a high time of 4.907 cycles at 7 GHz. After a
cycle of 16, the next rise came 15 ps late. The 15 to 16 ripple reaches bit 4 about 90 ps after its clk
edge, the match node falls about 40 ps before the next edge, and hit, pulled up through 4 fins only while
clk is low, reached 0.4 V by that edge. The set then discharged div_bar slowly. The first cut did the same
(a rise 13 ps late), hidden by its 20 ps of s. Fix: hit's pull-up has 8 fins, and the rise now stays within
about 1.5 ps of its place through the bench's word changes.

## Figures

From the whole run of `.ci/run` at commit 81cf149, schematic, with the buffered latch as load. The read
instant comes from the model bench's probe at 4.2 GHz, since the divider bench no longer probes it.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Row |
|---|---|---|---|---|
| count errors, 3.0 to 7.0 GHz | 0 | 0 | 0 | 0 |
| least high time (cycles) | 5.003 | 5.003 | 5.003 | at least 5 |
| least low time (cycles) | 4.992 | 4.991 | 4.993 | at least 5, open |
| read instant after div's edge at 4.2 GHz (cycles) | 5.375 | 5.125 | 5.375 | about 5.4 |

The first cut read the word 5.44 cycles after div's edge at the typical corner. div now rises about 45 ps
after its clk edge (60 ps at the slow corner) instead of 22 ps, so the read lands 0.1 to 0.15 cycle
earlier. The window for a new word is then about 4.9 to 5.3 cycles after the div edge. Moving the read
later by the same amount would need the input window to close later, closer to count 6, where a new word
may already arrive at N = 10.
