# rhifrac datasheet

rhifrac synthesizes 3.6 to 4.8 GHz from a 250 MHz reference for a 7 nm-class SoC core clock. A
four-stage ring oscillator with a 4-bit capacitor band and an 8-bit current DAC is divided by a
multi-modulus divider and compared with the reference by one StrongARM latch. The latch's ±1 decision
is added into the divide ratio of the cycle in progress (the phase-minimization loop), so the divided edge
stays within a few oscillator cycles of the reference. The DTC in the reference buffer delays each edge by
δ = M + 2 + u periods, the modulator's accumulated error M plus a constant and one period of dither u, so
the latch sees neither. The phase error φ = D + M − δ in cycles (D is the sum of the corrections applied
to the divider) drives a PI filter, and a second-order sigma-delta dithers the DAC code. In the tracking
gear the PML steps by 1/16 cycle, with the integer carries in the ratio and the fraction in the DTC.

This is a first cut on the schematic. Nothing is drawn, so every figure is from the schematic with
estimated wire loads (0.15 fF a net), and the rows at doubled wire loads stand in for layout.

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference from the pad (50 ohm source, 100 ps edges in the benches) |
| dtc[7:0] | in | DTC code for the next reference edge, higher is later, changed on the falling edge of ref_direct |
| ratio[4:0] | in | divide ratio of the cycle in progress, 8 to 31 |
| band[3:0] | in | oscillator band, higher is faster |
| code[7:0] | in | DAC code, higher is faster |
| bias_en, bias_fast | in | bias enable, and the start-up bypass of the bias filter |
| gate_en | in | output clock enable, synchronised inside the gate |
| ref_direct | out | reference ahead of the DTC, clock of the loop logic and of the monitor window |
| ref_clk | out | DTC-delayed reference, clock of the latch only |
| pd_q | out | held latch decision, 1 when div was high at the ref_clk edge (divided edge early) |
| div | out | divided clock |
| clk_outp, clk_outn | out | output clock, 50 fF per side |
| mon_clk | out | output divided by 16, for the monitor |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

| Block | File | Devices | Design |
|---|---|---|---|
| refbuf | `spice/refbuf.sp` | see the file | resistor-starved ramp with an 8-bit bank of switched capacitors latched while the ramp runs, span of 5.5 periods at 3.6 GHz, output ahead of the DTC |
| bias | `spice/bias.sp` | 15 | beta multiplier with triode-NMOS degeneration and a filter; nothing draws on it since the DAC switches between rails |
| dac | `spice/dac.sp` | see the file | binary units of a rail-switched PMOS and a resistor into the ring supply, 0.46 of the feed's conductance at full scale |
| ring | `spice/ring.sp` | see the file | four pseudo-differential stages fed from vdd through 7.5 Ω, PMOS capacitor band in 1:2:4:8 units |
| mmd | `spice/mmd.sp` | see the file | true single-phase ripple counter with a dynamic match node, whole word taken 5.5 cycles after the div edge |
| latch | `spice/latch.sp` | see the file | buffered div input, StrongARM with a NAND hold latch, input pair offset by delvtrand in the loop bench |
| clkgate | `spice/clkgate.sp` | 16 | enable latched on the output clock, gating only while the clock is low |
| outbuf | `spice/outbuf.sp` | 12 | two-stage buffer with a cross-coupled first stage |
| prescaler | `spice/prescaler.sp` | 28 | four single-phase divide-by-2 stages |

## Loop logic

| Module | Function |
|---|---|
| `rtl/mash111.sv` | 19-bit MASH 1-1-1 of the frequency word's fraction, output −3 to +4 |
| `rtl/pml.sv` | ratio from the latch decision, S in whole or 1/16 steps, M from the modulator's state, DTC code floor((M + 2 + u)·c) with a sign-LMS gain c, φ |
| `rtl/pi_filter.sv` | PI filter with a 32-bit integrator fraction, gear stages to separate tracking gains, second-order ΣΔ to the DAC |
| `rtl/loop_logic.sv` | top: reset release, gear stepping, fine steps in tracking, outputs |

The logic runs on ref_direct and keeps its state on the rising edge, where pd_q has held its decision
since the last delayed edge. The DTC code of the next edge is launched for either decision on the falling
edge of ref_direct and the ratio for either decision on the delayed edge, and pd_q picks both
combinationally. The DTC code stops at 5.5 cycles of the gain estimate. The acquisition gear uses Kp = 12 codes and
Ki = 1/4 code per cycle at 1.8 MHz per LSB, scaled inversely with the oscillator gain measured at the
corner, for a 5 MHz loop.

## Measured figures

The figures come from the whole run of `.ci/run` at commit 216ec95 in a clean clone with an empty HOME,
read from its run folders, except the settling run from FCW 19.2, which is the make target
`make loop-top`. Each names its bench and whether it is from the schematic or a model estimate on
schematic block runs made at that corner. Nothing is drawn yet, so no figure is from an extracted layout.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Limit | Bench, source |
|---|---|---|---|---|---|
| lowest frequency, all bands (GHz) | 2.587 | 2.365 | 2.741 | at most 3.6 | tuning, schematic |
| highest frequency, all bands (GHz) | 7.113 | 5.753 | 8.691 | at least 4.8 | tuning, schematic |
| least overlap of adjacent bands (% of a step) | 58.6 | 52.2 | 50.7 | at least 20 | tuning, schematic |
| K_dco at 4.2 GHz, whole top (MHz per code) | 2.47 | 1.97 | 2.95 |  | loop, schematic |
| locked frequency error at 4.2 GHz, last 1 µs (ppm) | 3.45 | 14.19 | 10.57 | at most 500 | loop, settling run on fitted stand-ins |
| output phase span at 4.2 GHz, last 1 µs (cycles) | 0.40 | 0.50 | 0.48 | at most 4 | loop, settling run on fitted stand-ins |
| locked frequency error at 4.8 GHz from reset (ppm) | 12.13 | 8.85 | 15.46 |  | `make loop-top` at commit 9223961, settling run on fitted stand-ins |
| divider count errors in the transistor cycles | 0 | 0 | 0 | 0 | loop, transistors with the logic co-simulated |
| decisions against the divided edge, errors | 0 | 0 | 0 | 0 | loop, transistors with the logic co-simulated |
| model against the transistor cycles (%) | 0.00 | 0.00 | 0.00 | at most 20 | loop, model on schematic block runs |
| DTC span (ps) | 2235 | 2927 | 1595 | at least 1530 | dtc, schematic |
| DTC INL over one period of codes (% of a 4.8 GHz period) | 0.36 | 0.28 | 0.44 | at most 1 | dtc, schematic |
| DTC settling at the code change (ps) | 0.030 | 0.139 | 0.054 | at most 0.5 | dtc, schematic |
| latch kickback on div (mV) | 1.8 | 1.0 | 2.6 | at most 50 | latch, schematic |
| divider count errors, ratios 10 to 24, 3.0 to 7.0 GHz | 0 | 0 | 0 | 0 | mmd, schematic |
| div high after its edge, least (cycles) | 5.003 | 5.002 | 5.003 | at least 5 | mmd, schematic |
| div low before its edge, least (cycles) | 4.992 | 4.991 | 4.993 | at least 5, open | mmd, schematic |
| jitter, 10 kHz to 100 MHz at 4.2 GHz (ps) | 1.36 | 1.65 | 1.32 | at most 5 | model estimate on schematic block runs |
| tracking bandwidth chosen (kHz) | 414 | 415 | 311 |  | model estimate |
| worst fractional spur (dBc) | −33.1 | −34.8 | −33.8 | at most −35, open | model estimate on schematic block runs |

The jitter and spur rows have three recorded attempts (note "Jitter and spur attempts"). With
the DTC cancelling the modulator's error, the repaired DAC and ring feed, and fine PML steps in tracking,
the model gives 1.32 to 1.65 ps over the corners against 5 ps, and the worst spur stays at −33.1 to
−34.8 dBc against −35 dBc.

## Not built yet

The cold start, the band search, sequencer, lock and loss-of-reference detection, monitor and register
block, the logic bench and the OpenROAD flow, the gate, power and prescaler benches, and the planted faults
of the gate and the logic. Each stands in `signoff/pending` with its reason, as do the spur row, the
divider's low time and the two missed self-tests of the agreement metric.

The schematics carry no junction areas yet, so no device has junction capacitance. With areas estimated
from the fin count, the ring's top band at the slow corner falls to 4.84 GHz, and the latch, the DTC and the
divider miss rows at that corner (note "Junction areas"). Every figure above is therefore from schematics
without junction capacitance, and the item stands in `signoff/pending`.
