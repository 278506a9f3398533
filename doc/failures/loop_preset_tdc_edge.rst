The ff_cold loop step landed on the TDC's range edge
====================================================

A preset search that measured the bands about 800 MHz and let lock_codes
choose among them, in place of the bisection on the middle code, moved the
ff_cold loop to band 12, fine 451 (loop bench, schematic, clean-clone CI run
of 0ada093). Model agreement rose to 37 % and the behavioural fit to 29.7 %,
both against 20 % and both met before.

Cause. At ff_cold the loop gain is 0.26, where the fine code's rounding
loses the proportional kick and the lock wanders slowly: in the hold run the
error drifted from +5 to -28 ps over 29 cycles. The 100 ps step of the step
run started from -10.7 ps and landed at -111.5 ps, on the TDC's lowest
threshold, which the tdc bench puts at -105.8 ps from the lock threshold.
The transistor TDC read code 1 and the controller moved the fine code by 3
(451 to 448). The model, with even 21.2 ps steps, read the sign alone and
moved it by 8, so it recovered in three cycles against the transistors'
fourteen. The behavioural settling run stepped from -13.7 ps and also went
past the range. Giving the model the tdc bench's measured thresholds did not
change its reading (model error 37.0 %), nor did adding the measured DAC
step at the 448 carry, +0.76 LSB (36.1 %), both development runs on the
CI run's phase errors.

Fix. The preset keeps its bisection (design review X9 and Q5). With it the
ff_cold loop locks in band 13 at fine 478, and the same rows read 12.9 %
and 7.3 % (clean-clone CI run of 1b57dbf). The sensitivity stays until the
fine-code sigma-delta modulator narrows the limit cycle at high gain.
