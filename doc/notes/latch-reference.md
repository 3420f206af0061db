# Latch kickback on its reference

The latch compares div with vdd/2 from a 20 kohm divider. With no capacitor on that node, the StrongARM's
kickback moved it by about 100 mV at the slow corner, which slowed the decision for a low div.

Fix: 50 fF on vref in the analog top. In a run of the latch bench with the capacitor, the kick fell to
2 mV and the worst delay at the slow corner from 47 to 37 ps.
