# Logic bench

The logic bench (`benches/logic.py`) runs the RTL top `rhifrac_logic` in Verilator under cocotb and closes
its loops around an event-driven plant in Python. A second part runs the same harness in Icarus for the
reset test, because Verilator cannot show an unknown value. The bench prints `failures`, `unknown_outputs`,
`lor_flag_periods`, `relock_us`, `monitor_error_ppm` and `coldstart_us`, a `case_NAME_failed` line a case
and `cpu_minutes`. A failed check is written to stderr with its figure, and a case that cannot run (a
plant error, a missing file, a crash) makes the bench exit non-zero.

## Plant

The plant (`benches/logic_plant.py`) reads a plant file of the model (`rhifrac/model/plant.py`) and times
every clock that the logic sees from the oscillator's phase.

- The oscillator's phase is integrated from the frequency of the band and DAC code in force. The table is
  the plant's monotone cubic over its codes, and a case can scale its slope about code 128 (K_dco).
- div rises when the phase has advanced by the ratio word since the last div edge. The word is the one
  the logic drove at the read instant, `read_cycles` after that edge. div is high for `div_high_cycles`.
- ref_direct follows the 250 MHz grid, and ref_clk rises the DTC delay of the code in force at each
  ref_direct rising edge later.
- pd_q is 1 when div is high `latch_offset_s` before the ref_clk edge (the divided edge early). It changes
  `latch_delay_s` after that edge, and a negative `latch_sense` inverts it.
- mon_clk is the gated output divided by 16. The gate follows gate_en, so mon_clk stops while it is low.
- The ring stops while bias_en is low. After bias_en rises its frequency settles exponentially, to 1% in
  the corner's bias settling time while bias_fast is high, and with the bias filter's own 11 kHz pole once
  bias_fast falls.
- Drift and frequency steps scale every band, and the bias and drift move the frequency on the reference
  grid, whether or not the reference is there.

A reference outage removes both ref_direct and ref_clk edges and leaves the ring running on the code it
was left with.

The plant reads the logic's outputs once a wake, as they stood after the wake before, and again right
after its own reference, div or reset edges. The wakes go through the simulator's own timed callbacks
instead of coroutines, since a coroutine wake cost about five times as much (40 against 9 µs), and the
logic's clocks and outputs pass through one drive vector and one sense vector of the harness
(`benches/logic_harness.sv`). An edge that only the plant reads (a div, ref_clk or mon_clk fall, the
divider's read) waits for the next wake after its instant. A reference period then costs about six wakes
and 0.2 ms of CPU.

## Plants at the corners

The model bench measures only the band of 4.2 GHz and its neighbours, and the band search needs every
band. `benches/logic_plants.py` runs every band at codes 0, 128 and 255 (48 tuning runs), the latch's
offset and sense and the DTC's end codes at one corner, and writes `tests/cases/logic_plant_CORNER.json`.
The DTC is taken as a straight line between its end codes, and the divider at its design timing (high for
5.0 cycles, read at 5.4). The files say that they are generated. They were made with the command bench
run through `signoff sim` at each corner, 6.0 to 6.5 CPU minutes a corner (schematic).

| Corner | Range, GHz | Band of 4.2 GHz | K_dco, MHz a code | DTC span, ps |
|---|---|---|---|---|
| tt_0v70_25c | 2.587 to 7.113 | 8 | 2.49 | 2235 |
| ss_0v665_105c | 2.366 to 5.753 | 11 | 2.00 | 2927 |
| ff_0v735_m40c | 2.741 to 8.691 | 6 | 3.01 | 1595 |

The bias settling time comes from `benches/bias_settle.py`: the bias enabled with fast held, loaded by the
DAC as the analog top connects it, until ibias stays within 1% of its final gate drive. It measured 164 ns
at tt, 302 ns at ss and 78 ns at ff (schematic, 4 CPU seconds a corner).

## Cases

Every case begins with presetn and rst_n low, writes the frequency word and its other registers, and
releases rst_n 1 µs after the plant starts. A lock flag is judged over the 256 reference edges after it
rises: the mean frequency must lie within 500 ppm of the word and the latch input within 4 cycles.

| Case | What it does | Checks |
|---|---|---|
| coldstart_CORNER_N | ten channels at each corner over the two bands that reach 4.2 GHz: outside, inside and at both ends of their overlap, and five spread from code 16 of the slower band to code 239 of the faster; release at a random phase of the grid | lock within 10 µs, its frequency and phase, output on within 15 µs of lock, no cal_fail, divider words in range |
| cal_fail | tt plant run 40% slow, target 4.6 GHz | cal_fail within 60 µs, no lock, gate never open |
| outage_10us | 10 µs outage in lock | flag within 8 periods, code frozen, lock falls, relock within 2 µs with frequency and phase right |
| outage_search_stepN | 3 µs outage at cycle 30 of each search window (binary steps 0 to 3, bracket, gain) | the start completes to a right lock |
| outage_acquisition, outage_tracking, outage_monitor | 3 µs outage in acquisition, in the tracking gear, and inside a monitor window | flag, frozen code, relock; every valid monitor reading right |
| integer_4ghz | exactly 4.0 GHz for 20 µs after lock | ref_lost stays low, lock holds, decisions alternate |
| reset_in_outage | reference still from before reset until 6 µs | ref_lost set, bias on and div running without a reference, flag clears on return, then a right lock |
| writes_kdco_0p9, writes_kdco_1p1 | K_dco 0.9 and 1.1 times the plant's; writes 50 codes up and down inside the band, then near its top and bottom (codes 236 and 20), 450 MHz down, 400 MHz up, and a word above 4.8 GHz | lock after each write with the code inside 8 to 247, the output kept on through the writes inside the band, the word out of range refused and lock kept |
| step_whole, step_fine | a step of 40 codes in the ring's frequency once the loop tracks, in whole and fine steps | a right lock 2 µs after the step |
| fcw_19_2 | start at the top word, 4.8 GHz | as a cold start |
| drift | -40 to 105 °C with the supply from +5% to -5% over 150 µs and back, 1 GHz and ±266 MHz at 4.2 GHz | at least three bands used, the gate never closes, the frequency within 5000 ppm over every 1 µs, locked at the end |
| tracking_fractional | a fractional channel through the gear stages | lock holds, tracking reached, latch input within 1.0 cycle rms in tracking |
| lms_high, lms_low | DTC gain start 1.4 and 0.6 times the plant's, 40 µs, a 1 µs outage, 30 µs more | estimate within 3%, the DTC code at 0 or 255 on at most 0.1% of edges |
| lms_reset_ff_3g6, lms_reset_ss_4g8 | the reset value of the DTC gain start at the ff plant at 3.6 GHz (about 46% low) and the ss plant at 4.8 GHz (about 31% high), 60 µs after lock | estimate within 3%, the DTC code at 0 or 255 on at most 0.1% of edges |
| lms_whole_steps | 1/2 + 2 words in whole steps for 20 µs | the estimate moves under 1% |
| stuck_latch | a preset start (it runs on without a new search), then pd_q stuck high for 200 µs | S never turns back and saturates, the DTC code never drops from the top to the bottom |
| monitor_3g6, monitor_4g8 | two windows at each end of the range | every reading within 500 ppm of the output's mean over its window |

The reset test runs four cases in Icarus, each in its own simulation, so that every one starts from
power-up. From 50 ns after reset is asserted, any x or z on an output of the top fails.

| Case | What it does |
|---|---|
| reset_from_unknown | rst_n and presetn from x to 0, then released, through the start |
| reset_from_one | rst_n and presetn high from time zero, then low for 0.3 µs |
| reset_reference_still | as reset_from_one, with no reference edge until 5 µs |
| reset_gate_order | with the gate open, rst_n falls off the reference grid, then CTRL.enable is cleared with the reference stopped: gate_en falls at once, nothing else moves with it, band and bias hold for two div edges |

## Results

From the whole bench at commit f6483c3 (RTL on the plants above, which come from schematic runs), 2.5
CPU minutes. Every check passed.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| lor_flag_periods | 5.06 | 8 |
| relock_us | 0.70 | 2 (stretch 1) |
| monitor_error_ppm | 157 (4.8 GHz), 117 (3.6 GHz) | 500 |
| coldstart_us | 6.99 to 7.12 over the 30 channels and the start at 4.8 GHz | |

Other figures of that run: the latch input in tracking at the fractional channel 0.116 cycle rms, the
DTC gain estimate 0.01% and 0.17% off after starts 40% high and 40% low, seven bands used through the
drift with at most 1620 ppm over any 1 µs, a relock 0.86 µs after the step in whole steps (in fine steps
lock held), and S held at 32767 cycles with the latch stuck. The planted fault (the DTC code taking the
M of the edge before) gave 114 failed checks in the bench at commit 87109a0, among them a latch input of
4.6 cycles rms at the fractional channel.

## Run time

Each case is as short as its checks allow: a start takes about 7 µs, the gears 8 µs more, and a monitor
window 16.4 µs. The longest cases are the drift (330 µs, 29 CPU seconds), the stuck latch (200 µs, 10 s) and
the monitor and gain cases (3 to 7 s each). A cold start takes about 0.8 s, and the 30 cold starts 40 s. The Verilator build takes about 40 CPU seconds, the Icarus
build and its four runs about 45. The whole bench took 2.5 to 3.2 CPU minutes as the machine's load varied,
and 2.3 with the planted fault, whose cases stop at their time-outs.

## Failures met

- The plant first read the outputs only at its own edges. After a reset released with no reference and
  the ring still stopped, it had no edge left, so it never saw bias_en rise and div stayed silent. The
  plant now wakes on the reference grid in an outage too, and reads the outputs again right after its own
  edges.
- With presetn driven low at time zero in Icarus, the power hold's asynchronous load missed the edge from
  x, every output stayed unknown and the start never began. Real flops are held by the level. The reset
  cases drive the resets from x or from 1 after time zero instead, as a SoC does.
- Verilator starts every register at zero, so a flop whose reset is low from the start is reset only on
  its first clock. This is why the unknown check runs in Icarus and the flag at reset is judged only once
  div runs.
