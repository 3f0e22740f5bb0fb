The model's residual missed the pair's tanh
===========================================

Seen in
   The logic testbench around the model: calibrations of offsets above about
   100 LSB ended one code short (for example -126 for -126.8 LSB) with
   residuals of 0.8 to 1.4 LSB as the model reported them, and the code 126
   case saturated.

Cause
   The model's pair takes its current as Itail·tanh of the input, as in weak
   inversion, but the residual was the untrimmed offset less code times LSB,
   a straight line. At full code the trim nulls about 1 LSB more input than
   the line says, so the residual that the testbench judged was not the
   offset that the decisions saw.

Fix
   The model gives the input that a trim nulls as
   2·n·UT·atanh(k·LSB/(2·n·UT)) (``null_uv``), and the residual is the
   untrimmed offset less that null. The testbench picks the expected code as
   the one whose null is nearest, and the trim transfer record uses the same
   null. The model's range test was brought to the same null.
