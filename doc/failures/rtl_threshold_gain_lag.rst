Threshold gain read low through the DAC lag
===========================================

The controller finds the TDC's gain on the lock threshold from the error's
correlation with a fine-code dither that alternates every reference cycle.
The first version took the dither's phase step as G times its size. The ring
follows a code change with a lag of 1.1 to 1.9 ns, so at half the reference
rate only part of each alternating step reaches the phase (0.62 at ss_hot,
0.71 at tt). The logic bench, with 7 ps of noise on each reading at ss_hot,
found a gain of 1.00 where the plant's own slope gave 1.52, and 1.37 against
1.75 at tt with 4 ps.

The controller now counts 0.7 of the dither, the value for a lag of 0.15 of
a reference period. In the same cases it finds 1.45 against 1.45 at ss_hot
and 2.05 against 1.81 at tt. The lag's spread over the corners leaves about
11 % either way.
