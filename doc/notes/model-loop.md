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

The sweep runs 30 channels (FCW 17 and 16 + 1/2, 1/3, 1/4, 1/5, each nearest word plus 21, 63, 210,
629, 2097 and 4194 words, that is 10.01, 30.04, 100.1, 299.9, 999.9 and 1999.9 kHz) in the acquisition
gear and in the chosen tracking gear of both step sizes, 90 lanes in one run, 2^14 cycles to settle
and 2^19 recorded. The time step costs about 0.4 ms of CPU a reference period whatever the number of
lanes, so both step sizes share the run. The
nearest words of 1/3 and 1/5 are 1 and 2 words above them, so their q-th lines sit at q × offset plus
that (30.52 kHz for 1/3 + 21 words). Every line k × frac mod 1 for k = 1 to 24 lies exactly on a bin and
is read there with a rectangular window (a phase line of peak A reads 20 log10(A/2) dBc). The floor
beside it is the median of 256 bins either side, divided by ln 2 to give the mean power in the same
bin. The integer + 10 kHz channel is kept in the test cases.

## Lock check and a swapped latch

Before the long runs the bench runs the 4.2 GHz channel in the acquisition gear for 4096 cycles and
judges the second half: under 100 ppm, a phase span under 8 cycles and no slip. The first check uses a
straight-line DTC through the end codes so that it comes before the DTC sweep, and the check is
repeated on the whole plant.

A loop that fails the check is reported, not stopped with an error. The bench prints the lock figures
and a jitter_ps of that run, the rms of the output phase against the ideal over the judged half in ps
at 4.2 GHz, notes on stderr that the long runs were not run, and exits 0. The DTC sweep, the ring noise,
the floor and the spur sweep are skipped, so a failed lock costs the block runs and one lock run.

On the landed logic a swapped latch held its frequency on div's falling edge, every decision a misread,
so the check counts slips as well as frequency error. On the repaired logic a swapped latch also loses
frequency: in the test plant it gave 21,000 ppm, 1024 slips in 2048 cycles and a lock-run jitter_ps of
about 51,000 ps.

## Agreement with the transistors

model_error_pct compares a logged run of the loop after a 16-code frequency step, with the PI held in a
slow gear, against the mean of 32 model runs from the same start (same settings, so the same modulator
and dither sequences). The runs differ by a start spread of ±0.05 cycle and 0.02 cycle rms of latch
noise. The figure is the rms difference of the integrator less the ensemble's own spread, over the rms
departure of the logged integrator from its first value; φ's figure is printed beside it.

| Case (test plant with an 8-bit DTC, slow gear of two stages, starts ±0.2 to ±0.5 cycle) | 24 cycles | 48 cycles |
|---|---|---|
| K_dco 30% high, median | 33.4% | 28.3% |
| K_dco 30% low, median | 22.7% | 17.2% |
| latch offset 0.05 cycle, worst | 5.32% | 1.66% |

On the repaired logic φ is S less the offset and the dither, so a gain error shows within 24 cycles on
both sides. Two self-tests fail and are kept: the low gain scores a median of 17.2% over 48 cycles,
under the 20% that a model error of 30% must reach, and the offset case scores 5.32% at worst over 24
cycles, above 5%. The runs of the ensemble load on their own first change of decision, so each is
aligned on its own load edge.

## Bench figures

The model bench prints these as "name = number" lines, and writes `plant.json`, `blocks.json`,
`model_summary.json` (the whole sweep and every line) and `phase_noise.png` into its run folder.

| Figure | Unit | Meaning |
|---|---|---|
| lock_error_ppm, lock_slips | ppm, decisions | lock check at 4.2 GHz, second half of 4096 cycles |
| lock_span_cycles | cycles | printed only when the loop does not lock |
| dtc_fit_ps | ps | worst miss of the DTC table at its measured codes |
| jitter_ps | ps rms | 10 kHz to 100 MHz at 4.2 GHz, best tracking gear, the step size the logic tracks in (fine); for a loop that does not lock, the rms output phase of the lock run |
| jitter_ring_ps, jitter_header_ps, jitter_dac_ps, jitter_bias_ps | ps rms | oscillator sources through 1 − H |
| jitter_quantizer_ps, jitter_dac_sigma_delta_ps | ps rms | the loop's own noise from the time step |
| jitter_whole_steps_ps, jitter_fine_steps_ps | ps rms | the best tracking gear for each step size |
| tracking_khz, tracking_whole_steps_khz, tracking_fine_steps_khz | kHz | −3 dB bandwidth of the chosen tracking gear |
| quantizer_gain, pml_gain, latch_sigma_cycles | 1, 1, cycles | K, K times the mean PML step, and σ of the latch input in tracking |
| fine_share | 1 | share of the fine floor run's edges in fine steps |
| spur_dbc, spur_floor_dbc | dBc | worst line over the sweep, acquisition and tracking in the logic's step size, and the floor in its bin |
| spur_whole_steps_dbc, spur_fine_steps_dbc | dBc | the same worst line for each step size |
| worst_channel_fcw, worst_line_khz, worst_gear | word, kHz, gear | where the worst line is (gear 0 acquisition, 4 tracking) |
| spur_slips | decisions | misreads over the whole spur sweep |
| cpu_blocks_minutes, cpu_lock_minutes, cpu_dtc_minutes, cpu_floor_minutes, cpu_ring_noise_minutes, cpu_jitter_minutes, cpu_spurs_minutes | min | each part's user and system time, ngspice included |
| cpu_minutes | min | user and system time of the bench and its ngspice runs |

A loop that fails the lock check prints the lock figures, jitter_ps and cpu_minutes and exits 0 before
the divider and DTC runs or the long runs. That first check runs on a straight-line DTC and the
divider's design timing (high for 5 cycles, read at 5.4), and the lock figures of the whole run at commit
5784d56 were the same with the measured divider at every corner. A failed ring noise run leaves the jitter unprinted and the bench exits
non-zero after printing the spurs, which then run in the 100 kHz tracking gear.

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
