# Timing of the loop logic against the transistor blocks

The loop's registers take pd_q on the rising edge of ref_direct. The latch holds decision k from delayed
edge k (ref_clk) until delayed edge k+1, so pd_q has setup for the rest of the period and hold for at least
the DTC's code-0 delay. Two words cannot wait for that edge. Each is launched as a pair, one word for either
decision, and pd_q chooses between them in a 2:1 multiplexer:
- the DTC code of edge k+1, launched on the falling edge of ref_direct k, must settle before ref_in k+1
  closes the DTC's pass gates;
- the divider's ratio word, launched on delayed edge k, must be at the divider's ports before its read
  and must stay there until the read has ended.

Five figures check this at every corner on the schematic, from the DTC bench (refbuf, DTC and latch
together) and from the divider bench (divider with the latch on div).

| Figure | Bench | What it is | Project row |
|---|---|---|---|
| pdq_setup_ps | dtc | pd_q's 50% crossing after the delayed edge at the largest code the logic emits, to the next rise of ref_direct, less the flop's setup | at least 0 |
| pdq_hold_ps | dtc | rise of ref_direct to pd_q's crossing after the delayed edge at code 0, less the clock tree's insertion and the flop's hold | at least 0 |
| dtc_settle_top_ps | dtc | delay of a code that follows the largest code, with the code changed at the latest instant the logic can change it, against the same code held | at most 0.5 |
| ratio_hold_ps | mmd | first change of word k+1 after the divider's read of word k, 3.6 GHz, divided edge 1.6 cycles late, code falling from the largest code to 0 | at least 0 |
| ratio_setup_ps | mmd | read of word k after the word chosen by pd_q has arrived, 3.6 GHz, divided edge 1.6 cycles early | at least 0 |

The DTC bench also prints pdq_setup_full_ps and dtc_settle_full_ps, the same figures at code 255, which the
logic reaches only with a gain estimate far from the DTC's.

## One reference period

The largest code the logic emits is clamped at 5.5 periods of its gain estimate. The LMS holds the
estimate within 3%, so at 3.6 GHz that code delays at most 5.5 × 1.03 × 277.8 = 1573.6 ps above code 0.
The bench takes the lowest code whose measured delay reaches that.

Times after ref_in's rising crossing at the DTC input, in ps. The edges of ref_direct and the code-0 and
code-255 delays come from the DTC bench's end-code deck, the rest from the notes that the benches print,
all in the runs of the table below (schematic).

| Event | tt | ss | ff |
|---|---|---|---|
| ref_direct rises, the registers take pd_q (decision k−1) | 25.5 | 31.7 | 20.4 |
| delayed edge at code 0 | 253.7 | 311.7 | 195.0 |
| delayed edge at the largest code (code) | 1828 (179) | 1887 (137) | 1771 (252) |
| pd_q settled after a delayed edge at the largest code or 255 | +13 to +24 | +17 to +31 | +10 to +18 |
| ref_direct falls, the DTC pair is launched | 2025 | 2029 | 2021 |
| latest change of the DTC code | 2310 | 2376 | 2271 |
| delayed edge at code 255 | 2489 | 3239 | 1790 |
| next ref_in edge | 4000 | 4000 | 4000 |

At every corner the latest DTC code change is set by the pair's launch (fall of ref_direct, clock tree,
flop and multiplexer) and not by pd_q's choice, which comes 330 to 410 ps earlier.

The divider closes its input window 5.345 to 5.447 cycles after its own edge at 3.6 GHz over the
corners (tt 5.385 to 5.424, ss 5.345 to 5.391, ff 5.414 to 5.447). The divided edge lies within 1.6 cycles
of the delayed edge, so the read of word k comes 3.7 to 7.1 cycles (1.04 to 1.96 ns) after delayed edge k.

## Margins

From `signoff sim signoff/rhifrac.toml dtc --corner C` at commit 1963c9d and `... mmd --corner C` at
commit 34a3261, at each corner (schematic). The benches' other figures are unchanged by the new runs.

| Figure (ps) | tt | ss | ff | Row |
|---|---|---|---|---|
| pdq_setup_ps | 2154.4 | 2086.5 | 2217.7 | at least 0 |
| pdq_hold_ps | 68.5 | 117.8 | 19.2 | at least 0 |
| dtc_settle_top_ps | 0.013 | 0.134 | 0.024 | at most 0.5 |
| ratio_hold_ps | 504.4 | 533.9 | 485.3 | at least 0 |
| ratio_setup_ps | 686.3 | 613.5 | 729.7 | at least 0 |
| pdq_setup_full_ps (code 255) | 1493.3 | 734.4 | 2199.0 | none |
| dtc_settle_full_ps (code 255) | 0.015 | 0.631 | 0.016 | none |

pd_q's hold is smallest at ff, where pd_q changes 185 ps after the rise of ref_direct. With the flop's
hold of 15.3 ps, the clock tree at ff may add at most about 169 ps, which the flow must show.

The new runs add 1 to 1.5 CPU minutes to each bench at each corner: the DTC bench's timing run and the
settle run after the largest code took 53 s at ss and 58 s at tt in single runs, the settle run after
code 255 about 30 s more, and the divider's read check 53 s at tt. The whole benches took 583, 666 and 695 s
(DTC) and 728, 789 and 911 s (divider) at ss, tt and ff, user time from `/usr/bin/time` with other jobs on
the machine.

## Estimates

The logic is not placed yet, so its cells are taken from the stock flow's RVT Liberty
(asap7sc7p5t_SEQ_RVT, INVBUF_RVT and AO_RVT, NLDM, under $FLOW_HOME/platforms/asap7/lib). The SS library is
characterised at 0.63 V and 100 °C, TT at 0.70 V and 25 °C and FF at 0.77 V and 0 °C, and each is used at
the corner of the same name. The figures are typed into rhifrac/logic_timing.py.

| Estimate (ps) | SS | TT | FF | Source |
|---|---|---|---|---|
| flop setup | 26.9 | 18.9 | 13.2 | DFFHQNx1 setup_rising on D, worst for D and CLK transitions to 40 ps |
| flop hold | 28.6 | 22.3 | 15.3 | DFFHQNx1 hold_rising on D, the same |
| flop clock to output, least and most | 68.9, 95.8 | 45.4, 64.7 | 32.2, 46.7 | DFFHQNx1 CLK to QN at 5 ps and 0.72 fF, at 20 ps and 2.88 fF |
| multiplexer data pin to the block's pin, least and most | 52.6, 100.9 | 35.8, 70.3 | 26.2, 53.0 | AO22x1 and BUFx2, the same table points |
| pd_q to the block's pin, most | 130.2 | 91.5 | 69.0 | INVx1, AO22x1 and BUFx2 at 20 ps and 2.88 fF |

Further estimates:
- The clock tree from ref_direct or ref_clk to the flops adds 0 to 150 ps. No credit is taken for setup, and
  150 ps is charged to every hold. This is a budget for the flow's clock tree, not a measurement.
- The divided edge leads or trails the delayed edge by at most 1.6 cycles, which is the spread that the PML
  and its dither leave.
- The divider's read is taken as the close of its input window (the node that clocks its five input
  inverters) with a guard of 80 ps before the earliest close and 20 ps after the latest. A word that
  arrives between the two guards can be taken in part: at tt, 16 changing to 15 gave cycles of 7 and 6 when
  it arrived 20 and 8 ps before the close, while 40 ps before it gave 15 and 8 ps after it gave 16. The bench
  therefore checks the guards in a run of its own, in which words 16 and 15 (every bit different) arrive at
  both guards, and fails if any cycle does not take its own word whole.
- At the largest code and at code 255 div crosses 25 ps ahead of the delayed edge, so the latch resolves
  from a small input as in the loop. The latch bench covers the slowest resolutions nearer the switching
  point (latch_delay_ps at most 50).

## Outside the clamp

A gain estimate far from the DTC's gain moves the largest code, and with it the step from the largest code to
code 0 between two edges. The ratio word's hold falls ps for ps with that step. The margins above leave room
for a step of about 2.08 ns at tt and 2.11 ns at ss, which is an estimate up to 36 to 38% high against the 3%
that the row assumes. At ff code 255 lies only 1595 ps above code 0, so the hold there cannot fall below
464 ps. One gain register for all corners is up to 41% off at one of them (design review, case D1), and an
estimate 41% high would give about −76 ps at tt and −47 ps at ss. Code 255 itself would give −157 ps at tt
and −819 ps at ss. Until the LMS has settled, the estimate must therefore stay below about 35% above the
DTC's gain at the corner, either through a start value set for the corner or through a clamp on the estimate
itself.

At code 255 pd_q still has 734 ps of setup at ss, but pd_q's choice then sets the code change, 3400 ps
after ref_in (2605 ps at tt, while at ff the launch sets it at 2271 ps). The ramp at ss then has about
0.6 ns to precharge, and the next edge moves 0.631 ps from its held delay, over the 0.5 ps that the row
allows after the largest code. The delayed clock's high pulse at code 255 at ss is also short (about 60 ps
in a run of the timing deck), because the ramp ends after ref_in has fallen. The latch decided correctly
there. Both cases need an estimate about 90% high at ss, where 5.5 periods take 133 codes.

## Failures met on the way

- With div crossing 10 ps ahead of the delayed edge, the latch at ss kept its previous decision at the
  largest code. A 10 ps lead lies at the latch's switching point at ss (div 5 to 15 ps ahead of the clock in
  the latch bench's sweep), where a decision can also stall. The latch clock now leads by 25 ps.
- A first plan moved div 1 ns before ref_in at code 0, which at ss came before the move for an edge at
  code 255 in the same period and left a 10 ps runt on div. div now moves halfway between the last delayed
  edge and ref_in, and a plan with moves out of order fails.
- The divider bench's first figure of ratio setup read −43 ps at ss, because the cycle that starts from zero
  closes its window at about 3 cycles and was taken as the earliest read. Reads are now taken from the first
  whole cycle only.
