# The whole logic top in the loop bench

The loop bench co-simulates `rhifrac_logic` itself, with its registers, sequencer, band search, lock and
loss detectors and monitor, through `benches/cosim/rhifrac_logic_cosim.sv`. The top sees one input
vector and gives one output vector, as d_cosim needs:

| Vector | Bits |
|---|---|
| input | rst_n ref_direct ref_clk pd_q div mon_clk pclk |
| output | dtc[7:0] ratio[4:0] band[3:0] code[7:0] bias_en bias_fast gate_en |

The outputs are the 28 bits the decks always had, so `benches/cosim/loop_logic.sp` keeps its bridges and
output cells and gains inputs for div, mon_clk and pclk, with 1 fF estimates of the div and mon_clk trees.

## Set-up through the APB

The run's settings still arrive as sim_args. The wrapper writes them through the top's own APB port:
FCW, DTC_GAIN, GAIN_ACQ, GAIN_TRACK, GAIN_STAGE, DITHER_SEED, then CTRL with enable, preset mode,
hold_acq, fine, band, code and PML preset. rst_n of the top rises on the pclk edge that takes CTRL, so
every bench start is a write made with the release of rst_n (note "Settings written with the release of
rst_n"). The deck's rst_n is the wrapper's own reset and the top's presetn.

The handshakes into the reference domain, the two reset synchronisers and the sequencer's settings
fetch all need edges of ref_direct, about 30 of them, and on transistors each reference cycle costs
about 0.7 CPU minute. The deck therefore gives pclk as a burst of 40 pulses of 10 ps from 20 ps, and until
the hand-over the wrapper clocks the top's ref_direct from pclk's rising edge and its ref_clk from the
falling edge, with pd_q read as late. A free-running pclk would add breakpoints for the whole run, and
ref_direct as pclk would put the set-up on transistor cycles. The sequencer takes 9 edges to fetch the
settings and enters PRESET, the core takes the preset on the next edge, and after one edge with the loop
enabled the clocks switch to the deck's, on a rising edge of pclk while both sides are low. The loop is
then realigning and the DTC holds the code that the core asks for (61 at tt), so the latch input does
not jump when the reference starts, and the burst has ended by 0.42 ns.

Until the core has loaded the preset, band and code hold the run's preset values, and bias_fast stays
low, because the deck starts the ring in that band at that code with the bias filter settled. The gate
opens a reference edge after running, from the sequencer.

The wrapper prints the idle edges and the code and ratio it handed over. The loop bench checks them
against the DTC bus of the probe run and against the mirror, whose settings take `setup_edges` and
`idle_edges` and which runs the same falls with pd_q low before the plant's first edge. The transistor
run gives the wrapper the probe's idle count, and a different count is an error line, as are a refused
frequency word and a reference edge before the hand-over. `tests/test_logic_mirror.py` runs the wrapper
through its port vector against the mirror for 3000 cycles in two cases and checks each error line.

## Start of the transistor run

The reference's first edge is placed so that ref_clk comes half a cycle after the divided edge, at the
handed-over code, on the first divided edge after 2 ns that leaves the DTC 0.7 ns after the burst. The
first decision is early and S loads on rising edge 1. In the model at tt and ff S loads by edge 2 from any
start within a cycle either way, with the latch input within 2.2 cycles, where the old start jumped the
DTC by about two cycles as the core left reset and loaded on edge 10. The run now leads the 34 logged
cycles by 3 periods instead of 12.

## Results

Loop bench at commit 41fc070, one corner at a time, on the schematic, with the model on the same block
runs. Every row of the loop bench was met at every corner.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| freq_error_ppm, settling run | 8.52 | 17.14 | 29.43 |
| phase_span_cycles, settling run | 0.491 | 0.560 | 0.392 |
| DTC code handed over | 61 | 47 | 86 |
| transistor_count_errors | 0 | 0 | 0 |
| transistor_decision_errors (decisions judged) | 0 (31) | 0 (34) | 0 (29) |
| transistor_correction_ok | 1 | 1 | 1 |
| load edge, logged cycles | 1, 34 | 1, 34 | 1, 34 |
| latch input at the first edge (cycles) | 0.492 | 0.504 | 0.494 |
| slope of φ, transistors and model (cycles a period) | 0.2731, 0.2731 | 0.2441, 0.2441 | 0.2658, 0.2658 |
| model_error_pct | 0.00 | 0.00 | 0.00 |
| self-tests: +30%, −30% K_dco over 20%, offset under 5% (share of 64 starts) | 0.95, 1.00, 0.95 | 0.94, 0.95, 0.95 | 0.97, 1.00, 0.95 |
| transistor run, CPU minutes (whole run at 65b2549) | 24.7 (32.6) | 22.2 (30.1) | 30.0 (42.2) |
| whole bench, CPU minutes (whole run at 65b2549) | 27.7 (36.2) | 25.4 (33.5) | 33.9 (46.2) |

The three transistor runs take 76.9 CPU minutes against 104.9, and the bench 87.0 against 115.9. The
settling run from FCW 19.2 (`make loop-top`, tt, same commit) gave 7.42 ppm and a span of 0.477 cycles in
3.4 CPU minutes. FCW 19.2 is now the highest word the registers take, 10066329, because the word rounded
up is refused.
