# DTC of the reference buffer

The DTC is a starved inverter ramp loaded by a binary bank of capacitors, each through a PMOS switch, and
followed by three inverters.

Failures met, with the fix for each:
- NMOS switches gated from the input inverters are on at code 0, which inverts the code. PMOS switches
  keep the sense without another inverter a bit.
- Switches from the capacitors' bottom plates to the supply left up to 7 ps of dependence on the
  previous code at the slow corner, from the floating plate clamping and leaking. Series switches with
  the capacitor to ground leave under 0.03 ps.
- One output inverter gave a 30 to 106 ps rising edge and a 17 ps bow of the INL. Three inverters, a
  60 fF fixed load on the ramp and a raised threshold in the first inverter fixed both.
- An 8-fin precharge PMOS left code memory at the slow corner. It is now 24 fins.
- The wire capacitance of each branch made the low bits heavy, and the code was not monotonic at the
  fast corner with doubled wire loads. Every unit was trimmed by 0.18 fF and 0.7 fF added to the MSB.

The INL over all 127 codes is 1.11% of a 4.8 GHz period at the slow corner, over the 1% aim. The range
of codes in use is limited to one period by the gain register, and the INL over that range was not
measured.

## Sweep

The DTC bench meets every code once, in a seeded random order, with the code changed on the fall of
out_direct as the logic changes it, and takes that delay for the span, INL and monotonicity rows. Every
8th code and the top code then stay for a second period (a third for a code whose edge may come after
the next change), and the worst difference between their delays just after the change and held is the
settle figure. The bench first held every code, which took 563 periods and about 18 CPU minutes a corner.
The present sweep takes about 300. At ss the two sweeps gave a span of 2926.96 and 2927.11 ps, a window
INL of 0.278 and 0.280% and the same settle figure of 0.148 ps (runs of the DTC bench at commit b975c78
and 170159d, schematic). The power figure rose from 39.9 to 46.7 uW, because the code now changes in
almost every period.

The sweep's longest step later went from 20 to 40 ps, which takes 14% of the time points off. On the
sweep decks of the whole run at commit 5784d56 the delays moved by at most 0.07 ps at tt and 0.17 ps at
ss. A run of the DTC bench at ss then gave a window INL of 0.277% (0.280 before) and a settle figure of
0.139 ps (0.148 before), schematic. An 80 ps step took only 6% more off.
