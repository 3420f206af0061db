# Phase noise of the ring by source

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase
noise is an estimate built from two kinds of schematic runs: the impulse sensitivity function (ISF) of
the free-running oscillator from charge kicks in a transient, and the noise currents of its devices
from `.noise` at bias points taken from the same cycle. Every figure below is such an estimate, from
`benches/ring_noise.py` on the schematic. The conversion lives in `rhifrac/model/oscillator_noise.py`.

## Method

The oscillator is the tuning bench's deck (bias, DAC and ring, with the estimated clock inputs of the
divider and the clock gate on the outputs) at one band and code.

- ISF. One transient carries 40 charge kicks, 8 fC on the stage outputs p1 to p4 and 20 fC on vring,
  as 3 ps trapezoids from one PWL source a node. The phases come from a seeded draw, spread over the
  cycle, plus one kick at each stage's own edge. A second run has the same PWL sources at zero
  current, so both runs have the same breakpoints and the same steps. A breakpoint alone moved the
  edges by up to 12 fs, which is a tenth of a kick's effect.
- The edges of osc_p - osc_n are found by a cubic through four samples (linear interpolation erred
  by up to 15 fs). Their difference between the runs steps at each kick and then creeps for a few
  hundred picoseconds while vring and the band's tune nodes settle, so every kick is fitted as a
  step plus an exponential tail with one time constant for all (0.35 to 0.51 ns), tails of earlier
  kicks included. The fit leaves 0.05 to 0.3 fs rms. The step over the charge is h in s/C, at the
  kick's phase in the kicked run itself. Earlier kicks move that phase by up to 2% of a cycle, which
  gave a 10% error at a stage's edge before it was taken into account.
- n1 to n4 take the ISF of p1 to p4 half a cycle on. vring and the stage nodes are interpolated
  around the cycle by a periodic cubic spline.
- Noise currents. At 32 points of the unkicked run's last cycle, every stage device and the header
  is copied with its terminals held at that point's node voltages and its drain through a 0 V clamp,
  and the DAC with the bias drives a clamp held at vring (at every 4th point, since their noise
  moves by only 12% over the cycle). One `.noise` run (sparse solver, since KLU breaks `.noise`)
  gives every device's own clamp current as its contribution to the sum of the clamps. The models'
  flicker and thermal noise are the BSIM-CMG defaults, because the kit's cards have no noise section.
- Conversion. A channel between nodes a and b acts through h_a - h_b. Its white part W (the PSD at
  f_osc) counts by the cycle average of h^2 W, and the excess over it (flicker, the bias filter's
  noise) only through the average of h, by (cycle average of h sqrt(excess))^2. The sum is scaled by
  omega0^2 / (2 pi f)^2, which for a white source is Hajimiri and Lee's 1/f^2 law and for flicker their
  1/f^3 law ("A General Theory of Phase Noise in Electrical Oscillators", sections III and IV).

Each run checks itself and fails otherwise:

| Check | Limit | tt 7/165 | ss 12/151 | ff 3/108 |
|---|---|---|---|---|
| df/dI into vring, two tuning runs at +-100 uA (kHz/uA) | | 83.8 | 118.2 | 62.4 |
| the same from the vring ISF (kHz/uA) | within 2 dB | 83.0 | 115.3 | 57.2 |
| half the charge on p1 at its edge, shift ratio | 0.5 within 5% + 2 fs | 0.486 | 0.493 | 0.471 |
| half the charge on vring, shift ratio | 0.5 within 5% + 2 fs | 0.495 | 0.505 | 0.482 |
| n1 against p1 half a cycle away | within 10% + 3 fs | +0.2% | -1.4% | +3.6% |
| device contributions against the total of the `.noise` run | 0.1% | met | met | met |

The transients use fixed steps of a 400th of a period with truncation-error control off. With the
control on, the fast corner's steps were cut differently in the two runs after the first kick, and
their edge differences scattered by up to 20 fs about the kicks' steps. With 2 ps steps the fast
corner's shifts differed from those at 1 ps by up to 10 fs. A fixed step can land within a rounding error of a kick's breakpoint, and ngspice
then stops with "timestep too small" (it happened at tt, band 7, code 165). Both runs are then made
once more with steps 3% shorter.

The ring fed by its resistor failed the half-charge check at the fast corner with 4 fC and 10 fC kicks
and a 200th of a period (0.449 on p1 and 0.545 on vring). Both missed half the whole shift by about
5 fs, whatever the charge, so the error was the step's and not the ring's. Runs at band 6, code 165
(ff), band 8, code 145 (tt) and band 11, code 120 (ss) with twice the charge and half the step gave
0.504 and 0.495 at ff, 0.493 and 0.503 at tt, and 0.494 and 0.503 at ss (p1, vring). The shifts at ff
moved by 3 to 5% from the 200-step figures. The bench now uses the doubled charges and the 400th of a
period, which doubles the cost of the two kick runs.

## Results

The band and code are those that the tuning bench prints for 4.2 GHz at each corner, and the
design review's lock point at the typical corner. L(f) = S_phi / 2 of the free-running ring, in dBc/Hz.

| Corner, band, code, f_osc | Source | 40 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt_0v70_25c, 7, 165, 4.2002 GHz | ring | -71.2 | -81.4 | -103.7 |
| | header | -66.4 | -78.2 | -106.7 |
| | DAC | -62.7 | -78.2 | -113.7 |
| | bias | -52.6 | -68.3 | -108.3 |
| | total | -52.0 | -67.3 | -100.8 |
| ss_0v665_105c, 12, 151, 4.2015 GHz | ring | -70.7 | -80.2 | -101.5 |
| | header | -66.8 | -78.6 | -106.4 |
| | DAC | -65.2 | -80.8 | -113.9 |
| | bias | -56.9 | -72.7 | -112.7 |
| | total | -55.8 | -70.7 | -99.9 |
| ff_0v735_m40c, 3, 108, 4.2024 GHz | ring | -72.8 | -83.3 | -106.0 |
| | header | -66.1 | -78.0 | -107.0 |
| | DAC | -64.6 | -79.9 | -116.4 |
| | bias | -52.6 | -68.0 | -107.9 |
| | total | -52.2 | -67.2 | -102.0 |
| tt_0v70_25c, 8, 77, 4.2109 GHz | ring | -70.3 | -80.6 | -103.0 |
| | header | -65.9 | -77.8 | -106.3 |
| | DAC | -68.6 | -84.0 | -117.8 |
| | bias | -58.8 | -74.5 | -114.5 |
| | total | -57.4 | -71.9 | -101.0 |

| Figure | tt 7/165 | ss 12/151 | ff 3/108 | tt 8/77 |
|---|---|---|---|---|
| ring's own 1/f^3 corner (kHz) | 83 | 41 | 105 | 90 |
| corner of all low-frequency terms against all white terms (kHz) | 786 | 391 | 1159 | 514 |
| DAC output noise into vring at 10 kHz, bias included (nA/rtHz) | 4.74 | 2.47 | 5.39 | 2.30 |
| share of it from the 1 Mohm filter resistor | 85% | 82% | 89% | 85% |
| DAC devices alone at 10 kHz (nA/rtHz) | 1.38 | 0.85 | 1.28 | 0.69 |
| header at 10 kHz (pA/rtHz) | 648 | 443 | 977 | 674 |
| header thermal (pA/rtHz) | 44.7 | 38.7 | 51.0 | 44.5 |
| header flicker corner (MHz) | 2.1 | 1.3 | 3.7 | 2.3 |

The ring's flicker comes mostly from the main PMOS devices, through vring: their channel sits
between vring and a stage node, and the average ISF of vring (-14 to -27 s/C) is as large as that of
the stage nodes. The stage ISFs are far from symmetric (average -5 to -22 s/C against 10 to 38 s/C
rms), so the ring's 1/f^3 corner is 41 to 105 kHz rather than the few kHz of a symmetric ring.

## Against the design review

The design review ("Review of the first loop") measured the first cut at its lock point, tt, band 8,
code 77. This bench reproduces its currents at that point:

| Figure | Design review | This bench, tt 8/77 |
|---|---|---|
| DAC output noise at 10 kHz | 2.32 nA/rtHz, 85% from the filter resistor | 2.30 nA/rtHz, 85.0% |
| L(10 kHz) from the DAC and bias | -36.5 dBc/Hz with 91 kHz/uA | -37.3 dBc/Hz with 91.2 kHz/uA |
| header at 10 kHz and thermal | 676 pA/rtHz, 45 pA/rtHz | 674 pA/rtHz, 44.5 pA/rtHz |
| header flicker corner | about 2 MHz | 2.3 MHz |
| L(10 kHz) from the header | -47 dBc/Hz | -47.9 dBc/Hz |
| ring at 1 MHz, slow corner | bound -101 to -103 dBc/Hz | -101.5 dBc/Hz (white part -101.7) |

The design failures that the review found are still in the landed blocks:
- The bias filter's resistor through the DAC's gm dominates at every corner up to a few hundred
  kilohertz (-52 to -59 dBc/Hz at 40 kHz). At the code that the tuning bench picks at tt (165) the DAC carries
  more current, and its output noise doubles to 4.74 nA/rtHz. No on-chip RC fixes this, and the DAC's
  gate must come from a node that is quiet by construction (architecture notes, "Blocks").
- The header's flicker corner is 1.3 to 3.7 MHz, and the header alone gives about -66 dBc/Hz at
  40 kHz. It needs a much larger gate area or an ideal resistor feed.
- The ring reaches -101.5 dBc/Hz at 1 MHz at the slow corner against the -103 dBc/Hz that the jitter
  budget takes (architecture notes, "Budgets"), so it needs more power at that corner.

## Accuracy

- Two sets of 52 kicks at different phases (tt, band 8, code 77, with the earlier 2 ps steps) gave the
  ring's L(1 MHz) within 0.3 dB and L(40 kHz) within 0.4 dB.
- A sweep of 0.5 to 8 fC, either sign, on p1 at its edge and of 2.5 to 20 fC on vring, with 2 ns
  between kicks and 2 ps steps at tt, gave shifts in proportion to the charge within 1.5% and 2%.
- Going from 2 ps steps to a 200th of a period moved the ring's L(1 MHz) by 0.2 to 0.8 dB and its
  flicker term by up to 1.5 dB. The flicker term rests on the average of h, which is the least
  certain part, and its uncertainty is taken as about 1.5 dB. The 1/f^2 terms are good to about 0.5 dB.
- At the fast corner the differences still creep after 1.5 ns for some kicks, a slower mode that
  the single tail leaves out. The vring ISF there is 0.76 dB under the tuning runs' df/dI.
- Left out: the output inverters and the level-keeping pair (their noise does not accumulate in the
  ring), the band switches and the tune nodes, and gate current noise. The DAC's code inverters are in.

## Cost

With a 400th of a period the whole ring noise run takes about 250 s at tt and ss (scratch runs of
the bench at the settings above, with three other ngspice runs sharing the cores). The figures below
are those of the 200-step runs.

CPU (user and system of the ngspice runs) a corner, measured with 7 to 9 other ngspice runs sharing
the 8 cores: 176 s at ss, 188 s at ff, 185 s at tt band 8 and 233 s at tt band 7, where the retry after
"timestep too small" added about 50 s. Each corner takes two tuning runs (5 ns then, 4.2 ns now),
two transients of about 24 ns at 1.2 ps steps (about 75 s each), and one `.noise` run of 1440 device
copies (about 5 s). The kick count (`KICKS_PER_STAGE`, `SUPPLY_KICKS`) sets most of the cost.
