# The bias filter settles slowly at start-up

A PMOS-only bypass switch across the filter resistor could not pass the 0.3 V gate level of the DAC's
sources, so the filter still settled with its 11 kHz pole. The start-up budget of the architecture notes (section "Budgets") allows 0.2 µs for the bias at cold
start, and case S1 of the design review points out that an unsettled DAC leaves too little span for the
band search.

Fix: a transmission-gate bypass, driven by `fast`, with more bias current and a stronger start-up kick.
The filter now settles in 180 ns at the typical corner and 87 ns at the fast corner, but 287 ns at the
slow corner, still over 0.2 µs. The start-up sequencer (not built yet) must hold `fast` for at least
0.35 µs, or the bias current must rise again. The model's cold start must use these times.

The DAC no longer takes its current from the bias (see the note on bias noise through the DAC), so
this settling no longer holds up the band search, and the sequencer's bias wait no longer serves the
DAC.
