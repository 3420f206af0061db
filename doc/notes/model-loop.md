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
| dtc_delay_s | s, every code | the DTC bench's sweep, monotonic, 128 or 256 codes, under half a reference period |
| latch_offset_s | s | the top's latch instance with the 32 mV (3 sigma) pair offset: reference edge after div edge at which pd_q turns, to 0.5 ps |
| latch_sense | +1 or −1 | +1 when div high at the clock edge gives pd_q = 1 |
| latch_delay_s | s | clock to pd_q, worst of the runs |
| div_high_cycles, read_cycles | oscillator cycles | divider at 4.2 GHz: high time after its edge, and the read instant to 1/8 cycle by three probes |
| ring_noise | rad²/Hz | one-sided S_phi by source (ring, header, DAC, bias) at the lock point of band_42 |

## Time step

Phases are in oscillator cycles, kept against the ideal output (k × FCW / 2^19) so that they hold their
precision over 2^20 cycles. In each reference period k:

- the logic's rising edge sets the registered part of the ratio;
- reference edge k reaches the latch at kT + dtc_delay_s[code], the code being the one the logic set for
  that edge, and the output phase there uses the frequency of the DAC code set half a period before;
- the latch input is x = θ(reference edge) − θ(div edge k); pd_q is the level of div at that instant, high
  for div_high_cycles after each div edge (an input outside the window is misread and counted as a slip),
  with the latch offset taken off and the sense applied;
- div edge k+1 comes N_k cycles after div edge k, N_k = ratio(pd_q), unless the decision reaches the
  divider (x plus the latch delay) after read_cycles, when the previous decision stays in the word;
- the logic's falling edge takes pd_q, and its new DAC code holds from the middle of period k.

The phase over a period is therefore the mean of the old and new codes' frequencies. Phase noise per
source can be added per period for cross-checks.

## Jitter

The quantizer gain K comes from the latch input's spread σ (K = √(2/π)/σ), and the decision noise
var(d − Kx) over K² is the in-band error of φ per sample. The closed-loop transfer of the sampled loop
is built from the PML's first-order loop, K/(1 − (1 − K)z⁻¹), the PI in the gear's own gains, the
oscillator's K_dco T (1 + z⁻¹)/2 /(z − 1) for the half-period code update, with H = A/(1 + A). The
output noise is:

- each oscillator source through |1 − H|², scaled from the ring's frequency to 4.2 GHz;
- the quantizer through |H|², from the spectrum of φ against the true phase that the time step gives
  sample by sample;
- the DAC's sigma-delta error (code less the PI's value) through the code-to-phase transfer.

Jitter is integrated from 10 kHz to 100 MHz at 4.2 GHz. The tracking gear is chosen among the stage
shifts that the logic takes (kp_stage_shift 0 to 3, ki_stage_shift 0 to 7 on the 5 MHz gear), keeping
the stable ones with a bandwidth of 10 kHz to 1 MHz, and the best is printed. With the landed logic the
realizable bandwidths are coarse (13, 17, 43, 164, 216 and 267 kHz in the range at the typical corner),
because each stage shift is a factor of 16 over four stages.

The DTC, reference buffer, latch and divider add no random jitter in the model: the plant has no noise
data for them. Their deterministic parts (DTC INL, latch offset, window and read timing) are in the time
step.

Checks in the tests: the floor from the transfer function at frac 0.437 lies within 1 dB of the time
step's own output (0.4 dB in the test), and the figure without 1/K² is 4 dB off; noise injected into the
time step follows |1 − H|² within 1 dB over 100 kHz to 100 MHz.

## Spurs

The sweep runs 30 channels (FCW 17 and 16 + 1/2, 1/3, 1/4, 1/5, each nearest word plus 21, 63, 210,
629, 2097 and 4194 words, that is 10.01, 30.04, 100.1, 299.9, 999.9 and 1999.9 kHz) in the acquisition
gear and in the chosen tracking gear, 60 lanes in one run, 2^15 cycles to settle and 2^20 recorded. The
nearest words of 1/3 and 1/5 are 1 and 2 words above them, so their q-th lines sit at q × offset plus
that (30.52 kHz for 1/3 + 21 words). Every line k × frac mod 1 for k = 1 to 24 lies exactly on a bin and
is read there with a rectangular window (a phase line of peak A reads 20 log10(A/2) dBc). The floor
beside it is the median of 256 bins either side, divided by ln 2 to give the mean power in the same
bin. The integer + 10 kHz channel is kept in the test cases.

## Lock check and a swapped latch

Before the long runs the bench runs the 4.2 GHz channel in the acquisition gear for 4096 cycles and
judges the second half: under 100 ppm, a phase span under 8 cycles and no slip. The first check uses a
straight-line DTC through two measured codes so that it comes before the DTC sweep, and the check is
repeated on the whole plant.

A swapped latch does not make the model lose frequency lock. The PML runs the other way until the latch
input passes div's falling edge, 5 cycles on, and then holds there, with every decision a misread of the
rising edge and the decision still reaching the divider 0.2 cycle before its read. So the check counts
slips as well as frequency error, and a swapped latch fails it on slips (1025 of 2048 cycles in the
test plant).

## Agreement with the transistors

model_error_pct compares a logged run of the loop after a 16-code frequency step, with the PI held in a
slow gear, against the mean of 32 model runs from the same start (same settings, so the same modulator
and dither sequences). The runs differ by a start spread of ±0.05 cycle and 0.02 cycle rms of latch
noise. The figure is the rms difference of the integrator less the ensemble's own spread, over the rms
departure of the logged integrator from its first value; φ's figure is printed beside it.

| Case (test plant, slow gear of two stages, starts ±0.2 to ±0.5 cycle) | 24 cycles | 48 cycles |
|---|---|---|
| K_dco 30% high, median | 14.6% | 24.7% |
| K_dco 30% low, median | 27.9% | 26.6% |
| latch offset 0.05 cycle, worst | 4.8% | 2.0% |

With the landed logic, φ carries the modulator's accumulated error as well as one period of dither, so
a 30% gain error changes few decisions in 24 cycles and the high side scores under 20%. The comparison
needs 48 cycles on the landed logic, and a start whose first latch input is clear of the threshold by
more than the start spread: a start within 0.05 cycle of it scored 47 to 88% for the offset case.

## Bench figures

The model bench prints these as "name = number" lines, and writes `plant.json`, `blocks.json`,
`model_summary.json` (the whole sweep and every line) and `phase_noise.png` into its run folder.

| Figure | Unit | Meaning |
|---|---|---|
| lock_error_ppm, lock_slips | ppm, decisions | lock check at 4.2 GHz, second half of 4096 cycles |
| jitter_ps | ps rms | 10 kHz to 100 MHz at 4.2 GHz, best tracking gear, the step size the logic tracks in |
| jitter_ring_ps, jitter_header_ps, jitter_dac_ps, jitter_bias_ps | ps rms | oscillator sources through 1 − H |
| jitter_quantizer_ps, jitter_dac_sigma_delta_ps | ps rms | the loop's own noise from the time step |
| jitter_whole_steps_ps | ps rms | whole steps, printed when the logic also offers fine steps |
| tracking_khz | kHz | −3 dB bandwidth of the chosen tracking gear |
| quantizer_gain, latch_sigma_cycles | 1, cycles | K and σ of the latch input in tracking |
| spur_dbc, spur_floor_dbc | dBc | worst line over the sweep and both gears, and the floor in its bin |
| worst_channel_fcw, worst_line_khz, worst_gear | word, kHz, gear | where the worst line is (gear 0 acquisition, 4 tracking) |
| spur_slips | decisions | misreads over the whole spur sweep |
| cpu_minutes | min | user and system time of the bench and its ngspice runs |

A loop that fails the lock check prints the lock figures and cpu_minutes and exits non-zero before the
DTC sweep or the long runs. A failed ring noise run leaves the jitter unprinted and the bench exits
non-zero after printing the spurs, which then run in the logic's own tracking gear.
