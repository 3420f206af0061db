# Feed and fine tuning of the ring

The ring is fed from vdd through an ideal 7.5 Ω resistor (scaled by rscale), and the DAC adds
conductance between vdd and vring in eight binary units. Each unit is a PMOS switch (l = 42 nm), its
gate driven to vss when the bit is set and to vdd when it is clear, in series with an ideal resistor.
Bit 0 is 16 fins and 3584 Ω, and bit k is 2^k copies of it, so at a given vring the DAC's current is
the exact sum of its bits and rises with every code. Full scale is 0.46 times the header's
conductance. At the typical corner the resistor takes about 86% of a unit's drop, so the switch's
flicker reaches vring only weakly.

No node of the feed carries a bias, and no analog block uses the bias output any more. The DAC keeps
its ibias port, unconnected inside, and the bias still draws 0.08 to 0.24 mW in the analog top. Its
slow settling at the slow corner no longer holds anything up.

The ring draws a current that depends on vring and hardly on the band. Through the resistor a slow
ring draws less and lets vring rise, so vring stays between 0.47 and 0.53 V at the three corners over
every band and code, where the PMOS header let it fall to 0.445 V at the slow corner. The ring's
devices are 1.25 times those of the first cut, which spends the power row on the slow corner's noise,
and its band capacitors are 1.44 times.

## Tuning

Figures from the tuning bench (schematic), at the 4.2 GHz point that the bench picks (the band whose
straight-line code lies nearest mid-scale).

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| lowest frequency, all bands (GHz) | 2.587 | 2.365 | 2.741 |
| highest frequency, all bands (GHz) | 7.113 | 5.753 | 8.690 |
| least overlap of adjacent bands (% of a step) | 58.6 | 52.2 | 50.8 |
| least overlap at doubled wire loads (%) | 58.6 | 52.3 | 50.6 |
| least DAC span over band step, 15 pairs | 1.59 | 1.52 | 1.51 |
| band and code at 4.2 GHz | 8, 145 | 11, 120 | 7, 90 |
| K_dco at 4.2 GHz (MHz per LSB) | 2.45 | 1.96 | 3.35 |
| DAC step into vring at 4.2 GHz (µA) | 47.0 | 33.0 | 70.8 |
| DAC DNL over all codes (LSB) | 0.005 | 0.004 | 0.007 |
| DAC monotonic | yes | yes | yes |

The DAC's steps are taken with vring held at its mean at the 4.2 GHz point. Held that way the bits do
not interact, so the bench runs code 0 and each bit alone and sums them for every code.

## Noise of the feed

Noise current into vring at the 4.2 GHz point, from .noise with vring held at its mean (Sparse, since
KLU breaks .noise), in pA/√Hz. The first cut's figures come from the same deck run on its netlists,
at the loop's lock point at the typical corner (band 8, code 77) and at band 12, code 157 at the
slow corner. Its DAC line includes the bias, whose filter resistor was most of it.

| Source | Corner | 10 kHz | 25 kHz | 1 MHz |
|---|---|---|---|---|
| first cut, DAC and bias | tt | 2311 | 1239 | 38 |
| first cut, DAC and bias | ss | 2579 | 1233 | 39 |
| first cut, header PMOS | tt | 674 | 428 | 81 |
| first cut, header PMOS | ss | 442 | 281 | 59 |
| DAC | tt | 33.2 | 28.1 | 24.2 |
| DAC | ss | 30.5 | 25.8 | 22.3 |
| DAC | ff | 27.2 | 22.7 | 19.1 |
| header resistor | tt | 46.9 | 46.9 | 46.9 |
| header resistor | ss | 48.2 | 48.2 | 48.2 |
| header resistor | ff | 46.3 | 46.3 | 46.3 |
| bias | every corner | 0 | 0 | 0 |

The DAC's flicker now comes from its switches, and at 1 MHz its noise is the thermal noise of the
units. To compare with the ring, each current is turned into phase noise with the quasi-static gain
of current into vring, K_dco over the DAC step (52.2, 59.5 and 47.3 kHz/µA at tt, ss and ff; 91
kHz/µA measured on the first loop at tt), as L(f) = (K i / f)² / 2.

| Source | Corner | L(25 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|
| first cut, DAC and bias | tt | −49.9 | −112.2 |
| first cut, header PMOS | tt | −59.2 | −105.7 |
| DAC | tt | −87.6 | −121.0 |
| header resistor | tt | −83.2 | −115.2 |
| DAC | ss | −87.2 | −120.6 |
| header resistor | ss | −81.8 | −113.9 |
| DAC | ff | −90.4 | −123.9 |
| header resistor | ff | −84.2 | −116.2 |

The ring's own thermal bound at the slow corner, scaled from −101 to −103 dBc/Hz at 9.5 mW to the
15.5 mW of ring and DAC below, is −103 to −105 dBc/Hz at 1 MHz, and −71 to −73 dBc/Hz at 25 kHz on
its 1/f² slope alone. The DAC lies 14 to 18 dB under that line at 25 kHz and above, the header 9 to 11 dB, and the
two together raise the ring's thermal line by about 0.5 dB. These are estimates from a quasi-static
gain and the thermal bound. The noise model's runs with the impulse sensitivity give the figures the
jitter row is judged on.

## Power

Power drawn from vdd by each block (mW), from the tuning bench. The ring's line includes its header,
band drivers and output inverters, and the DAC's current flows on through the ring.

| Block | tt, 4.8 GHz | tt, 4.2 GHz | ss, 4.2 GHz | ff, 4.2 GHz |
|---|---|---|---|---|
| ring | 19.06 | 18.35 | 12.88 | 28.10 |
| DAC | 2.56 | 4.77 | 2.63 | 4.68 |
| bias | 0.14 | 0.14 | 0.08 | 0.24 |
| sum | 21.76 | 23.26 | 15.59 | 33.02 |

The 4.8 GHz point at tt is band 11, code 75. Because the current follows vring, ring and DAC at tt
draw 19.9 to 20.2 mW at code 0 and 24.7 to 25.1 mW at code 255 in bands 0 and 15 (a copy of the
bench's deck, run outside CI), so a lock at 4.8 GHz anywhere in the DAC's range leaves 2.7 mW for the
other blocks under 28 mW. The first cut drew 16.9 mW at tt (band 8, code 77) and 10.6 mW at ss (band
12, code 157), so the slow corner gained 1.7 dB at 4.2 GHz against its own first-cut point, and 2.1
dB against the 9.5 mW of the first loop.

## Drift

At tt, band 8, code 145 (a copy of the bench's deck with the supply or temperature changed, run
outside CI), 0.665 and 0.735 V give 4.017 and 4.384 GHz (5.2 GHz/V, against 7.6 for the first cut),
and −40 °C and 105 °C give 4.427 and 4.049 GHz. The DAC spans 653 MHz in that band (3.803 to 4.456
GHz), so from this code it follows either drift alone, but not both together and not from a code near
either end, where a band hop is still needed.

## Crossings

Band 0 ran above 3.6 GHz at one crossing until the band capacitors grew (see the note on band 0 with
the slow process cold). With the present netlist, every band at codes 0 and 255 (a copy of the
bench's deck, run outside CI) gives:

| Process, temperature, supply, passives | lowest (GHz) | highest (GHz) | least overlap (%) |
|---|---|---|---|
| ss, −40 °C, 0.735 V, −20% | 3.358 | 8.310 | 61.8 |
| ff, 105 °C, 0.665 V, +20% | 2.045 | 6.156 | 43.1 |

## Runs and their cost

| Run | CPU minutes (user and sys of the children) |
|---|---|
| `signoff sim signoff/rhifrac.toml tuning --corner tt_0v70_25c`, both wire loads | 11.5 |
| the same at ss_0v665_105c | 10.0 |
| the same at ff_0v735_m40c | 11.2 |

The bench runs 38 transients, one noise analysis and one operating point at each wire load. The
first cut's bench took 8.9 CPU minutes at tt with 34 transients. The loop bench at tt was run once
with these blocks: 102 ppm, a phase span of 0.82 cycles, no count or decision error in the ten
transistor cycles and a correction of the right sign, in 14.9 CPU minutes. It was not run at ss or
ff, and the DAC was not run with mismatch.
