# Control logic

The loop core (`loop_logic`: MASH, PML, PI filter and gears) sits under one top, `rhifrac_logic`, with
the logic that starts it, watches it and lets the SoC steer it. Every register of the control logic runs
on the rising edge of ref_direct, the reference ahead of the DTC, except the few that must see a clock
that the reference does not give: the band search counter and the loss-of-reference samplers run on div,
the monitor counter on mon_clk, and the register block on pclk.

| Module | Clock | Function |
|---|---|---|
| rhifrac_logic | all | top, power hold, gain scaling, core instance |
| band_search | div and ref_direct | binary band search by counting div at ratio 16, bracket, oscillator gain, start code |
| sequencer | ref_direct | bias wait, search, acquisition, gears, gate, band hops, frequency writes, relock, failures |
| lock_detect | ref_direct | lock from the block mean of phi, gated by the reference-lost flag |
| lor_detect | ref_direct and div | Gray count of reference edges watched from div, the reference-lost flag |
| monitor | mon_clk and ref_direct | Gray count of mon_clk read every 4096 reference cycles |
| regs | pclk and ref_direct | APB3 registers and both handshakes into and out of the reference domain |
| reset_sync, synchronizer, gray_counter, gray_to_binary | any | two-flop reset release, two-flop bit synchroniser, Gray counter from a flop, Gray decoder |
| serial_divider, serial_multiplier | ref_direct | one bit a clock, for the gain and the code predictions |

## Clock crossings

Every crossing goes through two flops, as a single level, a toggle or a Gray word.

| Signal | From | To | Method |
|---|---|---|---|
| band search count (10 bits) | div | ref_direct | Gray counter, two flops a bit |
| reference edge count (3 bits) | ref_direct | div | Gray counter, two flops a bit |
| ref_lost, loss toggle | div | ref_direct | two flops each, the toggle gives one loss event a return |
| monitor count (14 bits) | mon_clk | ref_direct | Gray counter, two flops a bit |
| settings (171 bits) | pclk | ref_direct | request and acknowledge toggles, the word held while in flight |
| settings fetch | ref_direct | pclk | a toggle through two flops, answered by the next word and its tag |
| status snapshot (63 bits) | ref_direct | pclk | free-running request and acknowledge, the snapshot held until copied |
| lock, ref_lost, cal_fail | any | pclk | two flops each |
| CTRL.enable, rst_n | pclk, SoC | gate_en, power hold | asynchronous, by design |

The words behind a handshake, CTRL.enable into gate_en and the power hold, and the asynchronous resets
are timing exceptions, and the flow must not time them as single-cycle paths. The settings word is
copied for a transfer only while no transfer is in flight, and a write made during a transfer goes out
with the next one, so the reference side never samples a moving word. A soft restart is carried as a bit
that flips once for every transfer that holds a restart. The reference side of both
handshakes is reset by presetn alone, so the settings survive rst_n and CTRL.enable.

The sequencer fetches the settings on its first edge out of reset and leaves BIAS only on a word sent
after the bus side saw that fetch, which each word carries as a one-bit tag. A write made with the
release of rst_n or CTRL.enable is therefore taken whatever the rate of pclk, and pclk must run until
the answer (note "Settings written with the release of rst_n").

## Start-up

Reset release (rst_n high with CTRL.enable set) enables the bias at once, so div runs whenever the IP
is enabled. The times below are from the smoke run of `tests/rtl/rhifrac_logic_smoke.sv` at commit
133ee6b (Icarus, the whole logic with the loop core, and an ideal plant at 4.2 GHz with 2.9 MHz a code
and 5% band steps). They are logic simulation, not model or schematic figures.

| Code | State | Action | Exit | Typical time |
|---|---|---|---|---|
| 0 | BIAS | bias_fast held, ratio 16, settings fetched | 96 cycles, the fetch answered and the reference-lost flag low | 0.39 µs |
| 1 | SEARCH | band search at ratio 16, loop open | search done, or failed | 5.94 µs |
| 2 | LOAD | integrator loaded with the start code, band set | next edge | 4 ns |
| 3 | ACQUIRE | loop_enable, realign and clear S, acquisition gear held | lock, or 1024 cycles | 0.65 µs |
| 4 | GEARS | the core steps four stages of 512 cycles | gear 4 and lock (at once with CTRL.hold_acq) | 8.2 µs |
| 5 | LOCKED | gate on, fine steps with CTRL.fine and lock | | |
| 6 | WRITE | code change of a new word predicted | 50 cycles | 0.2 µs |
| 7 | CLOSING | gate off, loop still closed | 4 cycles | 16 ns |
| 8 | FAIL | cal_fail, gate off, loop open | a frequency write or a restart | |
| 9 | PRESET | loop started from the CTRL fields, no search | a restart | |

In that run lock came 6.99 µs after reset release and the gate opened at 15.19 µs. Note that the gate
waits for the tracking gear, so it opens about 8 µs after lock.

## Band search

The search counts div at ratio 16 over windows of W reference cycles, with the DAC at code 128. The
target count of a window is FCW × W / 16 (FCW in oscillator cycles a reference period). Counts are taken
as the difference of two Gray samples W edges apart, so each is within one count. Each window starts 8
cycles after the band and code are set.

- Steps 1 and 2 use 128-cycle windows, steps 3 and 4 use 256. A band whose count is at or below the
  target keeps its bit. A higher band runs faster, and so does a higher code.
- The bracket window measures the other band of the pair around the target (the last band tested ±1)
  for 256 cycles, and the band whose count lies nearer the target is taken.
- The gain window measures the chosen band at code 224 if the target lies above its mid-code count, or
  at code 32 if below, for 256 cycles. The count change over those 96 codes is span_count (11.06 at the
  nominal 1.8 MHz a code, 15 to 21 at the measured 2.5 to 3.4 MHz).
- Three divisions give codes a count (96 / span), codes a count at the least gain (96 / (span − 2),
  span_count being good to ±1 count at each end), and the gain scale 11.06 / span in Q1.7. The scale
  saturates at 1.99, which only a gain under 0.9 MHz a code would reach.
- The start code is 128 plus the target's distance from the band's mid-code count times codes a count.
  The band step in codes is the count difference of the bracketing bands times codes a count.

A search fails when span_count is below 3 (no measurable gain, or a count that moved the wrong way) or
when the start code predicted at the least gain lies outside 32 to 223. A target outside every band
shows up as the second case. At 256 cycles one count is 0.39% of the frequency, well inside the
DAC's reach around a band's mid code.

The four gain mantissas of the registers hold the values for 1.8 MHz a code. The top multiplies each by
the gain scale (rounded, saturated at 255) before the core takes it. Until a search has run the scale is
1.0, so preset mode uses the words as written.

## Operation

- **Band hop.** In GEARS or LOCKED, with lock, an integrator code of 15 or less for 64 cycles steps the
  band down one and adds the band step to the integrator, and a code of 240 or more steps it up one and
  subtracts it. The band register changes on the edge where the core takes integrator_add, and restage
  sends the loop back to the acquisition gear in whole steps. The gate stays on. A hop past band 0 or 15
  counts as a failed search.
- **Frequency write.** In GEARS or LOCKED the change of the word, in counts of a 256-cycle window, is
  multiplied by codes a count at the least gain and added to the integrator code. If the result stays
  within 32 to 223 the new word goes to the core on the same edge as integrator_add with the predicted
  change at the measured gain, and the core restages. Otherwise the gate closes and the search runs
  again. In any other state a new word restarts the search. In preset mode every write is taken with the
  nominal gain.
- **Reference loss.** The loss reaches the reference domain as an event when the reference returns.
  In ACQUIRE, GEARS, LOCKED and PRESET the sequencer pulses realign and clear_s, the core resumes in the
  acquisition gear from its frozen integrator, and the gate keeps its state. In SEARCH the window in
  progress is dropped and the same step runs again. The monitor drops its window and clears the valid
  bit, and the lock detector restarts.
- **Failures.** A failed search, an acquisition that has not locked after 1024 cycles, a lock lost for
  1024 cycles in GEARS or LOCKED, or a hop past the end band runs the search again once. The second
  failure sets cal_fail, leaves the loop open and the gate off, and claims no lock. A frequency write or a
  soft restart clears it.
- **Preset mode.** Once the fetch is answered, the next reference edge gives the core integrator_load
  with CTRL.code, loop_enable, realign and clear_s together, with the band from CTRL.band and hold_acq
  from CTRL, and fine_enable follows one edge later. The gate follows the core's running flag a
  reference edge later. CTRL.mode, CTRL.band and CTRL.code are read at a start only (reset release or a
  soft restart), while CTRL.hold_acq and CTRL.fine act at once.

## Lock and loss of reference

Lock is declared when the mean of phi over a block of 32 edges lies within ±1.5 cycles for 5 blocks in a
row (0.64 µs), and kept while each block mean stays within ±3 cycles. The entry window is close to the
±1.6 cycles that the latch spread gives a single edge, so a mean inside it means that the PML is in its
window. The output lock is the registered flag ANDed with ref_lost, so it falls at once when the
reference stops, without a clock. The detector holds no lock while the loop is open.

The reference-lost flag rises after 3 div cycles in which the synchronised Gray count of reference edges
has not changed, and clears after 4 changes. It is set by reset. In lock div runs near the reference
rate, and the flag rises 5 to 6 div cycles after the last reference edge. The slowest case is FCW 14.4
with the ratio frozen at its top (19), where a div cycle is 5.3 ns and the flag comes about 7 periods
after the first missing edge. In the smoke run it rose 5.0 periods after the reference stopped, and lock
came back 0.69 µs after the reference returned.

## Monitor

mon_clk is counted by a 14-bit Gray counter whose reset is released on mon_clk. The reference side
reads it through two flops each cycle and takes the difference every 4096 cycles, so the count is
f_out × 4096 / (16 × 250 MHz): 3686.4 at 3.6 GHz and 4915.2 at 4.8 GHz. A window is valid only if the
gate was open and the reference present from end to end. In the smoke runs the count was 4300 or 4301
against 4300.8 at 4.2 GHz.

## Reset and disable

gate_en is the sequencer's gate bit ANDed with rst_n and CTRL.enable, so it falls at once. A four-flop
chain on div, loaded with ones while the IP is enabled, then holds bias_en, the band and the code for
four div cycles before the reference domain is reset, so the clock gate closes before anything under it
moves. This needs neither the reference nor pclk after the write. A reset or disable shorter than four
div cycles therefore closes the gate for its own length and resets nothing. presetn low with rst_n low
clears the chain at once, which gives a known state at power-up when div may not run. An APB reset in operation
leaves the IP enabled, because CTRL.enable resets to 1.

## Registers

Addresses are byte addresses on paddr[7:0]. An access to any other address completes with pslverr.
pready is always 1. Writes to read-only registers are ignored.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | RW | [0] enable, [1] mode (0 auto, 1 preset), [2] hold_acq, [3] fine, [4] restart (write 1, reads 0), [11:8] preset band, [23:16] preset code, [31:24] pml preset (signed cycles) | 0x0080_0809 |
| 0x04 | FCW | RW | [23:0] frequency word, Q5.19 | 0x0086_6666 (16.8, 4.2 GHz) |
| 0x08 | STATUS | RO | [0] lock, [1] ref_lost, [2] cal_fail, [3] fcw_error, [4] monitor valid, [5] fine steps, [11:8] state, [15:12] band, [18:16] gear | |
| 0x0C | MONITOR | RO | [13:0] count of the last window, [31] valid | 0 |
| 0x10 | CODE | RO | [7:0] DAC code, [11:8] band | |
| 0x14 | DTC_GAIN | RW | [23:0] start of the DTC gain estimate, Q8.16 codes a cycle, taken at reset | 0x18_0000 (24) |
| 0x18 | GAIN_ACQ | RW | [7:0] kp mantissa, [12:8] kp shift, [23:16] ki mantissa, [28:24] ki shift | 0x0980_0360 |
| 0x1C | GAIN_TRACK | RW | the same for the tracking gear | 0x1980_0B60 |
| 0x20 | GAIN_STAGE | RW | [1:0] kp stage shift, [6:4] ki stage shift, [12:8] lms shift, [20:16] lms final shift | 0x000E_0942 |
| 0x24 | DITHER_SEED | RW | [31:0] dither seed, 0 takes the built-in seed | 0 |
| 0x28 | CAL | RO | [10:0] span_count of the last search, [28:12] band step in codes, Q9.8 | 0 |

An FCW word below 7549748 (14.4 × 2^19) or above 10066329 (19.2 × 2^19) is refused. The running word is
kept and STATUS.fcw_error is set, and the next accepted FCW write clears it. STATUS, MONITOR, CODE and CAL
come from a snapshot of the reference domain that is refreshed every few cycles of the slower clock and
freezes while the reference is stopped. STATUS bits 0 to 2 come through their own synchronisers and stay
live.

## Verification

`tests/test_control_logic.py` runs each check in a few seconds (56 s and 56 CPU seconds for all 18).

| Check | Result at 133ee6b |
|---|---|
| Verilator --lint-only -Wall on the whole top | clean |
| Yosys read_slang, synth -top rhifrac_logic and check -assert, core as a black box | no latch or loop, 7008 cells |
| serial divider and multiplier against the simulator, 409 cases | no mismatch |
| start to gate on, monitor, 10 µs outage and relock | lock 6.99 µs, gate 15.19 µs, flag 5.0 periods, relock 0.69 µs, monitor 4301 against 4300.8 |
| the same at 3.6 and 4.8 GHz | flag 5.3 and 4.7 periods, relock 0.67 and 0.69 µs, monitor 3687 against 3686.4 and 4915 against 4915.2 |
| oscillator gain doubled | span_count 36, start code 119 against 119.4 |
| scaled mantissas at the core | 96 and 128 times the scale, rounded |
| no oscillator gain | two failed searches, cal_fail, gate off |
| pd_q stuck low | two acquisition timeouts with a search between, cal_fail |
| disable through APB with the reference stopped | gate_en falls on the pclk edge of the write, bias 17 ns later, code held until then |
| rst_n asserted in lock | gate_en falls at once, bias, band and code held 16 ns |
| every case above | no unknown output at any reference or pclk edge after the resets are first asserted |
| FCW writes out of range, unknown address | refused with fcw_error, pslverr |
| write of 1.25 MHz, then of 300 MHz | WRITE, GEARS and LOCKED with the gate on, then gate off, search and lock in band 9 |
| reset released with no reference | bias on, ref_lost set, sequence runs once the reference starts |
| ring drifting 11% slow over 30 µs in the acquisition gear | hop from band 8 to 9 with gate and lock kept |
| preset mode, then a soft restart in auto mode | load, loop_enable and realign on the first edge, then search and lock |
| 10 µs outage in the third search step | step rerun, same band and start code |

The settings fetch (commit f4378fc) moves the preset start to the edge after BIAS, and adds two checks,
20 in all in 60 s:

| Check | Result at f4378fc |
|---|---|
| preset mode in the settings, auto mode written on the pclk edge that releases rst_n | SEARCH, LOAD, ACQUIRE, GEARS, LOCKED, no PRESET |
| 4.45 GHz written on the pclk edge that releases rst_n, pclk at 1 MHz | search 4.0 µs after the release in band 9, start code 127 against 123.7, no second search, monitor 4557 against 4556.8 |

The synthesis check keeps the core a black box, because its DTC products take most of a minute in ABC.
The whole top with the core synthesises to 20703 cells in 33 CPU seconds, with no latch or loop
(Yosys, outside the tests, at the core of commit 6abae8d).
