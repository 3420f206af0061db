# Flicker of the ring header

The first header was a PMOS with its gate at vss (1320 fins, l = 42 nm) carrying about 24 mA. It put
674 pA/√Hz into vring at 10 kHz and 81 pA/√Hz at 1 MHz (typical corner, band 8, code 77), with a
flicker corner near 2 MHz. The ASAP7 cards carry no noise parameters, so this is the BSIM-CMG default
flicker, which at fixed current falls with gate area, and 1320 fins at 42 nm is a small area for
24 mA.

At fixed current the flicker power falls as the gate area grows, so a PMOS header with its corner
under 25 kHz needs about 80 times the area, and it would still weaken with the ring at the slow corner (see the note on the ring's power at the slow
corner). Fix: an ideal resistor of 7.5 Ω (scaled by rscale) feeds the ring. The kit's resistors carry
thermal noise only, 47 pA/√Hz for this one. The figures of the repair are in the note on the ring's
feed.
