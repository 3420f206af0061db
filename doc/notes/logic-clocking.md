# Clocking of the loop core

The loop core (`rtl/loop_logic.sv` with `mash111`, `pml` and `pi_filter`) keeps its whole state on the
rising edge of ref_direct, the reference ahead of the DTC. The latch takes its decision on the delayed
edge (ref_clk), and pd_q holds decision k from delayed edge k until delayed edge k+1. Rising edge k+1 of
ref_direct comes before delayed edge k+1 by at least the DTC's code-0 delay, so every state register
(MASH, S, φ, the PI and its gears, the gain estimate and the start logic) samples decision k there.

Two words are needed before that edge, so each is launched as a pair, one word for either decision, and
pd_q picks one combinationally.

| Word | Launched on | Picked by | Used for |
|---|---|---|---|
| DTC code | falling edge k of ref_direct | decision k | reference edge k+1 |
| ratio | delayed edge k (rising ref_clk) | decision k | the divider cycle that ends at div edge k+1 |
| DAC code, S, φ, PI, gain estimate, gears | rising edge k+1 of ref_direct | decision k (sampled) | reference period k+1 |

This is the plan's timeline: decision k sets the divider cycle that ends at div edge k+1, and the DTC
code of edge k+1 depends on decision k through the fraction of S after it. The ratio pair is formed on
ref_direct from the state after rising edge k and copied at delayed edge k, so the crossing is a plain
register-to-register path of at least the code-0 delay. No falling-edge flop has a reset, because the
library has none; while rst_n is low the outputs are held at the frequency word's integer part (ratio)
and zero (DTC code), and the DTC pair also takes zero on a falling edge in reset, so the release cannot
change the code under the first reference edge.

## Timing

Let δ be the DTC delay of an edge after ref_in, t_l the latch's clock-to-q and T = 4 ns.

- pd_q setup at rising edge k+1: pd_q arrives at δ_k + t_l after edge k, so the setup is T − δ_k − t_l
  less the mux and flop setup.
- pd_q hold: pd_q changes at δ_{k+1} + t_l after rising edge k+1. With the code-0 delay of about 195 ps at
  the fast corner (review run, schematic), the clock insertion of the core must stay under about 0.15 ns.
- DTC code: launched half a period after rising edge k and picked when pd_q arrives. It must settle
  0.7 ns before ref_in k+1 closes the DTC's pass gates, which is the precharge that refbuf sizes at the
  slow corner. The rule is δ + t_l ≤ T − 0.7 ns for every code the core emits.
- The core never emits more than min(255, ⌊5.5 c⌋) codes, with c the gain estimate in codes per cycle.
  With a correct estimate that is 5.5 oscillator periods, 1.53 ns at 3.6 GHz, so with the slow corner's
  base delay of 523 ps and latch delay of 58 ps (review runs, schematic with junction areas) pd_q comes
  by 2.11 ns and leaves 1.89 ns. The rule breaks only when c runs 78% high. The delay asked of the DTC
  never exceeds 5.06 cycles, because |M| < 2, so the clamp is a bound for timing and does not bind in
  normal operation.
- Ratio word: the divider reads its word 5.1 to 5.4 of its own cycles after its edge, and the PML keeps
  that edge within 1.6 cycles of the delayed edge. The launch at delayed edge k therefore leads the read
  by at least 3.5 cycles (0.73 ns at 4.8 GHz), and the next launch, a divider period of at least 10
  cycles later less 1.6 cycles, follows the read by at least 3 cycles (0.63 ns at 4.8 GHz).

## Behaviour added with the clocking

- S saturates at −2^15 and 2^15 − 1 cycles instead of wrapping. The divider keeps its ±1 there, so S stops
  counting it, but φ keeps its sign.
- The gain estimate learns only on edges whose decision was taken in fine steps. It is taken from
  dtc_gain on the first edge out of reset and kept through loads, realigns and whole steps. The step
  schedule counts learning edges only.
- In any gear above acquisition, |φ| > 8 cycles restages the gears and pulses fallback. The integrator
  stops while φ lies outside its ±128-cycle clamp.
- The contract's controls (loop_enable, realign, clear_s, integrator_load, integrator_add, restage,
  hold_acq, fine_enable, ratio_override) are sampled on the rising edge like pd_q. With the loop open the
  ratio is the word's integer part plus the modulator, and the DAC follows the integrator. While
  realigning the PML steps the divider by whole cycles without counting them in S, and S loads
  pml_preset once two decisions differ. Any end of fine steps rounds S up to whole cycles, which leaves
  the divider's count as it was.

In preset mode the sequencer drives the start on the core's edge after it leaves BIAS:
integrator_load with CTRL.code, loop_enable, realign and clear_s. The loop bench's co-simulation wrapper
runs that start on a set-up clock before the reference (note "The whole logic top in the loop bench"),
and its DAC output holds the preset code until the load.

## Mirror and model

The Python mirror (`rhifrac/model/logic.py`) keeps its arithmetic: one fall() call is falling edge k
(the DTC code picked by decision k) and the update of rising edge k+1, and rise() gives the ratio pair of
delayed edge k. Controls go in through `control()` before the fall() whose rising edge samples them, and
the preset start is the default. With setup_edges and idle_edges the mirror runs the wrapper's set-up
clock before its first fall. `tests/test_logic_mirror.py` compares both mirrors with a Verilator trace
of the core bit for bit on 19 cases, one of them with pd_q arriving after the falling edge, and checks
the wrapper's outputs and cycle log against the mirror's set-up start on two more.

The model's time step now holds the DAC code that decision k sets for the whole of period k+1, in
`rhifrac/model/loop.py` and in the transfers of `rhifrac/model/jitter.py` (oscillator K_dco T z⁻¹/(z − 1)
instead of the half-period form). A code in use must satisfy the DTC rule above with the plant's
latch_delay_s, which replaces the half-period limit in the time step, the plant reader and the loop
bench. In the agreement self-test a 30% low K_dco now scores a median of 31.3% over 48 cycles instead of
17.2%, so it is no longer a listed miss (unit test plant, model).

## Loop bench at the typical corner

The loop bench at tt_0v70_25c on this clocking (commit f049df0, schematic blocks with the logic
co-simulated, model from the same start):

| Figure | Value | Limit |
|---|---|---|
| freq_error_ppm, settling run | 16.24 | 500 |
| phase_span_cycles, settling run | 0.583 | 4 |
| transistor_count_errors | 0 | 0 |
| transistor_decision_errors (of 29 judged) | 0 | 0 |
| transistor_correction_ok | 1 | 1 |
| transistor_load_edge | 10 | |
| model_error_pct (25 cycles) | 0.0 | 20 |
| cpu_minutes (transistor run 31.6) | 35.7 | |

S loads on rising edge 10 of the transistor run, 2.5 reference periods after the eighth fall of the
old clocking, because the loop stays open through reset and the realign takes one more edge. The
transistor run therefore leads by 11 cycles instead of 8, which costs about 3 CPU minutes. The model
reproduces the 25 logged cycles exactly, so the time step and the mirror follow the co-simulated core.

## Model bench at the typical corner

The model bench at tt_0v70_25c after the loop bench (commit 8b77491, model estimate on schematic block
runs at the corner) gives 1.596 ps of jitter in fine steps (ring 0.810, quantizer 1.133, DAC sigma-delta
0.755 ps) at a 416.6 kHz tracking gear, and a worst spur of −40.45 dBc (1/5 + 210 words in the
acquisition gear, floor −47.92 dBc), in 9.7 CPU minutes. The whole run of commit 216ec95 gave 1.36 ps
and −33.1 dBc there. The spur gains from the gain estimate that no longer wanders in whole steps. Of the
jitter terms, the DAC sigma-delta is the one that the clocking changes directly (0.755 ps against 0.38
to 0.57 ps over the corners at c68c79f): a code held for a whole period no longer averages two
successive codes, which put a zero at half the reference rate.

## Failures met

- The array mirror's shortcut for settled gears skipped the stage count of a lane held in acquisition
  by hold_acq, so the gear climbed early after the hold. It now counts a held lane as settled only with
  its count at zero.
- Random decisions never reach the tracking gear any more, because φ passes 8 cycles within a stage and
  the gears fall back. The trace cases that need tracking take their decisions from a reference-rate
  closed loop.
