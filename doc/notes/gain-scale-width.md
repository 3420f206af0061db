# Gain scaling lost the top bits of its product

The first top scaled each gain mantissa by the search's gain scale as `{1'b0, mantissa * scale}`. Inside
a concatenation the product is sized by its own operands, 16 bits, so 96 × 2664 wrapped and the
acquisition Kp reached the core as 14 instead of 62. The smoke run still locked, because the bench model
of the core's ports used before the core landed tolerates a weak proportional gain, and the fault showed only as a Verilator warning about
unused bits of the product.

Fix: both operands are widened to the product's width before the multiply, and the rounded result
saturates at 255. The scale was later narrowed to Q1.7 (an 8 by 8 product) to save 1200 cells. The
smoke runs now check the four mantissas at the core's ports against the scale, and the case with twice
the nominal oscillator gain checks the scale itself (0.31 for 5.8 MHz a code).
