# Spur failures after the clocking change

The model bench at tt on the rising-edge core (run 3 in "Spur sweep and model agreement", commit 014e710,
schematic block runs) misses the specification's spur row of −35 dBc in two ways. Neither is mended
yet.

## A tone at f_ref / 2 in the acquisition gear

Every acquisition lane holds −23.5 dBc at 125 MHz from the carrier, whatever the channel, while its
lines stay at −41.8 dBc or lower. The tracking lanes do not show it.

Cause. In whole steps φ moves by a cycle at every edge, and the proportional term Kp × φ (Kp of about 8.7
codes a cycle at tt) moves the DAC code with it. The code now lands on the next rising edge and holds
for a whole period, so the ring's frequency alternates from one period to the next and its phase
carries a tone at f_ref / 2. Before the change the code landed at mid-period, and the phase of each
period took the mean of two codes, whose (1 + z⁻¹) / 2 has its zero at f_ref / 2. A run of the unit
tests' plant on the falling-edge core showed no bin at 125 MHz among the three largest of any lane.

The tone is not new at the output. A code that alternates from period to period gives the output phase
a triangle wave at f_ref / 2 wherever in the period the code changes, so the clock carried the same
tone before the change. The model reads the phase at each reference edge, which with the code landing
at mid-period fell on the triangle's zero crossings and now falls on its peaks. The old figures were
blind to it, and the new ones read its peak, about 1.8 dB above the triangle's fundamental.

Fix, not made. The proportional path in the acquisition gear can take the mean of the last two φ,
which puts the zero back at f_ref / 2 for half a period more delay in that path. The other choice is to
judge the spur row in tracking only, since the acquisition gear serves acquisition, relock and
frequency steps. Either one is a change of the plan.

## Tones of the gain estimate in fine steps

Nine of the 100 tracking lanes in fine steps read over −35 dBc. The worst are a −28.3 dBc line at
10.01 kHz on 19 − 21 words and a −26.5 dBc bin at 0.95 kHz on 17 + 1/2 − 2 words.

Cause. The gain estimate of the DTC learns in fine steps, and with its final step of 2^−14 it moves
2 to 3% over a run of 2^19 cycles. The output phase follows it, as it did in whole steps before. We ran
three of these lanes for 2^19 cycles on the plant of run 3 with the estimate's final shift changed:

| Lane, fine steps | final shift 14 (the logic's) | 17 | 20 | held at its start value |
|---|---|---|---|---|
| 19 − 21 words | −28.1 dBc (spread 2.1%) | −36.4 | −36.1 (0.2%) | −35.8 |
| 17 + 1/2 − 2 words | −26.6 dBc (3.0%) | −28.5 | −34.8 (0.3%) | −34.0 |
| 18 + 21 words | −32.6 dBc (2.2%) | −36.3 | −36.0 (0.4%) | −36.2 |

Fix, not made. A final shift of 20 (the lms_final_shift register) brings these lanes to −34.8 to −36.1
dBc, near the row, and makes the estimate 64 times slower to follow drift. What is left stays with the
estimate held at its start value, so it does not come from the estimate's movement, and its cause is
not analysed yet.
