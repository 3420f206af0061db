# Clock gate that opened but never closed

The gate's master latch was written through its pass gates against an always-on keeper. Opening
worked, because the NMOS write path beat the keeper's PMOS. Closing needed the enable inverter's
1-fin PMOS, through the pass gate, to pull master above the forward inverter's threshold against the
keeper's NMOS (1 fin, 42 nm). When cold, at low supply or with unlucky mismatch that PMOS path lost,
master stalled near 0.13 V, hold stayed high and the NAND passed every cycle. A gate held off from
power-up ran from the start for the same reason.

No bench closed the gate before. The tuning and loop benches hold gate_en high, and the shortest-pulse
row cannot see a clock that never stops. The gate bench (`benches/gate.py`) now drives gate_en from a
buffer of BUFx2 size into the gate on the ring, with the divider on osc_p, the output buffer, 50 fF a
side and the prescaler. It counts output pulses from 0.4 to 2.0 ns after gate_en falls in bands 11 and
6, with the gate nominal and in six draws of 15 mV rms delvtrand on every device. The row gate_closes
allows none.

| Condition | Before the fix, pulses after the fall (failing runs of 14) | After |
|---|---|---|
| tt_0v70_25c | 8 (2) | 0 |
| ss_0v665_105c | 7 (3) | 0 |
| ff_0v735_m40c | 9 (2) | 0 |
| tt at 0.665 V and −40 °C | 8 (10) | 0 |
| ss at 0.665 V and −40 °C | 8 (11) | 0 |
| ff at 0.665 V and 105 °C | not run | 0 |

These are `signoff sim signoff/rhifrac.toml gate` runs on the schematic, before the fix at commit
a707e2f and after it on the fixed gate. At doubled wire loads the largest counts were the same, with
more failing runs before the fix at tt (3), ss (5, the nominal gate in band 11 among them) and ss when
cold (13). A static deck outside the benches, at tt, ss and ff with the pass gates held open, en low and
master started low, showed the cause alone. The old latch stalled master at
0.26 to 0.29 V and pulled enable_b down to 0.39 to 0.43 V at 0.665 V and −40 °C at every corner, at ss
at 0.665 V and 25 °C, and at ss at 0.70 V and −40 °C.

Fix: the keeper is clocked. Its NMOS and PMOS each carry a series device on clk_n and clk_p, so it
drives master only while clk_p is low and the pass gates are off, and a write never fights it. The
keeper now holds the low half period and regenerates a late sample there, as before. The gate has 18
devices instead of 16, and the clock inputs carry one more fin each. The ring in the gate bench runs at
the same frequency to 1 MHz. In the static run the new latch writes master to the rail at every
condition above.

A stronger enable PMOS or a weaker keeper was not taken, because either only moves the ratio, which
supply, temperature and mismatch can move back.
