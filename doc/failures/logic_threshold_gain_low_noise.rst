Threshold gain check at low white noise
=======================================

The relock run (``bench/relock.py``) loads the near-lock gains in the same
way as the logic bench's noisy lock cases and judges them with the same
check, the gain found on the threshold against the plant's slope, within
25 %. With 2 ps of white noise at tt, N = 8, the check misses. The figures
below come from development runs of ``bench/relock.py`` on bd3df01, the
controller's RTL around the phase-domain plant (model of the ring and TDC).

=================== ======== ========== ============ ========== ========
corner, N           walk ps  white ps   plant slope  found      error
=================== ======== ========== ============ ========== ========
tt, 8               0        0          2.46         3.69       +50 %
tt, 8               0        2          2.32         3.22       +39 %
tt, 8 (seed 1)      2        2          1.78         2.25       +27 %
tt, 8 (seed 2)      2        2          1.76         2.56       +46 %
tt, 8               2        4          1.53         1.80       +18 %
ss_hot, 8           2        2          2.06         2.41       +17 %
ff_cold, 8          2        2          1.43         1.57       +10 %
ff_cold, 5          2        2          1.27         1.82       +43 %
=================== ======== ========== ============ ========== ========

The plant's slope is a straight-line fit of the half-code error against the
phase error over every reading of the dither window, times the DAC's slope
over the codes held there. The controller correlates the TDC's output with
its own dither. On one threshold the TDC acts as a comparator blurred by the
noise, so its gain depends on the amplitude that each measure sees, and the
two part as the noise falls below a tenth of the TDC step. The logic bench
checks the threshold gain with 4 and 7 ps of noise only, where both agree.

This is open. The check is not widened. Which of the two figures sets the
locked loop's bandwidth is for the model bench's measurement by phase
modulation with the same noise, and the relock run lists the miss among its
failures until then.
