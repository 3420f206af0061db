# Phase-domain model of the loop

The model is a reference-rate time step of the whole loop around a plant measured at the corner, with the
loop logic stepped bit-true by its Python mirror. It gives lock, the quantizer's statistics, the spur
sweep and the agreement figure. Random jitter is not simulated: it is an estimate from the ring's phase
noise by source (kicks and .noise, see the ring noise bench) through the closed-loop transfers of the
sampled loop, plus the quantizer floor that the time step measures sample by sample.

## Plant

The model bench measures the plant at its corner and writes it to `plant.json` in its run folder.
`rhifrac.model.plant` reads it and refuses a missing, non-finite or garbled field.

| Field | Unit | Source run |
|---|---|---|
| corner, vdd, temp | name, V, °C | the corner |
| bands, codes, frequency_hz[band][code] | Hz | tuning runs: the band of 4.2 GHz by binary search at code 128, then codes 0, 64, 128, 192, 255 and two codes 8 either side of 4.2 GHz; a neighbouring band is added for channels within 8 codes of an end |
| band_42, k_dco_hz_per_lsb | Hz per code | slope over the 16 codes about 4.2 GHz, must be positive |
| dtc_delay_s | s, every code | one visit a code, each just after its change at the logic's instant (see the DTC table note), monotonic, 256 codes for the loop, code 0 early enough that pd_q leaves the DTC its 0.7 ns of precharge; a run fails when a code in use does not |
| latch_offset_s | s | the top's latch instance with the 32 mV (3 sigma) pair offset: reference edge after div edge at which pd_q turns, to 0.5 ps |
| latch_sense | +1 or −1 | +1 when div high at the clock edge gives pd_q = 1 |
| latch_delay_s | s | clock to pd_q, worst of the runs |
| div_high_cycles, read_cycles | oscillator cycles | divider at 4.2 GHz: high time after its edge, and the read instant to 1/8 cycle by three probes |
| ring_noise | rad²/Hz | one-sided S_phi by source (ring, header, DAC, bias) at the lock point of band_42 |

## Time step

Phases are in oscillator cycles, kept against the ideal output (k × FCW / 2^19) so that they hold their
precision over 2^20 cycles. In each reference period k:

- the delayed edge launches the ratio for either decision;
- reference edge k reaches the latch at kT + dtc_delay_s[code], the code being the one that decision k−1
  picked, and the output phase there uses the frequency of the DAC code set at the period's start;
- the latch input is x = θ(reference edge) − θ(div edge k); pd_q is the level of div at that instant, high
  for div_high_cycles after each div edge (an input outside the window is misread and counted as a slip),
  with the latch offset taken off and the sense applied;
- div edge k+1 comes N_k cycles after div edge k, N_k = ratio(pd_q), unless the decision reaches the
  divider (x plus the latch delay) after read_cycles, when the previous decision stays in the word;
- the logic's next rising edge takes pd_q, and its new DAC code holds for the whole of period k+1.

The phase over a period therefore comes from one code's frequency. Phase noise per
source can be added per period for cross-checks.

## Jitter

The quantizer gain K comes from the latch input's spread σ (K = √(2/π)/σ), and the decision noise
var(d − Kx) over K² is the in-band error of φ per sample. The closed-loop transfer of the sampled loop
is built from the PML's first-order loop, K/(1 − (1 − K)z⁻¹), the PI in the gear's own gains, the
oscillator's K_dco T z⁻¹/(z − 1) for the code that lands a period after its edge, with H = A/(1 + A). The
output noise is:

- each oscillator source through |1 − H|², scaled from the ring's frequency to 4.2 GHz;
- the quantizer through |H|², from the spectrum of φ against the true phase that the time step gives
  sample by sample;
- the DAC's sigma-delta error (code less the PI's value) through the code-to-phase transfer.

Jitter is integrated from 10 kHz to 100 MHz at 4.2 GHz. The tracking gear has its own words
(kp_track_mantissa and kp_track_shift, ki_track_mantissa and ki_track_shift). The bench tries 17
bandwidths from 10 kHz to 1 MHz, with Kp scaled from the 5 MHz acquisition gear in proportion to the
bandwidth and Ki in proportion to its square, at one, a half and a quarter of the acquisition gear's
Ki to Kp² ratio. Each gain is rounded to the largest 8-bit mantissa that fits. The stable ones with a
bandwidth of 10 kHz to 1 MHz are kept, and the one of least total jitter is printed. The floor is
measured at 100 kHz first and then again in the chosen gear, and the choice is made a second time on
the new floor.

Both PML step sizes are run: whole cycles, and 1/16 cycle in tracking (fine_steps). jitter_ps is the
step size that the model's settings run in tracking (fine), and jitter_whole_steps_ps and
jitter_fine_steps_ps give both. fine_share is the share of the fine floor run's edges that were in fine
steps.

The DTC, reference buffer, latch and divider add no random jitter in the model: the plant has no noise
data for them. Their deterministic parts (DTC INL, latch offset, window and read timing) are in the time
step.

Checks in the tests: the floor from the transfer function at frac 0.437 lies within 1 dB of the time
step's own output (0.4 dB in the test), and the figure without 1/K² is 4 dB off; noise injected into the
time step follows |1 − H|² within 1 dB over 100 kHz to 100 MHz.

## Spurs

The sweep runs 100 channels, integers and 1/2, 1/3, 1/4 and 1/5, each 1, 2, 5, 10, 21, 63, 210, 629,
2097 and 4194 words to either side, with the integer parts stepped from 14 to 19, in the acquisition gear
and in the tracking gear in the logic's own step size (fine), 200 lanes in one run, 2^14 cycles to settle
and 2^20 recorded. The lanes run on a plant with every band at codes 0, 128 and 255, the same grid that the
cold start uses, with the oscillator gain of the band of 4.2 GHz. Every fractional line is read at its
bin, and the largest bin off the line grid at least one word from the carrier is printed beside it, because
a wandering loop puts its tone between the lines. spur_dbc is the worse of the two. The note "Spur sweep
and model agreement" gives the definitions and their tests, and the note "Spur failures after the clocking change" the causes of
the tones found so far. The channels integer + 2 words and 1/2 + 2 words are kept in the test cases with
integer + 10 kHz.

## Lock check and a swapped latch

Before the long runs the bench runs the 4.2 GHz channel in the acquisition gear for 4096 cycles and
judges the second half: under 100 ppm, a phase span under 8 cycles and no slip. The first check uses a
straight-line DTC through the end codes so that it comes before the DTC sweep, and the check is
repeated on the whole plant.

A loop that fails the check prints the lock figures and cpu_minutes and exits non-zero, with no jitter
or spur figure, because the rms phase of a run that does not lock is not a jitter. The DTC sweep, the
ring noise, the cold start, the floor and the spur sweep are skipped, so a failed lock costs the block
runs and one lock run. A swapped latch loses frequency: in the test plant it gave 21,000 ppm and 1024
slips in 2048 cycles.

## Agreement with the transistors

model_error_pct is |s_model/s_transistors − 1| × 100, with s the least-squares slope of φ over at least
32 reference cycles after the loop bench's frequency step with the PI held two gear stages down. The
step is sized by the measured oscillator gain for a ramp of about 0.3 cycle a period, within 16 to 32
codes. The model is the deterministic time step from the same start with the same settings. Nothing is
subtracted and nothing is clipped. The loop bench prints the self-tests' shares beside the figure, over
64 starts of the corner's plant: the share at which a 30% high and a 30% low oscillator gain score over
20%, and the share at which a 0.05-cycle latch offset scores under 5%. The note "Spur sweep and model
agreement" has the unit tests' shares and their listed misses.

## Bench figures

The model bench prints these as "name = number" lines, and writes `plant.json`, `blocks.json`,
`model_summary.json` (the whole sweep and every line) and `phase_noise.png` into its run folder.

| Figure | Unit | Meaning |
|---|---|---|
| lock_error_ppm, lock_slips | ppm, decisions | lock check at 4.2 GHz, second half of 4096 cycles |
| lock_span_cycles | cycles | printed only when the loop does not lock |
| div_high_cycles, div_read_cycles, dtc_fit_ps | cycles, ps | the divider's measured timing and the worst miss of the DTC table |
| bias_settle_ns | ns | bias enabled with fast held, to 1% of its final gate drive (transistor run) |
| coldstart_us | µs | reset release to the lock flag, the RTL's start-up around the plant with every band |
| jitter_ps | ps rms | 10 kHz to 100 MHz at 4.2 GHz, best tracking gear, fine steps |
| jitter_ring_ps, jitter_header_ps, jitter_dac_ps, jitter_bias_ps | ps rms | oscillator sources through 1 − H |
| jitter_quantizer_ps, jitter_dac_sigma_delta_ps | ps rms | the loop's own noise from the time step |
| jitter_whole_steps_ps, jitter_fine_steps_ps | ps rms | the best tracking gear for each step size |
| tracking_khz, tracking_whole_steps_khz, tracking_fine_steps_khz | kHz | −3 dB bandwidth of the chosen tracking gear |
| quantizer_gain, pml_gain, latch_sigma_cycles, fine_share | | K, K times the mean PML step, σ of the latch input, share of edges in fine steps |
| spur_dbc | dBc | the worse of the worst line and the worst off-grid bin, acquisition and tracking |
| spur_line_dbc, spur_floor_dbc, worst_channel_fcw, worst_line_khz, worst_gear | | the worst line, the floor in its bin, and where it is (gear 0 acquisition, 4 tracking) |
| spur_off_grid_dbc, off_grid_floor_dbc, off_grid_channel_fcw, off_grid_khz, off_grid_gear | | the worst off-grid bin and where it is |
| spur_acquisition_dbc, spur_tracking_dbc | dBc | spur_dbc of each gear's lanes |
| spur_highest_floor_dbc, spur_slips, spur_cycles | | the highest floor beside a line, misreads over the sweep, the record length |
| cpu_*_minutes, cpu_minutes | min | each part's user and system time, ngspice included, and the whole bench's |

A failed ring noise run leaves the jitter unprinted and the bench exits non-zero after printing the
spurs, which then run in the 100 kHz tracking gear. A cold start that cannot run leaves coldstart_us
unprinted and the bench exits non-zero after the other figures.

## Failures met

- The plant refused the 8-bit DTC at every corner, because its top codes fire 2.5 to 3.2 ns after the
  reference edge, past the logic's falling edge. Only the codes that the loop reaches (M + 2 + u up to
  5.06 cycles) must fire before it, so the plant now asks only that code 0 fires in the first half of
  the period and the top code within it, and the time step fails a run in which a code in use fires
  after half a period.
- A sweep of all 256 DTC codes took more than 7 CPU minutes at the typical corner, so the bench builds
  the table from 17 codes (see the note on the model's DTC table).
- The ring noise bench refuses the ring with the resistor feed, because it counts the ring's supply
  header and finds none. The model bench then prints no jitter and exits with an error after the spurs.
