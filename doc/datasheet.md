# rhifrac datasheet

rhifrac synthesizes 3.6 to 4.8 GHz from a 250 MHz reference for a 7 nm-class SoC core clock. A
four-stage ring oscillator with a 4-bit capacitor band and an 8-bit resistor DAC is divided by a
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
| dtc[7:0] | in | DTC code for the next reference edge, higher is later, launched as a pair on the falling edge of ref_direct and chosen by pd_q |
| ratio[4:0] | in | divide ratio of the cycle in progress, 8 to 31, launched as a pair on the rising edge of ref_clk and chosen by pd_q |
| band[3:0] | in | oscillator band, higher is faster |
| code[7:0] | in | DAC code, higher is faster |
| bias_en, bias_fast | in | bias enable, and the start-up bypass of the bias filter |
| gate_en | in | output clock enable, synchronised inside the gate |
| ref_direct | out | reference ahead of the DTC, clock of the loop logic and of the monitor window |
| ref_clk | out | DTC-delayed reference, clock of the latch and of the ratio pair |
| pd_q | out | held latch decision, 1 when div was high at the ref_clk edge (divided edge early) |
| div | out | divided clock |
| clk_outp, clk_outn | out | output clock, 50 fF per side |
| mon_clk | out | output divided by 16, for the monitor |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

| Block | File | Devices | Design |
|---|---|---|---|
| refbuf | `spice/refbuf.sp` | see the file | resistor-starved ramp with an 8-bit bank of switched capacitors latched while the ramp runs, span of 5.5 periods at 3.6 GHz at the three corners and less at ff and 105 °C and at ss with the passives at 0.8, output ahead of the DTC |
| bias | `spice/bias.sp` | 15 | beta multiplier with triode-NMOS degeneration and a filter; nothing draws on it since the DAC switches between rails |
| dac | `spice/dac.sp` | see the file | binary units of a rail-switched PMOS and a resistor into the ring supply, 0.46 of the feed's conductance at full scale |
| ring | `spice/ring.sp` | see the file | four pseudo-differential stages fed from vdd through 7.5 Ω, PMOS capacitor band in 1:2:4:8 units |
| mmd | `spice/mmd.sp` | see the file | true single-phase ripple counter with a dynamic match node, whole word taken 5.5 cycles after the div edge |
| latch | `spice/latch.sp` | see the file | buffered div input, StrongARM with a NAND hold latch, input pair offset by delvtrand in the loop bench |
| clkgate | `spice/clkgate.sp` | 18 | enable latched on the output clock by a master latch with a clocked keeper and a dynamic slave, gating only while the clock is low |
| outbuf | `spice/outbuf.sp` | 12 | two-stage buffer with a cross-coupled first stage |
| prescaler | `spice/prescaler.sp` | 28 | four single-phase divide-by-2 stages |

## Loop logic

The loop logic is one RTL top, `rhifrac_logic`, which holds the loop core and the control around it.

| Module | Function |
|---|---|
| `rtl/mash111.sv` | 19-bit MASH 1-1-1 of the frequency word's fraction, output −3 to +4 |
| `rtl/pml.sv` | ratio pair, S in whole or 1/16 steps (saturating), M from the modulator's state, DTC code pair floor((M + 2 + u)·c) with a sign-LMS gain c learned in fine steps, φ |
| `rtl/pi_filter.sv` | PI filter with a 32-bit integrator fraction, four gear stages to the tracking gains, fallback to acquisition past 8 cycles, anti-windup, second-order ΣΔ to the DAC |
| `rtl/loop_logic.sv` | loop core: the three modules above and their controls |
| `rtl/band_search.sv` | binary band search by counting div at ratio 16, the nearer bracketing band, oscillator gain and start code |
| `rtl/sequencer.sv` | start-up, gears, gate, band hops, frequency writes, relock and failures |
| `rtl/lock_detect.sv` | lock from the block mean of φ, gated by the reference-lost flag |
| `rtl/lor_detect.sv` | reference-lost flag from a Gray count of reference edges watched from div |
| `rtl/monitor.sv` | Gray count of mon_clk read every 4096 reference cycles |
| `rtl/regs.sv` | APB3 registers and the handshakes into and out of the reference domain |
| `rtl/rhifrac_logic.sv` | top: power hold, gain scaling, resets |

The acquisition gear uses Kp = 12 codes and Ki = 1/4 code per cycle at 1.8 MHz per LSB, scaled
inversely with the oscillator gain that the band search measures, for a 5 MHz loop.

### Ports

| Port | Direction | Description |
|---|---|---|
| rst_n | in | asynchronous reset from the SoC, active low |
| ref_direct | in | reference ahead of the DTC from refbuf |
| ref_clk | in | DTC-delayed reference from refbuf |
| pd_q | in | held latch decision |
| div | in | divided clock |
| mon_clk | in | gated output divided by 16 |
| pclk, presetn | in | APB clock and reset, active low |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 request |
| prdata[31:0], pready, pslverr | out | APB3 response, pready always 1 |
| dtc[7:0], ratio[4:0], band[3:0], code[7:0] | out | to the analog top |
| bias_en, bias_fast, gate_en | out | to the analog top |
| lock | out | locked, low at once when the reference is lost |
| ref_lost | out | reference-lost flag, set by reset |
| cal_fail | out | a second failed calibration |

### Clock domains

| Clock | Logic on it |
|---|---|
| ref_direct, rising edge | every state register of the core, the sequencer, lock detector, band search control, the monitor's reading and the reference side of the registers |
| ref_direct, falling edge | the DTC code pair |
| ref_clk, rising edge | the ratio pair |
| div | the band search counter, the loss-of-reference samplers and the power hold |
| mon_clk | the monitor's Gray counter |
| pclk | the APB registers |

The core samples pd_q on the rising edge of ref_direct, where the latch has held its decision since the
last delayed edge. The DTC code for the next edge and the ratio word cannot wait for that edge, so each
is launched for either decision and pd_q chooses one combinationally. Three rules follow:

- The DTC code must settle 0.7 ns before the next ref_in edge closes the DTC's pass gates, so the delay
  of the largest code in use plus the latch delay must stay under 3.3 ns. The core clamps the code at
  min(255, ⌊5.5 c⌋).
- The clock insertion of the logic must stay under 150 ps, which pd_q's hold at ff assumes.
- The ratio word must reach the divider before its read and hold until the read has ended. At 3.6 GHz
  this holds while the gain estimate is at most 43 codes a cycle at tt and 33 at ss (note "Start value
  of the DTC gain").

Every other crossing goes through two flops, as a level, a toggle or a Gray word. The settings word and
the status snapshot cross by request and acknowledge. The words behind a handshake, CTRL.enable into
gate_en and the power hold, and the asynchronous resets are timing exceptions.

### Start-up

Reset release (rst_n high with CTRL.enable set) enables the bias at once, so div runs whenever the IP
is enabled. The sequencer then runs the states below. The typical times are from the smoke run of
`tests/rtl/rhifrac_logic_smoke.sv` at commit 133ee6b (Icarus, RTL on an ideal plant at 4.2 GHz).

| Code | State | Exit condition | Typical time |
|---|---|---|---|
| 0 | BIAS, bias_fast held, ratio 16, settings fetched | 96 reference cycles, the fetch answered and the reference-lost flag low | 0.39 µs |
| 1 | SEARCH, band search with the loop open | search done or failed | 5.94 µs |
| 2 | LOAD, integrator loaded with the start code, band set | next edge | 4 ns |
| 3 | ACQUIRE, loop closed in the acquisition gear | lock, or 1024 cycles | 0.65 µs |
| 4 | GEARS, four stages of 512 cycles | tracking gear and lock, or lock alone with CTRL.hold_acq | 8.2 µs |
| 5 | LOCKED, gate on, fine steps with CTRL.fine and lock | a gear fallback, a write, a reference loss, or lock lost for 1024 cycles | |

Lock came 6.99 to 7.12 µs after reset release in the logic bench's 30 cold starts over three corners and
its start at 4.8 GHz (logic bench at commit f6483c3, RTL on plants from schematic runs). The gate opens
once the gears reach tracking, about 8 µs after lock (15.19 µs after release in the smoke run).

In GEARS or LOCKED, an integrator code of 15 or less, or 240 or more, for 64 cycles hops the band by one
with the gate on and restages the loop. In lock the loop follows an oscillator drift of up to about
5 MHz a ms (0.12% a ms at 4.2 GHz) with the gate on. The tracking gear's integral gain, 128/2^25 code a
cycle per cycle of φ at 1.8 MHz a code, holds φ at R/1.72 cycles under a ramp of R MHz a ms, and lock
holds while the block mean of φ stays within 3 cycles. A faster ramp drops lock. Once lock has been
low for 1024 cycles the sequencer closes the gate and searches again, and this can repeat for as long
as the ramp lasts, so the clock stops each time. Of the ramps faster than 5 MHz a ms only one is run:
the logic bench's drift case (about 10 GHz a ms) kept the gate on (logic bench at f6483c3). No rate
between the two is run, and none is claimed.

A frequency write whose predicted code stays within 32 to 223 at the least measured gain is taken in
state 6 (WRITE, 50 cycles) with the gate on. Any other write closes the gate in state 7 (CLOSING, 4
cycles) and searches again. A reference loss realigns the loop from its frozen integrator in the
acquisition gear when the reference returns, and the gate keeps its state. A failed search, an
acquisition timeout or a lock lost for 1024 cycles runs the search once more, and a second failure enters
state 8 (FAIL) with cal_fail set, the loop open and the gate off. State 9 (PRESET) starts the loop from
the CTRL fields with no search, on the edge after the fetch is answered.

On its first edge out of reset the sequencer fetches the settings, and it leaves BIAS only on a word
sent after the fetch, so writes made before or with the release of rst_n or CTRL.enable are taken. pclk
must run until then, about three pclk cycles and six reference cycles after the release, plus a
transfer in flight.

On reset or disable gate_en falls at once, and bias_en, band and code hold for four div cycles more so
that the clock gate closes before anything under it moves.

### Registers

Addresses are byte addresses on paddr[7:0]. Any other address completes with pslverr. Writes to
read-only registers are ignored.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] mode (0 auto, 1 preset), [2] hold_acq, [3] fine, [4] restart (write 1, reads 0), [11:8] preset band, [23:16] preset code, [31:24] PML preset (signed cycles) | 0x0080_0809 | RW |
| 0x04 | FCW | [23:0] frequency word, Q5.19 | 0x0086_6666 (16.8, 4.2 GHz) | RW |
| 0x08 | STATUS | [0] lock, [1] ref_lost, [2] cal_fail, [3] fcw_error, [4] monitor valid, [5] fine steps, [11:8] state, [15:12] band, [18:16] gear | 0x0000_0002 | RO |
| 0x0C | MONITOR | [13:0] count of the last window, [31] valid | 0 | RO |
| 0x10 | CODE | [7:0] DAC code, [11:8] band | 0 | RO |
| 0x14 | DTC_GAIN | [23:0] start of the DTC gain estimate, Q8.16 codes a cycle, taken at reset | 0x18_0000 (24) | RW |
| 0x18 | GAIN_ACQ | [7:0] Kp mantissa, [12:8] Kp shift, [23:16] Ki mantissa, [28:24] Ki shift | 0x0980_0360 | RW |
| 0x1C | GAIN_TRACK | the same for the tracking gear | 0x1980_0B60 | RW |
| 0x20 | GAIN_STAGE | [1:0] Kp stage shift, [6:4] Ki stage shift, [12:8] LMS shift, [20:16] LMS final shift | 0x000E_0942 | RW |
| 0x24 | DITHER_SEED | [31:0] dither seed, 0 takes the built-in seed | 0 | RW |
| 0x28 | CAL | [10:0] span count of the last search, [28:12] band step in codes, Q9.8 | 0 | RO |

- An FCW word below 7549748 (14.4 × 2^19) or above 10066329 (19.2 × 2^19) is refused. The running word
  is kept and STATUS.fcw_error is set until the next accepted write.
- The settings reach the reference domain through a handshake and are reset by presetn alone, so they
  survive rst_n and CTRL.enable. CTRL.mode, CTRL.band and CTRL.code are read at a start only (reset
  release or a restart), from settings fetched after the release.
- The gain mantissas hold the values for 1.8 MHz a code, and the top scales them by the gain that the
  band search measures.
- DTC_GAIN is taken on the first edge after reset. Its reset value, 24 codes a cycle, is about the
  DTC's gain at 3.6 GHz at ss, where the ratio word's hold is tightest. The LMS takes the estimate
  to the DTC's own gain once the loop steps finely, from 46% low at ff and 3.6 GHz and 31% high at
  ss and 4.8 GHz in the logic bench. A written start value more than about a third above the DTC's
  gain at 3.6 GHz breaks the ratio word's hold, and a written value is taken only if it is written at
  least 8 reference cycles before rst_n is released, since the loop core leaves reset without waiting
  for the settings fetch.
- STATUS, MONITOR, CODE and CAL come from a snapshot of the reference domain, which freezes while the
  reference is stopped. STATUS bits 0 to 2 have their own synchronisers and stay live.

## Measured figures

The figures come from the whole run of `.ci/run` at commit fe00b5d in a clean clone with an empty HOME,
read from its run folders, except the settling run from FCW 19.2, which is the make target
`make loop-top`. Each names its bench and whether it is from the schematic, a model estimate on
schematic block runs made at that corner, or the RTL. Nothing is drawn yet, so no figure is from an
extracted layout.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Limit | Bench, source |
|---|---|---|---|---|---|
| lowest frequency, all bands (GHz) | 2.587 | 2.366 | 2.741 | at most 3.6 | tuning, schematic |
| highest frequency, all bands (GHz) | 7.113 | 5.753 | 8.691 | at least 4.8 | tuning, schematic |
| least overlap of adjacent bands (% of a step) | 58.6 | 52.2 | 50.7 | at least 20 | tuning, schematic |
| K_dco at 4.2 GHz, whole top (MHz per code) | 2.44 | 1.94 | 2.94 |  | loop, schematic |
| locked frequency error at 4.2 GHz, last 1 µs (ppm) | 7.33 | 17.18 | 13.88 | at most 500 | loop, settling run on fitted stand-ins |
| output phase span at 4.2 GHz, last 1 µs (cycles) | 0.49 | 0.56 | 0.45 | at most 4 | loop, settling run on fitted stand-ins |
| locked frequency error at 4.8 GHz from reset (ppm) | 12.13 | 8.85 | 15.46 |  | `make loop-top` at commit 9223961, before the rising-edge clocking |
| divider count errors in the transistor cycles | 0 | 0 | 0 | 0 | loop, transistors with the whole logic co-simulated |
| decisions against the divided edge, errors | 0 | 0 | 0 | 0 | loop, transistors with the whole logic co-simulated |
| slope of φ after the step, transistors (cycles a period) | 0.2731 | 0.2441 | 0.2704 |  | loop, 34 cycles after 31, 32 and 26 codes |
| model against the transistor cycles (%) | 0.00 | 0.00 | 0.00 | at most 20 | loop, model on schematic block runs |
| agreement self-tests: +30%, −30% K_dco over 20%, 0.05-cycle offset under 5% (share of 64 starts) | 0.95, 1.00, 0.95 | 0.94, 0.95, 0.95 | 0.97, 1.00, 0.95 |  | loop, model against model |
| DTC span (ps) | 2235 | 2927 | 1595 | at least 1530 | dtc, schematic |
| DTC INL over one period of codes (% of a 4.8 GHz period) | 0.36 | 0.28 | 0.44 | at most 1 | dtc, schematic |
| DTC settling at the code change (ps) | 0.030 | 0.139 | 0.054 | at most 0.5 | dtc, schematic |
| DTC settling after the largest code the logic emits (ps) | 0.013 | 0.134 | 0.024 | at most 0.5 | dtc, schematic |
| pd_q setup at the largest code, hold at code 0 (ps) | 2154, 68.5 | 2087, 118 | 2218, 19.2 | at least 0 | dtc, schematic with the kit's flop timing |
| ratio word hold and setup at 3.6 GHz (ps) | 504, 686 | 534, 614 | 485, 730 | at least 0 | mmd, schematic with the kit's flop timing |
| latch kickback on div (mV) | 1.8 | 1.0 | 2.6 | at most 50 | latch, schematic |
| latch delay (ps) | 30.1 | 39.1 | 23.2 | at most 50 | latch, schematic |
| output pulses after gate_en falls, bands 11 and 6, nominal and six 15 mV mismatch draws | 0 | 0 | 0 | 0 | gate, schematic |
| divider count errors, ratios 10 to 24, 3.0 to 7.0 GHz | 0 | 0 | 0 | 0 | mmd, schematic |
| div high after its edge, least (cycles) | 5.003 | 5.002 | 5.003 | at least 5 | mmd, schematic |
| div low before its edge, least (cycles) | 4.992 | 4.991 | 4.993 | at least 5, open | mmd, schematic |
| jitter, 10 kHz to 100 MHz at 4.2 GHz (ps) | 1.60 | 1.91 | 1.67 | at most 5 | model estimate on schematic block runs |
| of which ring, quantizer, DAC sigma-delta (ps) | 0.81, 1.13, 0.76 | 0.86, 1.57, 0.61 | 0.73, 1.17, 0.91 |  | model estimate |
| tracking bandwidth chosen (kHz) | 417 | 417 | 312 |  | model estimate |
| worst spur, lines and off-grid bins (dBc) | −23.8 | −24.1 | −23.5 | at most −35, open | model estimate on schematic block runs |
| worst spur, tracking lanes only (dBc) | −26.2 | −25.0 | −30.7 |  | model estimate |
| bias settling with fast held (ns) | 164 | 302 | 78 | at most 384 | model bench, bias on schematic |
| cold start, reset release to lock (µs) | 7.02 | 7.03 | 7.01 | at most 10 | model, the RTL's start-up around the corner's plant |

The logic bench ran its cases on plants of the three corners (RTL on plants from schematic runs, same
whole run): 0 failed checks, 0 unknown outputs after reset in Icarus, the flag 4.79 reference periods
after a loss, relock 0.70 µs after a 10 µs outage, and the monitor within 108 ppm over 4096 cycles.

The gate bench was also run at 0.665 V with tt and ss at −40 °C and with ff at 105 °C (`signoff sim` of
the gate bench at commit 3d82de4, schematic, wire 1 and 2). No output pulse followed the fall of gate_en
in any of the 14 runs of each, and none came before its first rise.

The jitter has three recorded attempts (note "Jitter and spur attempts"). The model now holds the DAC
code for a whole reference period, as the rising-edge logic does, which raised the DAC sigma-delta's
share from 0.38 to 0.57 ps to 0.61 to 0.91 ps, and the jitter stays at 1.60 to 1.91 ps against 5 ps. The
spur row is open. The sweep now runs from 1 word on both sides of every base across the integer range
and reads the largest bin off the line grid, and it finds a tone at half the reference rate in the
acquisition gear and tones of the DTC gain estimate in tracking (note "Spur failures after the clocking
change").

## Not built yet

The OpenROAD flow, the power and prescaler benches, the gate bench's shortest pulse, band hop and reset
case, and the planted fault of the gate. Each stands in `signoff/pending` with its reason, as do the spur
row, the divider's low time and the missed self-test of the agreement metric.

The schematics carry no junction areas yet, so no device has junction capacitance. With areas estimated
from the fin count, the ring's top band at the slow corner falls to 4.84 GHz, and the latch, the DTC and the
divider miss rows at that corner (note "Junction areas"). Every figure above is therefore from schematics
without junction capacitance, and the item stands in `signoff/pending`.
