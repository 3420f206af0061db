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
sweep did not go. The gain estimate of the DTC wanders in whole steps, and the output phase follows it
at a rate set by the offset.

We record 2^20 reference cycles after 2^14 cycles of settling. Every line of a 19-bit fraction then
falls on a bin, and the noise in one bin of whole-step lanes lies at −51 dBc or lower (the floor of a
2^19 record read −41 to −49 dBc in the same lanes). At tt the sweep took 2.1 CPU minutes at 2^19 and
4.2 at 2^20 (runs below).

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

RESULTS

## Agreement with the transistors

model_error_pct is |s_model / s_transistors − 1| × 100, where s is the least-squares slope of φ over
the logged cycles after the load. The loop starts 32 codes above its lock code with the PI held two
gear stages down, so the oscillator runs fast and φ ramps at about K_dco × 32 / f_ref a cycle (0.32 cycle
at tt). A latch offset shifts φ and leaves its slope. The model is the deterministic time step from the
same start and settings, hence the same modulator and dither sequence. Nothing is subtracted and nothing
is clipped. A reference whose φ moves less than one cycle over the window, or a window under 32 cycles,
fails.

The self-tests run the model against itself over 64 starts (16 latch inputs over one cycle, each with 4
dither seeds). A 30% K_dco error either way must score over 20%, and a 0.05-cycle latch offset under 5%:

| Plant, 32 cycles | Starts | K_dco +30% over 20% | K_dco −30% over 20% | offset under 5% |
|---|---|---|---|---|
| test plant (unit tests), 32-code step | 64 | 0.969 | 0.969 | 0.922 |
| tt plant of run 1, 32-code step | 64 | 1.000 | 1.000 | 0.906 |
| tt plant of run 1, 32-code step | 128 | 0.984 | 0.992 | 0.883 |
| tt plant of run 1, 24-code step | 128 | 0.859 | 0.961 | 0.852 |
| tt plant of run 1, 16-code step | 128 | 0.859 | 0.797 | 0.758 |

A 40-cycle window with the 32-code step lifts the shares at tt to 0.992, 1.000 and 0.938 (128 starts).
One decision more or fewer moves φ by a whole cycle, so some starts are always misread at these lengths.
The misses are listed by the unit tests (tests/test_model_agreement.py), which fail as expected failures
while a share is under 1.

With the 32-code step the model loads on fall 8 to 12 instead of 8 to 10, so the transistor run must
cover 12 falls before its 32 logged cycles.
