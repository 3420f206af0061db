# $isunknown of a concatenation in Icarus

Icarus Verilog 13.0 returns 1 from `$isunknown` of a concatenation even when every bit is known: with
`a = 8'h12` and `b = 1'b1`, `$isunknown({a, b})` gives 1. The first unknown-output check of the control
logic's smoke bench counted thousands of unknown samples that were not there, while the same check on
each output alone gave 0.

The smoke bench therefore checks `^{...} === 1'bx`, whose reduction is unknown whenever any bit is
unknown or high-impedance. Any reset test in Icarus that must fail on an unknown output should do the
same, or apply `$isunknown` to one signal at a time.
