# Jitter and spur attempts

The specification's jitter row (5 ps from 10 kHz to 100 MHz at 4.2 GHz, worst corner) and spur row
(−35 dBc on the worst channel) are judged on the model. Every figure here is a model estimate: the
model bench's reference-rate loop around a plant from block runs at the corner, the logic stepped
bit-true, and the ring's phase noise from kicks and `.noise` (see the notes on the model and on the
ring's phase noise). No figure comes from a noisy transient.

## Attempt 1: the landed blocks and logic

The first attempt runs the model on the blocks and the loop logic as they first landed: a 7-bit DTC
with one period of dither and no cancellation of the modulator's error, whole PML steps, a first-order
DAC sigma-delta, and the tracking gear set by the stage shifts of the 5 MHz acquisition gear.

Run: `signoff sim signoff/rhifrac.toml model --corner CORNER --out build/model_X`, with the model bench
added to a local copy of the configuration as

```
[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["refbuf", "bias", "dac", "ring", "mmd", "latch", "clkgate", "outbuf", "prescaler"]
minutes = 60
```

at commit d202bf4 of the model branch (landed blocks, the logic mirror of the landed RTL, the ring
noise bench of commit 50ce9cf).

### Plant

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| band of 4.2 GHz | 7 | 12 | 3 |
| K_dco (MHz per code) | 2.614 | 2.228 | 3.189 |
| DTC span over 127 codes (ps) | 494.4 | 675.9 | 340.5 |
| latch offset with 32 mV a device (ps) | −7.25 | −8.38 | −5.53 |
| latch sense, clock to pd_q (ps) | +1, 30.2 | +1, 39.6 | +1, 23.0 |
| div high after its edge, read instant (cycles) | 5.067, 5.375 | 5.060, 5.375 | 5.053, 5.375 |
| lock check, 4.2 GHz in the acquisition gear (ppm, slips) | 1.04, 0 | 3.03, 0 | 3.25, 0 |

### Jitter

The best tracking gear that the landed logic's stage shifts give, whole steps (the landed logic has no
fine steps):

| ps rms, 10 kHz to 100 MHz at 4.2 GHz | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| tracking bandwidth (kHz) | 266.9 | 217.9 | 266.5 |
| stage shifts (kp, ki) | 1, 2 | 1, 7 | 1, 2 |
| ring | 1.12 | 1.38 | 0.89 |
| header | 1.40 | 1.63 | 1.43 |
| DAC | 1.52 | 1.96 | 1.21 |
| bias (through the DAC) | 4.76 | 5.16 | 4.76 |
| quantizer | 11.46 | 10.76 | 11.58 |
| DAC sigma-delta | 0.36 | 0.45 | 0.43 |
| total | 12.64 | 12.29 | 12.70 |
| latch input σ (cycles), quantizer gain | 1.250, 0.639 | 1.248, 0.639 | 1.248, 0.639 |
| total at the logic's own tracking gear (stage shifts 2, 4) | 81.0 at 16.5 kHz | 55.7 at 16.6 kHz | 70.0 at 16.5 kHz |

The landed loop misses the jitter row by a factor of about 2.5 at its best gear, and by 11 to 16 at
the gear that its default stage shifts give. The worst corner is ff at 12.70 ps, with tt and ss within
0.4 ps of it. Two faults set this:

- The quantizer floor. Without the modulator's error cancelled in the DTC, the latch input spreads to
  σ = 1.25 cycles and the in-band error of φ is 0.84 cycle² a sample (−68.7 dBc/Hz), so any bandwidth
  that suppresses the oscillator's noise passes too much of the floor. The floor alone is 1.6 ps at
  16.5 kHz and 11.5 ps at 267 kHz.
- The bias filter's resistor through the DAC. At the logic's own 16.5 kHz gear it gives 76 ps at tt,
  51 ps at ss and 67 ps at ff, so only a bandwidth of 200 kHz or more keeps it near 5 ps, where the floor then
  dominates.

The landed stage shifts also give only a few bandwidths (about 13, 17, 43, 164, 217 and 267 kHz in the
range), each shift being a factor of 16 over four stages.

### Spurs

2^20 reference cycles after 2^15 to settle, 30 channels in the acquisition gear and in the chosen
tracking gear (60 lanes), every line k × frac mod 1 for k = 1 to 24 at its bin, with the floor beside
it:

| Worst line | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| line (dBc) | −15.05 | −14.56 | −14.64 |
| floor in the same bin (dBc) | −43.60 | −44.67 | −44.61 |
| channel, word | 17 + 2097/2^19, 8914993 | 17 + 21/2^19, 8912917 | 17 + 210/2^19, 8913106 |
| line (kHz), gear | 999.93, acquisition | 10.01, tracking | 100.14, tracking |
| slips over the 60 lanes | 4 | 2 | 0 |

Worst line of each base, both gears:

| Base | tt acquisition | tt tracking | ss acquisition | ss tracking | ff acquisition | ff tracking |
|---|---|---|---|---|---|---|
| integer | −15.05 | −15.06 | −15.43 | −14.56 | −15.21 | −14.64 |
| 1/2 | −32.54 | −25.14 | −33.36 | −30.96 | −34.18 | −24.79 |
| 1/3 | −21.69 | −22.56 | −21.70 | −26.04 | −21.64 | −22.43 |
| 1/4 | −36.40 | −31.58 | −37.87 | −33.00 | −36.73 | −31.36 |
| 1/5 | −29.66 | −36.54 | −30.11 | −35.03 | −30.04 | −36.76 |

Every integer channel carries a line near −15 dBc at its offset, in both gears, as the design review
found for one period of dither alone (L1: −16.3 dBc at 16 + 10 kHz). The floor beside the lines is
−43 to −45 dBc in the acquisition gear, so these are lines and not noise. The fix is the cancellation
of the modulator's error in the DTC (architecture notes, "Frequency plan"), with an 8-bit DTC of at
least 5.5 periods, which the next attempt takes.

A few slips (4 at tt, 2 at ss, none at ff, in 63 million decisions a corner) show that the landed latch input of σ = 1.25 cycles
reaches past div's 5.06-cycle high time now and then.

### Cost

The bench took 24.85 CPU minutes at tt, 24.76 at ss and 24.95 at ff, against about 6 that it should
take. By the run folders' times at tt: the DTC sweep of the DTC bench about 10.5 minutes, the ring
noise about 3, the model's spur sweep about 5.5, the tuning grid 1.7, the divider 2.2, the latch 0.9,
and the straight-line DTC of the quick lock check 0.6. The DTC sweep and the logic mirror (about
180 µs a reference cycle for 60 lanes, 60% of the spur sweep) set most of it.

## Attempts 2 and 3: the repaired blocks and logic

Both attempts run the repaired blocks (resistor ring feed, rail-switched resistor DAC, buffered latch
input, 8-bit DTC over 5.5 periods with out_direct) and the repaired logic (logic on ref_direct, DTC code
floor((M + 2 + u) c) that cancels the modulator's error, sign-LMS gain estimate, second-order DAC
sigma-delta, separate tracking gains). Attempt 2 runs whole PML steps in tracking (fine_steps = 0) and
attempt 3 runs 1/16-cycle steps in tracking (fine_steps = 1), with whole steps in the other gears. One
bench run a corner gives both, because the bench measures the blocks once and then runs the loop in both
step sizes: the floor runs separately, and the spur sweep with the tracking lanes of each step size
side by side with the acquisition lanes.

Run: `signoff sim signoff/rhifrac.toml model --corner CORNER --out build/signoff/model_X`, with the model
bench added to a local copy of the configuration as in attempt 1, at commit 7cd86f1 of the attempts
branch for tt and ss and at commit 6962e29 for ff (the same code, with attempt 1's notes merged). The DTC table comes from 17 measured codes with a fitted compression (see the note on the
model's DTC table), and dtc_fit_ps is its worst miss at the measured codes.

Every figure is a model estimate on schematic block runs.

### Plant

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| band of 4.2 GHz | 8 | 11 | 6 |
| K_dco (MHz per code) | 2.484 | 1.994 | 2.990 |
| DTC code 0, span over 255 codes (ps) | 253.7, 2233.5 | 311.7, 2925.0 | 195.0, 1593.3 |
| DTC table fit, worst miss (ps) | 4.65 | 5.03 | 3.18 |
| latch offset with 32 mV a device (ps) | 6.93 | 8.46 | 6.00 |
| latch sense, clock to pd_q (ps) | +1, 30.2 | +1, 38.6 | +1, 22.9 |
| div high after its edge, read instant (cycles) | 5.070, 5.375 | 5.089, 5.375 | 5.055, 5.375 |
| lock check, 4.2 GHz in the acquisition gear (ppm, slips) | 0.06, 0 | 2.97, 0 | 2.38, 0 |

### Jitter

No total jitter was obtained. The ring noise bench refuses the repaired ring, because it looks for the
ring's supply header and the resistor feed has none ("found 32 stage devices and 0 headers, expected
32 and 1"), so the bench printed no jitter_ps and exited with an error after the spurs. The ring,
header, DAC and bias sources are therefore missing, and the tracking gear could not be chosen. The
bench ran its spur sweep in the default tracking gear (scaled to 100 kHz, 85 kHz by the linear loop).

The loop's own sources come from the same blocks: the plant of each run (`blocks.json`) was stepped again
in the floor run at four tracking gears, and the quantizer and the DAC sigma-delta were taken through the
closed loop as the bench does. These are ps rms from 10 kHz to 100 MHz at 4.2 GHz:

| Tracking gear (kHz) | Steps | tt quantizer | tt DAC ΣΔ | ss quantizer | ss DAC ΣΔ | ff quantizer | ff DAC ΣΔ |
|---|---|---|---|---|---|---|---|
| 25 | whole (attempt 2) | 1.15 | 0.53 | 1.03 | 0.41 | 1.13 | 0.60 |
| 85 | whole (attempt 2) | 2.25 | 0.48 | 2.28 | 0.39 | 2.29 | 0.58 |
| 256 | whole (attempt 2) | 4.60 | 0.48 | 4.46 | 0.38 | 1.13 | 0.606 |
| 861 | whole (attempt 2) | 8.62 | 0.47 | 8.31 | 0.38 | 8.47 | 0.57 |
| 25 | fine (attempt 3) | 0.34 | 0.49 | 0.38 | 0.41 | 0.35 | 0.63 |
| 85 | fine (attempt 3) | 0.54 | 0.48 | 0.71 | 0.39 | 0.57 | 0.58 |
| 257 | fine (attempt 3) | 0.92 | 0.48 | 1.00 | 0.38 | 0.35 | 0.636 |
| 868 | fine (attempt 3) | 1.33 | 0.47 | 1.65 | 0.38 | 1.36 | 0.57 |

The latch input in tracking spreads to σ = 0.59 to 0.62 cycle in whole steps and 0.060 to 0.062 cycle in
fine steps (attempt 1: 1.25 cycles), every floor run stayed in fine steps throughout (fine_share 1),
and no run slipped. With whole steps the quantizer alone passes 5 ps near 280 kHz, so attempt 2 needs
a gear of 100 kHz or less, where the oscillator's own noise is suppressed less. With fine steps the
quantizer stays under 1.7 ps up to 870 kHz, so attempt 3 leaves about 4.6 ps of the 5 ps row to the
oscillator at any gear in the range. Whether either meets the row waits on the oscillator's noise.

### Spurs

2^19 reference cycles after 2^14 to settle, 30 channels in the acquisition gear and in the 85 kHz
tracking gear of each step size (90 lanes), every line k × frac mod 1 for k = 1 to 24 at its bin, with
the floor beside it. spur_dbc is the worst over the acquisition lanes and the tracking lanes of fine
steps (attempt 3). The floor is in a bin of 477 Hz.

| Worst line (dBc), floor in its bin | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| attempt 2, tracking, whole steps | −29.92, −49.87 (1/2 + 21 words, 20.03 kHz, k = 2) | −29.84, −49.73 (1/2 + 21 words, 20.03 kHz, k = 2) | −29.64, −49.62 (1/2 + 21 words, 20.03 kHz, k = 2) |
| attempt 3, tracking, fine steps | −35.51, −62.40 (integer + 21 words, 10.01 kHz) | −38.39, −60.29 (integer + 21 words, 10.01 kHz) | −32.64, −61.67 (integer + 21 words, 10.01 kHz) |
| acquisition, both attempts | −34.08, −49.25 (1/3 + 21 words, 30.52 kHz) | −34.23, −48.77 (1/3 + 21 words, 30.52 kHz) | −34.05, −49.17 (1/3 + 21 words, 30.52 kHz) |
| spur_whole_steps_dbc | −29.92 | −29.84 | −29.64 |
| spur_fine_steps_dbc (spur_dbc) | −34.08 | −34.23 | −32.64 |
| slips over the 90 lanes | 0 | 0 | 0 |

The −15 dBc lines of attempt 1 on the integer channels are gone. Attempt 2 misses the −35 dBc row by
5 dB on the 1/2 channel's second line in tracking at every corner. Attempt 3 meets it in tracking at
tt and ss but misses it at ff by 2.4 dB on the integer + 10 kHz channel's first line, whose floor lies
29 dB lower. In the acquisition gear, shared by both attempts, the 1/3 channel's third line near 30 kHz
misses the row by about 1 dB at every corner. The acquisition gear is part of the sweep, so spur_dbc of
attempt 3 fails the row at every corner (worst −32.64 dBc at ff).

### Cost

| CPU minutes | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| block runs (latch, tuning grid, divider, DTC end codes) | 4.55 | 4.30 | 4.67 |
| lock checks | 0.04 | 0.04 | 0.04 |
| DTC table (16 periods) | 0.57 | 0.51 | 0.67 |
| floor runs | 0.42 | 0.40 | 0.39 |
| ring noise | 0.00 (failed at once) | 0.00 (failed at once) | 0.00 (failed at once) |
| spur sweep (90 lanes) | 3.22 | 3.23 | 3.01 |
| total | 8.81 | 8.49 | 8.79 |

The ring noise took about 3 minutes in attempt 1, and the jitter sweep with its two floor reruns takes
about half a minute more, so a complete run will take about 12 minutes a corner, over the 8 it should.
The spur sweep is set by the logic mirror, about 0.4 ms a reference cycle whatever the number of lanes.

## Jitter of attempts 2 and 3 with the ring's noise

The ring noise bench first looked for a PMOS header and refused the resistor-fed ring. It now takes the
feed resistor as the header source. At the fast corner its half-charge check then failed, from the error
of its fixed steps rather than from the ring (see the note on the ring's noise), and it now kicks with
twice the charge at half the step. Run: the whole run of `.ci/run` at commit 81cf149 in a clean clone
(model bench), model estimates on schematic block runs made at each corner.

| ps rms, 10 kHz to 100 MHz at 4.2 GHz | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| attempt 3, fine steps in tracking, best gear | 1.35 at 556 kHz | 1.63 at 415 kHz | 1.36 at 310 kHz |
| ring, feed, DAC, bias (fine steps) | 0.67, 0.15, 0.08, 0.00 | 0.86, 0.22, 0.10, 0.00 | 0.73, 0.18, 0.10, 0.00 |
| quantizer, DAC sigma-delta (fine steps) | 1.06, 0.47 | 1.31, 0.38 | 0.98, 0.57 |
| attempt 2, whole steps, best gear | 3.34 at 97 kHz | 3.43 at 97 kHz | 3.05 at 73 kHz |

Attempt 3 meets the jitter row at every corner with a margin of 3 times. The quantizer is the largest
part at the chosen gears, and the ring the next.

The spur sweep of the same run gives −34.08 dBc at tt and −34.23 dBc at ss (a 30.5 kHz line on the
1/3 + 21 words channel in the acquisition gear, floor −49 dBc in its bin), and −33.82 dBc at ff (the
10 kHz line of the integer + 21 words channel in the 310 kHz tracking gear, floor −59 dBc). Whole steps
in tracking give −27.4 to −29.4 dBc. After three attempts the spur row stays unmet by about 1 dB at
every corner, with attempt 3 as its best figure.

The block runs were later made cheaper (tuning runs to 4.2 ns, the DTC runs at a 40 ps ceiling, the latch
runs at 5 ps), which moves the plant a little: K_dco by 0.1%, the DTC's delays by up to 0.17 ps and the
latch threshold by 0.1 ps. The whole run of `.ci/run` at commit 216ec95 then gives −33.1 dBc at tt,
−34.8 dBc at ss and −33.8 dBc at ff, each the 30.5 kHz line of the 1/3 + 21 words channel in the
acquisition gear, and a jitter of 1.36, 1.65 and 1.32 ps. The worst line moves by up to 1 dB with these
small changes of the plant, so the spur row's figure carries about that much uncertainty.
