# Ideal band capacitors widened the corner spread

The first band used ideal capacitors, which carry the specification's 20% spread over corners. The
capacitor-loaded ring then moved by x0.57 at the slow corner and x1.84 at the fast one, far beyond the
x0.71 and x1.37 of the band plan (architecture notes, section "Band plan"), and no DAC span could
close it.

Fix: the band capacitors are PMOS capacitor devices whose shorted source and drain are driven by the
band's input inverters, so they follow the transistors' own corner. The spread became x0.79 and x1.22.

With the resistor feed (see the note on the ring's feed) the lowest frequency moves x0.91 at the slow
corner and x1.06 at the fast one, and the highest x0.81 and x1.22.
