# rhifrac

rhifrac is a fractional-N clock synthesizer IP for the core clock of a 7 nm-class SoC. It multiplies a
250 MHz reference to any frequency from 3.6 to 4.8 GHz with a four-stage ring oscillator, on the ASAP7
low-threshold FinFET models. Its phase detector is one StrongARM latch inside a phase-minimization loop
(PML): the latch samples the divided clock on each reference edge, and its ±1 decision is added back into
the divide ratio, which keeps the divided edge within a few oscillator cycles of the reference. A DTC in
the reference buffer delays each reference edge by the modulator's accumulated error plus one period of
dither, so the latch sees neither, and a digital PI filter on the phase error drives the oscillator's
DAC. In tracking the PML steps by 1/16 cycle.

The analog blocks are hand-written SPICE under `spice/`, one subcircuit a file. The logic is synthesisable
SystemVerilog under `rtl/`, one module a file, under the top `rhifrac_logic` with an APB port. It holds the
loop core (MASH, PML, PI filter with its gears) and the control around it: a binary band search by
counting div, the start-up sequencer with band hops and frequency writes, lock and loss-of-reference
detection, the frequency monitor and the registers. The loop's state takes the rising edge of ref_direct,
and the next DTC code and ratio word are launched as pairs that the latch's decision chooses between.

```
 ref_in ─50Ω─►[refbuf + 8b DTC]─ref_clk──┬──────────────────────────►┌──── rhifrac_logic (SV) ──────┐
                │      ▲ dtc[7:0]         └─clk►[latch]─pd_q─────────►│ loop core: MASH 1-1-1, PML S, │
                │      └───────────────────────────▲ div ──────────┬►│ DTC pair, ratio pair, PI      │
                └─ref_direct──────────────────────────────────────┼►│ band search, sequencer        │
 vdd─R─vring◄─[dac 8b, rail-switched]◄──┐        │  ratio[4:0] ◄─┼─│ lock and loss detectors       │
        ▼                               │        │               │ │ monitor, APB registers ◄─APB  │
      band[3:0]──►[ring 4-stage, cap band]─osc──►[mmd 8..31]         │ └──┬──────────┬────────────────┘
                          │                                          │    │code[7:0] │gate_en, band
                          └─►[clkgate]◄─gate_en                      │    │          │
                                └─►[outbuf]─►clk_outp/clk_outn (50 fF each)
                                       └─►[prescaler ÷16]─mon_clk─────┘ (to the monitor)
```

## Results

The run behind these figures is the whole run of `.ci/run` at commit fe00b5d in a clean clone with an
empty HOME, which ended in SIGNOFF OPEN. The analog figures come from the schematic (nothing is drawn yet), the jitter, spur and
cold-start rows are model estimates on schematic block runs made at each corner, and the logic's rows
come from the RTL around plants taken from schematic runs. The datasheet holds the longer table.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c | Limit | Bench, source |
|---|---|---|---|---|---|
| lowest frequency, all bands (GHz) | 2.587 | 2.366 | 2.741 | at most 3.6 | tuning, schematic |
| highest frequency, all bands (GHz) | 7.113 | 5.753 | 8.691 | at least 4.8 | tuning, schematic |
| least overlap of adjacent bands (% of a step) | 58.6 | 52.2 | 50.7 | at least 20 | tuning, schematic |
| locked frequency error at 4.2 GHz, last 1 µs (ppm) | 7.33 | 17.18 | 13.88 | at most 500 | loop, settling run on fitted stand-ins |
| output phase span at 4.2 GHz, last 1 µs (cycles) | 0.49 | 0.56 | 0.45 | at most 4 | loop, settling run on fitted stand-ins |
| divider count and decision errors in the transistor cycles | 0, 0 | 0, 0 | 0, 0 | 0 | loop, transistors with the logic co-simulated |
| model against the transistor cycles, slope of φ (%) | 0.00 | 0.00 | 0.00 | at most 20 | loop, model on schematic block runs |
| jitter, 10 kHz to 100 MHz at 4.2 GHz (ps) | 1.60 | 1.91 | 1.67 | at most 5 | model estimate on schematic block runs |
| worst spur, lines and off-grid bins (dBc) | −23.8 | −24.1 | −23.5 | at most −35, open | model estimate on schematic block runs |
| cold start, reset release to lock (µs) | 7.02 | 7.03 | 7.01 | at most 10 | model, the RTL's start-up around the corner's plant |
| reference lost to flag (periods) | 4.79 | | | at most 8 | logic, RTL on schematic plants |
| relock after 10 µs without reference (µs) | 0.70 | | | at most 2 | logic, RTL on schematic plants |
| monitor error over 4096 cycles (ppm) | 108 | | | at most 500 | logic, RTL on schematic plants |
| logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | logic, RTL (Verilator and Icarus) |
| DTC span (ps) | 2235 | 2927 | 1595 | at least 1530 | dtc, schematic |
| pd_q setup, ratio word hold at 3.6 GHz (ps) | 2154, 504 | 2087, 534 | 2218, 485 | at least 0 | dtc and mmd, schematic with the kit's flop timing |
| output pulses after gate_en falls, six mismatch draws | 0 | 0 | 0 | 0 | gate, schematic |

The logic bench has no corners of its own: it runs its cases on plants of all three corners, so its
figures are one column. The spur row stays open. Every acquisition lane carries a tone at half the
reference rate, which the proportional path makes from the whole-cycle steps, and the tracking lanes
carry tones of the DTC gain estimate's movement (note "Spur failures after the clocking change"). The
divider's low time at ratio 10 is 4.99 cycles against 5. The schematics carry no junction areas yet, so
every analog figure here is without junction capacitance (note "Junction areas"), and the item stays
open.

The closed loop is judged by the two runs that the specification allows when the whole loop on
transistors would take over 30 minutes a corner. It takes hours (note "The whole loop on transistors is
too slow for CI"), so the two runs are a 2 µs settling run of the logic around stand-ins of the
oscillator, divider and latch, fitted to transistor runs at that corner, and 34 reference cycles on
transistors alone with the whole logic co-simulated, started after a frequency step of 25 to 32 codes,
which the model then runs from the same start. The 2 µs run with every block on transistors has not
been made.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

The lock plot is generated by `python3 -m rhifrac.plots RUN_FOLDER doc/plots/lock_transient.png` from the
loop bench's run folder at the typical corner of the whole run at commit 2f5d735. `make loop` draws the same
plot into `build/`.

![Phase noise by source at the typical corner](doc/plots/phase_noise_tt.png)

The phase-noise plot is a model estimate drawn by the model bench (`benches/model.py`) into its run
folder, here the typical corner's folder of the whole run at commit 216ec95, before the logic's rising-edge
clocking.

## Set-up and use

On a fresh machine of the project's kind, from the repository root:

```
make loop     # installs the Python packages, builds the co-simulation libraries, runs the closed loop at tt
make test     # the same set-up, then the unit tests and the whole sign-off
```

`make loop CORNER=ss_0v665_105c` runs another corner. `make loop-top` runs the loop bench's settling run
from FCW 19.2 at every corner, which the sign-off run leaves out for its CPU time. `.ci/run` installs the
Debian packages it uses and calls `make test`. On this project's 8-core machine the whole `.ci/run`
at commit fe00b5d took 22.0 minutes and 142 CPU minutes, against a budget of 60 minutes and 280 CPU
minutes (note "CPU time of the benches").

The project needs these tools, which the machine provides: ngspice 45 with the OSDI BSIM-CMG model, the
ASAP7 PDK under `$PDK_ROOT`, Verilator, Icarus Verilog, and `signoff`. The logic bench runs under cocotb,
which `make` installs from `requirements.txt`. `signoff` is the project's sign-off command. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. While rows of the specification are
still open, the run ends in SIGNOFF OPEN, and every open row stands in `signoff/pending` with its reason.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top `rhifrac.sp` that decks include |
| `rtl/` | the loop logic |
| `benches/` | bench scripts, the co-simulation wrapper, and bench-only behavioural stand-ins |
| `rhifrac/` | the ngspice runner, the measurements and the plots |
| `tests/` | unit tests, with `cases/` written here and `fixtures/` taken from elsewhere |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, notes on design failures, plots |
