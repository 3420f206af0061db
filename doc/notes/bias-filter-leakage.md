# DAC gate leakage through the bias filter resistor

With a 5 Mohm filter resistor, about 5 nA of gate leakage of the DAC's current sources dropped 27 mV at
25 °C and 44 mV at 105 °C across the resistor, which moved the DAC current noticeably.

Fix: 1 Mohm and 14 pF (11 kHz at the typical corner, 18 kHz at the fast one), which leaves 5 mV at the
typical corner and 10 mV at the slow one.
