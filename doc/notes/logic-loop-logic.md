# Loop logic

The loop logic runs on ref_direct, the reference ahead of the DTC. Its state moves on the rising edge,
and only the latch decision pd_q comes from the delayed edge. The Python mirror `rhifrac/model/logic.py`
follows the RTL bit for bit, and `tests/test_logic_mirror.py` checks it against a Verilator trace of
`rtl/loop_logic.sv` on every output and on the internal registers. The edges, the timing argument and
the controls are in the note on the clocking of the loop core.

## Timing

| Output | Changes | Holds the value for |
|---|---|---|
| ratio[4:0] | both words launched on delayed edge k, then pd_q of edge k picks one | the divider cycle that ends at div edge k+1 |
| dtc[7:0] | both codes launched on falling edge k, then pd_q of edge k picks one | reference edge k+1 |
| code[7:0] | rising edge k+1 | reference period k+1 |
| running, phi, gear, fine, fallback, integrator_code | rising edge | |

The launched words are fcw[23:19] + y + the carry of S for either decision. While the core is in reset
the ratio is the word's integer part. The filter takes the phase error of the edge before, which keeps
pd_q out of every path through the multipliers.

## Phase error and DTC code

Let the latch input of edge k be x_k = phi_true + delta_k - M_k - D_k in oscillator cycles, positive
when the divided edge is early (pd_q = 1, ratio base + 1). D_k is the sum of the corrections applied to
the divider before edge k, and M_k the sum of y - frac over the divider cycles before edge k.

- delta_k = M_k + 2 + (D_k - S_k) + u_k is the delay that the DTC is asked for. u_k is the top 19 bits of
  an xorshift32 state as a fraction of a cycle, divided by 8 in fine steps.
- dtc = floor(delta_k * c), limited to 255, with c the gain estimate in codes per cycle.
- phi_k = D_k + M_k - delta_k = S_k - 2 - u_k. M and D cancel, so x_k = phi_true - phi_k, and the DTC
  removes both the modulator's error and the fraction of S from the latch.

S counts in 1/16 cycle, and D is S rounded up. D - S then lies in 0 to 15/16, so with M > -2 the delay
stays within 0 to 5.06 periods and the code is never negative. With S rounded down the delay would fall
below zero whenever M < -1.1.

M comes from the modulator, M = -(a3 - 2 a3_d + a3_dd) / 2^19 from its third accumulator and that
accumulator delayed once and twice. Taken from the registers between two rising edges, it equals the sum
of y - frac over every output since the modulator's reset up to the y in the ratio at that moment, which
is M for the next edge's delay. The first modulator output reaches the ratio at the delayed edge after
the first rising edge out of reset. The cycles before it shift M by a constant that the PML absorbs, and the test checks the
identity exactly on the RTL trace. Nothing clears M. A load clears only S.

## Start

After reset the loop is open: S, the filter and the gears hold, the ratio is the word's integer part
plus the modulator and the DAC follows the integrator. With loop_enable and a realign pulse the PML
steps the divider by whole cycles without counting them, and S loads on the first rising edge whose
decision differs from the one before, because only then is the divided edge at the latch. S loads
pml_preset + 2, so that phi starts at pml_preset - u, and the filter resumes from its integrator in the
acquisition gear. The sequencer's preset start loads the integrator with CTRL.code on the same edge as
the realign.

## Fine steps

With fine_enable set, S steps by 1/16 cycle from the edge on which the gear reaches tracking. The divider
takes a carry only when S crosses a whole cycle. Sixteen decisions of one sign in fine steps round S up
to whole cycles at once and restage the gears from acquisition, because a fine step follows at most 0.4%
of the frequency. Any other end of fine steps rounds S up the same way. Fine steps resume when the gears
reach tracking again.

In the reference-rate test loop (channel 16.8, tracking Kp 192/2^9 and Ki 160/2^19, latch noise 0.02
cycle), the variance of phi in tracking fell from 0.38 to 0.0038 cycle², and a jump of 0.1 cycle a
reference period left fine steps 15 edges later (model, not schematic).

## Gain estimate

The estimate c steps by c / 2^shift on every decision taken in fine steps, down when pd_q times the sign
of the M that the edge's delay used is positive, up when it is negative, and not at all when M = 0. A
gain too high delays the reference edge by (c / c_true - 1) M beyond M, so for M > 0 the divided edge
reads early. The correlation uses the sign of M alone, because the dither is meant to move the
decisions. In whole steps the estimate holds, because there it wandered by ±15% near 1/2 and 1/4.

c takes dtc_gain on the first edge out of reset only and is kept through loads and realigns. The shift
starts at lms_shift and rises by one every 2048 learning edges until lms_final_shift. In the
reference-rate test loop (ideal ring at 1.8 MHz a code, true gain 40 or 17.1 codes a cycle, estimate
started at 24, channels 16.8, 19.2, 14.99 and 17.33, fine steps in tracking), the mirror stays within
3% from 80 µs on (model, not schematic).

## DAC sigma-delta

The 16 bits below the DAC code go through second-order error feedback, code = level + 2 e1 - e2 - e. With
the level clamped to 0 to 255 codes and the loop dropped to first order within one code of either end,
the sum before the quantizer stays inside 0 to 256 codes, so the quantizer never saturates and the error
stays within one code. A change of order can lose up to one code-period of accumulated error. The level
crosses 1 or 254 codes only when the filter moves through them, so this is rare.

## Settings and controls

| Port | Bits | Format |
|---|---|---|
| fcw | 24 | 5 integer and 19 fractional bits |
| pml_preset | 8 | signed cycles of phase error at a load |
| dtc_gain | 24 | start of the gain estimate, codes a cycle, Q8.16, taken at reset |
| lms_shift, lms_final_shift | 5, 5 | first and last step shift of the estimate |
| dither_seed | 32 | xorshift32 seed, 0 takes 0x2545F491 |
| kp_mantissa, kp_shift | 8, 5 | Kp of the acquisition gear, codes a cycle |
| ki_mantissa, ki_shift | 8, 5 | Ki of the acquisition gear, codes a cycle a reference period |
| kp_stage_shift, ki_stage_shift | 2, 3 | extra shift for each of gears 1 to 3 |
| kp_track_mantissa, kp_track_shift | 8, 5 | Kp of the tracking gear (4) |
| ki_track_mantissa, ki_track_shift | 8, 5 | Ki of the tracking gear |
| loop_enable | 1 | level, closes the loop |
| realign | 1 | pulse, drops running until S loads again |
| clear_s | 1 | pulse, S := pml_preset |
| integrator_load, load_code | 1, 8 | pulse, integrator := load_code, sigma-delta cleared |
| integrator_add, add_codes | 1, 18 | pulse, integrator += add_codes (Q10.8 signed), saturating |
| restage | 1 | pulse, acquisition gear |
| hold_acq | 1 | level, holds the acquisition gear |
| fine_enable | 1 | level, 1/16-cycle steps in the tracking gear |
| ratio_override, ratio_value | 1, 5 | level, ratio := ratio_value with S and the estimate held |

Each gear but tracking lasts 512 reference cycles. The integrator is Q8.32 codes and phi is limited to
±128 cycles before the gains. The mirror takes band, preset_code, hold_acq and fine_steps as settings,
as the co-simulation wrapper does before it writes them into CTRL.

## Failures met

- A single step size could not both settle and hold. In the same test loop a fixed shift of 11 first came
  within 3% at 12 to 29 µs but then wandered to 6.5%, and a fixed shift of 13 took 67 to 190 µs to come
  within 3%. The step schedule fixed both.
- A test loop whose true gain put delta c past 255 codes biased the estimate, because clamped codes do not
  follow M. The DTC's 255 codes must span the 5.06 periods of delta, so the test keeps its gains inside.
