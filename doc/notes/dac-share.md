# A DAC of 15% of the ring current cannot give 20% band overlap

The architecture notes (section "Blocks") ask for a DAC of at most 15% of the ring current, to keep bias noise out of the ring. With
the ring fed through a header PMOS, 15% more current into vring moved the frequency by only 4.6 to
5.4%, because the ring's frequency rises more slowly than its current. The capacitor bits also add
linearly in period, so the steps can't be made equal in percentage: the top-band steps are 8 to 9.5%
at the fast corner. A DAC of 25% gave 18.9% overlap at the fast corner, and 30% gave 18.1% at the fast,
0.665 V, 105 °C crossing, both short of the specification's 20%.

Fix: the DAC full scale is about 35% of the header current (7.8 mA at the typical corner). The band
overlap is then 62.6% or more at the three corners. This departs from the 15% of the architecture notes, so more of the
DAC's bias noise reaches the ring than the jitter budget assumed. The model must take the bias and DAC
noise at this share before the jitter row can be judged.

The resistor DAC that replaced the current sources (see the note on bias noise through the DAC) has a
full-scale conductance of 0.46 times the header's, which gives at least 50% overlap at every corner.
