# A latch that the synthesis check did not see

The first latch check of the control logic ran Yosys with `read_slang`, `synth` and
`select -assert-none t:$dlatch t:$_DLATCH*`. Given a module whose always_comb block leaves its output
unassigned on one branch, the check passed: read_slang builds a multiplexer that feeds its own output
back, not a latch cell, and synthesis only warns about a logic loop.

The check now runs `check -assert` after synthesis as well, which fails on that loop, and
`tests/cases/comb_latch.sv` keeps the module as a case that the check must reject. The control logic
passes both parts with no problem reported.
