# Gain scaling lost the top bits of its product

The first top scaled each gain mantissa by the search's gain scale as `{1'b0, mantissa * scale}`. Inside
a concatenation the product is sized by its own operands, 16 bits, so 96 × 2664 wrapped and the
acquisition Kp reached the core as 14 instead of 62. The smoke run still locked, because the bench model
of the core tolerates a weak proportional gain, and the fault showed only as a Verilator warning about
unused bits of the product.

Fix: both operands are widened to 24 bits before the multiply, and the result is taken from bits 12 up
with saturation at 255. The smoke case with twice the nominal oscillator gain checks the scale that
reaches the multiply (0.31 for 5.8 MHz a code).
