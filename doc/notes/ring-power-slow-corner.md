# The ring's power fell at the slow corner

With the PMOS header, ring and DAC drew 16.9 mW at 4.2 GHz at the typical corner but 10.6 mW at the
slow corner (band 12, code 157), where the thermal bound is about −101 to −103 dBc/Hz at 1 MHz.

Cause: the ring draws a current that depends on vring alone. With vring forced, the current moved by
under 4% from band 0 to band 15, and at 0.5 V the ring at the slow corner runs at 0.91 of its typical
frequency. The header, which weakens at the slow corner with the ring, let vring fall from 0.49 V to
0.445 V, and the current fell with it to 0.63 of its typical value.

Fix: the ring is fed through an ideal resistor, so a slower ring draws less current and lets vring
rise. vring now stays between 0.47 and 0.53 V at every corner, band and code, and the corner spread
of the frequency narrowed with it. The ring's devices and band capacitors were scaled by 1.25 to use
the power row, which leaves ring and DAC at 15.5 mW at 4.2 GHz at the slow corner. The figures are in
the note on the ring's feed.
