# Prescaler stages at the slow corner

A prescaler of four six-transistor single-phase divide-by-2 stages divided wrongly at the slow corner.
Nine- and eight-transistor stages worked. The seven-transistor stage is the smallest that divided by 16
at every corner, so the prescaler has 28 devices. It divides right from 1.5 GHz up at the slow corner,
well below the 3.6 GHz minimum of the output.
