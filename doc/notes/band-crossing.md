# Band 0 ran too fast with the slow process cold

With the resistor feed, band 0 at code 0 ran at 3.661 GHz with the slow process at −40 °C, 0.735 V
and resistors and capacitors 20% low, above the 3.6 GHz that the lowest band must reach. The three
corners gave 2.57 to 3.01 GHz. The first cut gave 3.161 GHz at the same crossing.

Cause: the band's PMOS capacitors are inverted over less of the swing where the threshold is highest,
which is the slow process when cold, so band 0 carries the least capacitance there. The resistor feed
also lets a weak ring pull vring up (0.538 V at this crossing), where the PMOS header held it near
0.51 V. Band 0 therefore ran fastest at the slow process and not at the fast corner.

Other crossings of band 0 at code 0, before the fix:

| Process, temperature, supply, passives | GHz |
|---|---|
| ss, −40 °C, 0.665 V, +20% | 2.780 |
| ss, −40 °C, 0.700 V, nominal | 3.174 |
| ss, −40 °C, 0.735 V, nominal | 3.291 |
| ss, 105 °C, 0.665 V, −20% | 2.992 |
| tt, −40 °C, 0.735 V, −20% | 3.419 |
| ff, −40 °C, 0.735 V, −20% | 3.013 |
| ff, 105 °C, 0.735 V, −20% | 2.883 |

Fix: every band capacitor and its driver is 15% larger. Band 0 at the failing crossing now runs at
3.358 GHz, and the top of the slow corner fell from 5.897 to 5.753 GHz. The top band steps grew by
the same 15%, and the least overlap is given in the note on the ring's feed.

These runs used a copy of the tuning bench's deck at the stated conditions, run outside CI. The
failing crossing is not one of the three corners, so no row holds it yet.
