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
