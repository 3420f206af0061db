# rhifrac

rhifrac is a fractional-N clock synthesizer IP for the core clock of a 7 nm-class SoC. It multiplies a
250 MHz reference to any frequency from 3.6 to 4.8 GHz with a four-stage ring oscillator, on the ASAP7
low-threshold FinFET models. Its phase detector is one StrongARM latch inside a phase-minimization loop
(PML): the latch samples the divided clock on each reference edge, and its ±1 decision is added back into
the divide ratio, which keeps the divided edge within a few oscillator cycles of the reference. The
modulator's known sequence and the known DTC dither are subtracted from the decision sum, and a digital
PI filter drives the oscillator's current DAC.

The analog blocks are hand-written SPICE under `spice/`, one subcircuit a file. The loop logic is
synthesisable SystemVerilog under `rtl/`, co-simulated in ngspice through Verilator.

```
 ref_in ─50Ω─►[refbuf + 7b DTC]─ref_clk─┬───────────────────────►┌──── loop logic (SV) ─────┐
                       ▲ dtc[6:0]        └─clk►[latch]─pd_q──────►│ MASH 1-1-1, PML sum S     │
                       └──────────────────────────▲ div ─────────┤ φ = S + M − δ, PI filter  │
 [bias]─RC─►[dac 8b]─iout─┐                       │  ratio[4:0] ◄─│                           │
                          ▼                       │               └──────┬────────────────────┘
      band[3:0]──►[ring 4-stage, cap band]─osc──►[mmd 8..31]             │ code[7:0]
                          │                                              │
                          └─►[clkgate]◄─gate_en                          │
                                └─►[outbuf]─►clk_outp/clk_outn (50 fF each)
                                       └─►[prescaler ÷16]─mon_clk
```

## Results

Every figure below comes from `signoff sim signoff/rhifrac.toml BENCH --corner NAME` on this repository,
on the schematic (nothing is drawn). Figures from the model are not available yet, because the model is
not built.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
RESULTS_TABLE

The closed loop is judged by the two runs that the specification allows when the whole loop on
transistors would take over 30 minutes a corner (it takes hours, see `doc/notes/loop-run-time.md`): a
2 µs settling run of the logic around stand-ins of the oscillator, divider and latch, fitted to
transistor runs at that corner, and ten reference cycles on transistors alone with the logic
co-simulated, started in lock. The 2 µs run with every block on transistors has not been made.

![Lock transient at the typical corner](doc/plots/lock_transient.png)

The plot is made by `make loop` (`python3 -m rhifrac.plots`) from the settling run at the typical corner.

## Set-up and use

On a fresh machine of the project's kind, from the repository root:

```
make loop     # installs the Python packages, builds the co-simulation libraries, runs the closed loop at tt
make test     # the same set-up, then the unit tests and the whole sign-off
```

`make loop CORNER=ss_0v665_105c` runs another corner. `.ci/run` installs the Debian packages it uses and
calls `make test`.

The project needs these tools, which the machine provides: ngspice 45 with the OSDI BSIM-CMG model, the
ASAP7 PDK under `$PDK_ROOT`, Verilator, and `signoff`. `signoff` is the project's sign-off command. Its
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
