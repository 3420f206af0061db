# Junction areas

The schematics carry no drain and source junction areas. The kit's model cards set no junction
capacitance and leave the areas and perimeters (asej, adej, psej, pdej) to each instance, so every device
of spice/ has no junction capacitance at all. The specification asks for schematics simulated with
junction areas, and this item stays open (pending row schematic_junctions).

We found it while looking for the cause of the fast corner's "timestep too small". The clocked latch's
drain and tail nodes carry only the overlap capacitance of their devices and the 0.15 fF wire load.
When div rises while the latch's clock is high, ngspice fails to converge there at a 2 ps longest step.
In cut decks of the divider bench at ff (3.0, 3.6 and 4.8 GHz), 1 fF on those three nodes alone, or junction
areas on every device, let the run pass at 2 ps. Holding the latch's clock low did the same. The cut deck of
the analog top that stopped at 31.7 ns ran past that point at 2, 2.5 and 3 ps with junction areas.

## The estimate

One diffusion each side of the gate, 33 nm long (the kit's 54 nm cell site, which is the gate pitch, less
the 21 nm gate) and as wide as the fins (nfin × 27 nm, fpitch of the model cards). The perimeter runs
round it. The capacitance per area and per length is then the model's default (5e-4 F/m² and 5e-10 F/m),
since the cards set none. A 12-fin device gets about 0.37 fF on each side, and a 2200-fin ring device about
60 fF. Stacked devices would share a diffusion in layout, so the estimate is a little high for them.

## What the estimate does to the design

Each bench at one corner, with the areas on every device of spice/ and of the benches' drivers, the
rest as at commit 167680a (schematic):

| Bench, corner | Figure | Without areas | With areas |
|---|---|---|---|
| tuning, ss | highest frequency (range_high) | 5.753 GHz | 4.843 GHz |
| latch, ss | latch_delay_ps (at most 50) | 39.0 | 58.1 |
| dtc, ss | window INL (at most 1%) | 0.28% | 4.04% |
| dtc, ss | dtc_settle_ps (at most 0.5) | 0.148 | 48.0 |
| mmd, ss | count errors, 3.0 to 7.0 GHz | 0 | 11, all at 7.0 GHz, at a 3 ps longest step |
| mmd, ff | count errors | 0 | 0, at a 3 ps longest step |
| model, tt | jitter_ps, spur_dbc | 1.35, −34.1 | 1.32, −33.1 |
| loop, tt | lock, phase span, transistor rows | 15.7 ppm, 0.42 | 20.1 ppm, 0.53, all met |
| loop, ff | lock, phase span, transistor rows | 26.2 ppm, 0.55 | 9.1 ppm, 0.37, all met at a 3 ps step |

So the ring loses its margin at the slow corner, and the latch, the DTC and the divider need rework
there. The transistor run of the loop bench at tt took 23 CPU minutes at a 3 ps longest step with the
areas (62385 time points, an average step of 2.2 ps), against 22 to 26 minutes at 1.5 ps without them,
and the whole loop bench at ff took 37 CPU minutes. The areas therefore cure the numerical stop but do
not make the top cheaper to simulate.

The areas are not in the design yet. Adding them moves every figure, and the ring, latch, DTC and
divider need their rework first.
