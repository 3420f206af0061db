# Spur sweep and model agreement

## Spur sweep

The model bench runs 100 channels through the bit-true time step, each in the acquisition gear and in
the chosen tracking gear of both PML step sizes, 300 lanes in one run. A channel is a base (an integer,
1/2, 1/3, 1/4 or 1/5) plus an offset of 1, 2, 5, 10, 21, 63, 210, 629, 2097 or 4194 words, on both
sides of the base. One word is 250 MHz / 2^19 = 476.8 Hz, so the offsets run from 0.48 kHz to 2 MHz.
Each base steps through its integer parts from one offset to the next, so the sweep spans the range
without more channels:

| Base | Integer parts | Output |
|---|---|---|
| integer | 15 to 19 | 3.75 to 4.75 GHz |
| 1/2 | 14 to 18 | 3.625 to 4.625 GHz |
| 1/3, 1/4, 1/5 | 15 to 18 | 3.80 to 4.58 GHz |

The other fractions cannot take 14 or 19 inside 3.6 to 4.8 GHz. The bench adds tuning bands outward from
the band of 4.2 GHz until every channel is reached at least 8 codes from the DAC's ends. At tt this took
bands 7 to 10, 21 tuning runs more than the band of 4.2 GHz alone.

The small offsets are there because the review found the worst channels at 2 to 10 words, where the
sweep did not go. A wandering gain estimate of the DTC puts its tones at a rate set by the offset, and
the output phase follows it.

We record 2^20 reference cycles after 2^14 cycles of settling, so every line of a 19-bit fraction falls
on a bin. The highest floor under any judged line was −42.4 dBc in run 2, where the gain estimate
wandered, and −50.0 dBc in run 3, against −41.4 dBc at 2^19 in run 1. The sweep took 2.1 CPU minutes at
2^19 and 5.2 to 5.8 at 2^20, and the extra bands about 3 more.

## The largest bin off the line grid

The lines k × frac (k = 1 to 24) are read at their known bins. A loop that wanders puts its tone
elsewhere, so each lane also reports the largest bin that is off that grid and at least one word from
the carrier. Bins closer than one word are left to the carrier's own wander: the smallest channel offset
puts its first line there, and a slower movement cannot be told from the output sitting on a
neighbouring word. In a record of 2^20 cycles that leaves out bins 0 and 1. Note that a tone midway
between two bins reads up to 3.9 dB low in one bin (the rectangular window's scalloping).

spur_dbc is the worse of the highest line and the highest off-grid bin over the acquisition lanes and
the tracking lanes of the step size that the logic runs (fine). Noise counts here: in a record that is
only noise the largest of 2^19 bins stands about 11 dB over the mean floor, so the figure is
conservative.

The unit tests place a −30 dBc tone at 953.7 Hz on 16 + 1/2 + 2 words, off the grid, and read it within
0.3 dB; a −10 dBc tone at 238 Hz, inside the exclusion, must not be reported. The channels 16 + 1/2 + 2
words and 17 + 2 words are kept as cases and run for 2^18 cycles in the unit tests.

## Results at tt

All three runs are the model bench at tt_0v70_25c, with every block run on the schematic.

| Run (commit) | Logic | Record | spur_dbc | Worst line | Worst off-grid bin | CPU minutes (sweep) |
|---|---|---|---|---|---|---|
| 1 (defe176) | falling-edge core | 2^19 | +8.05 | −12.70 dBc at 1.91 kHz, 16 + 1/2 + 2 words, acquisition | +8.05 dBc at 0.48 kHz, 15 + 1/2 − 1 word, acquisition | 12.3 (2.1) |
| 2 (1dc56ff) | falling-edge core | 2^20 | +7.83 | −13.77 dBc at 1.91 kHz, 16 + 1/2 + 2 words, acquisition | +7.83 dBc at 0.48 kHz, 15 + 1/2 − 1 word, acquisition | 15.5 (5.2) |
| 3 (014e710) | rising-edge core | 2^20 | −23.49 | −28.32 dBc at 10.01 kHz, 19 − 21 words, tracking in fine steps | −23.49 dBc at 125 MHz, 18 + 1/5 − 4194 words, acquisition | 17.7 (5.8) |

In runs 1 and 2 the gain estimate of the DTC learned in whole steps. Every one of the 200 whole-step
lanes of run 2 read over −35 dBc, and in 167 of them the largest off-grid bin lay between 0.5 and 5 kHz.
In run 1 the lines of 16 + 1/2 + 2 words read −12.7 dBc, the review's figure, while the off-grid bin
beside them held +6.9 dBc at 0.95 kHz.

In run 3 the estimate learns in fine steps only. By gear:

| Lanes | Figure (dBc) | Lanes over −35 dBc |
|---|---|---|
| acquisition | −23.49, the bin at f_ref / 2 (lines −41.8 or lower) | 100 of 100 |
| tracking, whole steps | −37.97 | 0 of 100 |
| tracking, fine steps | −26.48 (off-grid, 0.95 kHz on 17 + 1/2 − 2 words) | 9 of 100 |

The tone at f_ref / 2 and the fine-step tones are design failures, and the note on the spur failures
after the clocking change gives their causes.

## Agreement with the transistors

model_error_pct is |s_model / s_transistors − 1| × 100, where s is the least-squares slope of φ over
the logged cycles after the load. The loop starts a step of some codes above its lock code with the PI
held two gear stages down, so the oscillator runs fast and φ ramps at about K_dco × step / f_ref a cycle.
A latch offset shifts φ and leaves its slope. The model is the deterministic time step from the
same start and settings, hence the same modulator and dither sequence. Nothing is subtracted and nothing
is clipped. A reference whose φ moves less than one cycle over the window, or a window under 32 cycles,
fails.

The step is sized for a ramp of about 0.3 cycle a period, 0.3 × f_ref / K_dco codes within 16 to 32
(30 codes at tt, 26 on the unit tests' plant). At 0.38 cycle a period the unit tests' plant overloaded
the PML at some starts, and φ then ramps at one cycle a period whatever the gain.

The self-tests run the model against itself over 64 starts (16 latch inputs over one cycle, each with 4
dither seeds). A 30% K_dco error either way must score over 20%, and a 0.05-cycle latch offset under 5%.
Shares on the rising-edge core, 32 cycles unless given:

| Plant and step | Starts | K_dco +30% over 20% | K_dco −30% over 20% | offset under 5% |
|---|---|---|---|---|
| unit tests' plant, 26 codes | 64 | 1.000 | 1.000 | 0.969 |
| tt plant of run 3, 30 codes | 64 | 0.984 | 1.000 | 0.938 |
| tt plant of run 3, 30 codes | 128 | 0.969 | 0.984 | 0.945 |
| tt plant of run 3, 30 codes, 40 cycles | 128 | 0.977 | 0.977 | 0.984 |
| tt plant of run 3, 32 codes | 128 | 0.969 | 1.000 | 0.961 |
| tt plant of run 3, 16 codes | 128 | 0.844 | 0.875 | 0.773 |

The misses at tt over 64 starts, as (latch input, dither seed), are (+0.031, 0x1f2e3d4c) for the high
gain, and (+0.031, 0x1f2e3d4c), (−0.281, 0x0badcafe), (+0.219, 0x0badcafe) and (−0.469, 0x13579bdf) for
the offset. One decision more or fewer moves φ by a whole cycle, so some starts are always misread at
these lengths. A few starts overload the PML after the load, where one of the two runs ramps at one cycle
a period and the score reaches 130 to 480%. The unit tests (tests/test_model_agreement.py) print the
shares and list the misses, and the offset case stays an expected failure while its share is under 1.

With the 30-code step the model's rows start at rising edge 11 at the latest (3 or 4 at some starts)
instead of 10, so the transistor run needs one more lead cycle and 7 more logged cycles, 12 + 32 + 0.6
reference periods.
