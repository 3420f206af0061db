# Start value of the DTC gain

DTC_GAIN resets to 40 codes a cycle, and the core uses that value until fine steps begin in lock,
because the gain estimate learns only in fine steps. Until then the code is clamped at 5.5 × 40 = 220
codes, and the codes asked for reach 5.06 × 40 = 202.

The divider's ratio word must not change before the divider has read the word before it. At 3.6 GHz,
where the read comes latest, that allows a step from the largest code to code 0 of about 2.08 ns at tt
and 2.11 ns at ss (note "Timing of the loop logic against the transistor blocks", DTC and divider
benches at 1708bdb, schematic). With the DTC spans of the whole run at 216ec95 (schematic) this bounds
the estimate in codes a cycle:

| Corner | DTC span, ps | ps a code | Gain at 3.6 GHz | Gain at 4.8 GHz | 220 codes, ps | Highest estimate for the hold |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 2235 | 8.76 | 31.7 | 23.8 | 1928 | 43 |
| ss_0v665_105c | 2927 | 11.48 | 24.2 | 18.2 | 2525 | 33 |
| ff_0v735_m40c | 1595 | 6.25 | 44.4 | 33.3 | 1376 | none (code 255 is 1595 ps) |

At ss the reset value gives a step of up to 2.3 ns from the codes asked for and 2.5 ns at the clamp,
0.2 to 0.4 ns past the hold. The figures are arithmetic on the bench results and no run has shown the
miscount. The logic bench does not see it, because its plant takes the ratio word at the read instant
and has no hold check, and the loop bench writes the gain measured at its corner.

The true gain also moves by a third between 3.6 and 4.8 GHz, so no single start value suits every
channel. A fixed bound on the estimate cannot serve every corner either, because 33 codes a cycle lies
26% under the gain at ff at 3.6 GHz. Fix, not made: the SoC writes DTC_GAIN for the corner and channel
before reset release, or the start-up measures the DTC's gain as it measures the oscillator's. The
design review's case P1 stays open on this point.
