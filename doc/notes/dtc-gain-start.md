# Start value of the DTC gain

The core uses the DTC gain start value (register DTC_GAIN) until fine steps begin in lock, because the
gain estimate learns only in fine steps. Until then the code is clamped at ⌊5.5 × start⌋ codes, and the
codes asked for reach 5.06 × start.

## Failure

DTC_GAIN used to reset to 40 codes a cycle. The divider's ratio word must not change before the divider
has read the word before it. At 3.6 GHz, where the read comes latest, that allows a step from the largest
code to code 0 of about 2.08 ns at tt and 2.11 ns at ss (note "Timing of the loop logic against the
transistor blocks", DTC and divider benches at 1708bdb, schematic). With the DTC spans of the whole run
at 216ec95 (schematic) this bounds the estimate in codes a cycle:

| Corner | DTC span, ps | ps a code | Gain at 3.6 GHz | Gain at 4.8 GHz | 220 codes, ps | Highest estimate for the hold |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 2235 | 8.76 | 31.7 | 23.8 | 1928 | 43 |
| ss_0v665_105c | 2927 | 11.48 | 24.2 | 18.2 | 2525 | 33 |
| ff_0v735_m40c | 1595 | 6.25 | 44.4 | 33.3 | 1376 | none (code 255 is 1595 ps) |

At ss the reset value gave a step of up to 2.3 ns from the codes asked for and 2.5 ns at the clamp,
0.2 to 0.4 ns past the hold. These figures are arithmetic on the bench results, and no run showed the
miscount, because the logic bench's plant takes the ratio word at the read instant and the loop bench
writes the gain measured at its corner.

## Fix

The reset value is now 24 codes a cycle, about the DTC's gain at 3.6 GHz at ss. The largest code it lets
the logic emit, 132, then lies within the step that the timing rows already assume (5.5 periods at 3.6
GHz with the estimate 3% high, 1573.6 ps), and the DTC bench prints its delay as `start_step_ps` at
every corner against that step. At the other corners and channels the start is low, by up to 46% at ff
and 3.6 GHz. A low start costs nothing but the LMS's time: the loop acquires and locks in whole steps with
it, and fine steps then take the estimate up. The logic bench's cases lms_reset_ff_3g6 and
lms_reset_ss_4g8 start from the reset value at the two far ends (46% low and 31% high) and find the
estimate within 3% 60 µs after lock with the code inside its span.

A start value that the SoC writes must stay within about a third above the DTC's gain at 3.6 GHz, which
the datasheet states.
