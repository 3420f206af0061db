# The DAC's share of the ring current fell at the fast corner

A beta multiplier with a resistor stays nearly flat over corners (x0.85 slow, x1.09 fast), while the
header's current moves x0.62 and x1.65. The DAC's share of the ring current therefore fell at the fast
corner and rose at the slow one, and the overlap failed at the fast corner.

Fix: the beta multiplier's degeneration is an NMOS in triode, so its current tracks the header
(x0.62 and x1.6).

With the ring and the DAC both fed through resistors the share is set by the resistor ratio, and the
bias no longer feeds the DAC.
