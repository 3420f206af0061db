# Bias noise through the DAC

The first DAC mirrored the bias diode into PMOS current sources whose gates hung on a 1 MΩ, 14 pF
filter. The resistor's 128 nV/√Hz reached every source gate, and with 22 mS of DAC transconductance
the DAC put 2.31 nA/√Hz into vring at 10 kHz (typical corner, band 8, code 77), 2.20 nA/√Hz of it
from the bias and 0.69 nA/√Hz from the DAC's own devices. Through 91 kHz/µA that is −36.5 dBc/Hz at
10 kHz. A filter that fits on chip can't move its corner far enough below the loop bandwidth, and the
gate leakage caps the resistor (see the note on the bias filter's leakage).

Fix: no DAC node carries a bias. Each unit is a PMOS switch, gate at vss when on and at vdd when off,
in series with an ideal resistor from vdd to vring. The unit's current is set by its size and the drop
to vring, its thermal noise is that of a resistor, and the resistor takes about 86% of the drop, so
the switch's flicker is small. The figures of the repair are in the note on the ring's feed.
