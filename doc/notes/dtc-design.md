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
