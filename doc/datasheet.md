# rhifrac datasheet

rhifrac synthesizes 3.6 to 4.8 GHz from a 250 MHz reference for a 7 nm-class SoC core clock. A
four-stage ring oscillator with a 4-bit capacitor band and an 8-bit current DAC is divided by a
multi-modulus divider and compared with the reference by one StrongARM latch. The latch's ±1 decision
is added into the next divide ratio (the phase-minimization loop), so the divided edge stays within a few
oscillator cycles of the reference. The sum of the decisions S, the modulator's known accumulated error M
and the known DTC dither δ give the oscillator's phase error φ = S + M − δ/T in cycles, and a PI filter
on φ drives the DAC.

This is a first cut on the schematic. Nothing is drawn, so every figure is from the schematic with
estimated wire loads (0.15 fF a net), and the rows at doubled wire loads stand in for layout.

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference from the pad (50 ohm source, 100 ps edges in the benches) |
| dtc[6:0] | in | DTC code for the next reference edge, higher is later |
| ratio[4:0] | in | divide ratio of the cycle in progress, 8 to 31 |
| band[3:0] | in | oscillator band, higher is faster |
| code[7:0] | in | DAC code, higher is faster |
| bias_en, bias_fast | in | bias enable, and the start-up bypass of the bias filter |
| gate_en | in | output clock enable, synchronised inside the gate |
| ref_clk | out | DTC-delayed reference, clock of the latch and of the loop logic |
| pd_q | out | held latch decision, 1 when div was high at the ref_clk edge (divided edge early) |
| div | out | divided clock |
| clk_outp, clk_outn | out | output clock, 50 fF per side |
| mon_clk | out | output divided by 16, for the monitor |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

| Block | File | Devices | Design |
|---|---|---|---|
| refbuf | `spice/refbuf.sp` | 29 | starved inverter ramp with a 7-bit bank of switched capacitors, three output inverters |
| bias | `spice/bias.sp` | 15 | beta multiplier with triode-NMOS degeneration, 1 Mohm and 14 pF filter with a transmission-gate bypass |
| dac | `spice/dac.sp` | 32 | binary PMOS current DAC into the ring supply, about 35% of the header current at full scale |
| ring | `spice/ring.sp` | 59 | four pseudo-differential stages from a PMOS header, PMOS capacitor band in 1:2:4:8 units |
| mmd | `spice/mmd.sp` | see the file | true single-phase ripple counter with a dynamic match node, whole word taken 5.5 cycles after the div edge |
| latch | `spice/latch.sp` | 17 | StrongARM with a NAND hold latch, input pair offset by delvtrand in the loop bench |
| clkgate | `spice/clkgate.sp` | 16 | enable latched on the output clock, gating only while the clock is low |
| outbuf | `spice/outbuf.sp` | 12 | two-stage buffer with a cross-coupled first stage |
| prescaler | `spice/prescaler.sp` | 28 | four single-phase divide-by-2 stages |

## Loop logic

| Module | Function |
|---|---|
| `rtl/mash111.sv` | 19-bit MASH 1-1-1 of the frequency word's fraction, output −3 to +4 |
| `rtl/pml.sv` | ratio = N_int + y ± 1 from the latch decision, S, M, DTC dither limited to one period, φ |
| `rtl/pi_filter.sv` | PI filter with a 32-bit integrator fraction, gear stages, first-order ΣΔ on the DAC's LSB |
| `rtl/loop_logic.sv` | top: reset release, gear stepping, outputs |

The ratio's base is registered on the rising edge of ref_clk and the decision enters combinationally, so
the word is valid about 0.1 ns after the latch resolves. Everything else updates on the falling edge of
ref_clk, half a reference period after the decision. The acquisition gear uses Kp = 12 codes and
Ki = 1/4 code per cycle at 1.8 MHz per LSB, scaled inversely with the oscillator gain measured at the
corner, for a 5 MHz loop.

## Measured figures

RESULTS_TABLE

## Not built yet

The phase-domain model and its jitter, spur and cold-start figures, the band search, sequencer, lock and
loss-of-reference detection, monitor and register block, the logic bench and the OpenROAD flow, the gate,
power and prescaler benches, and the planted faults. Each stands in `signoff/pending` with its reason.
