The threshold gain read high at tt under the ring's noise
=========================================================

The model bench at tt (``signoff sim signoff/agrquad.toml model --corner
tt``, schematic, with the DCO's noise after the bias-line filter) measured
the locked loop's bandwidth at 2.71 MHz against the row's 3 to 6 MHz, with
1.56 dB of peaking. The near-lock gains that the RTL loaded in its own cold
start around the plant (cocotb on Icarus, the plant built from the bench's
block measurements, a white phase walk of 4.2 ps a reference period from the
ring's estimated noise and 0.15 ps of reading noise) were Kp 49/2^6 and Ki
46/2^11, from a threshold gain of 1.71. Fitted to the quantised model's
response to phase modulation with the same noise, the loop on the threshold
behaves as a gain of 1.02 over the step's, and the plant's own slope of the
TDC's half-code error against the phase error gives 1.19. The gains were
divided by too much, and the loop runs at about 60 % of its nominal gain.
At ss_hot the same measurement read 1.79 against a fitted 1.84, and the
bandwidth is 3.79 MHz.

The same run's loop-gain measurement read G 0.1295 against the plant's
0.1563, 17 % low, where the plan allows 12 %.

Cause, as far as the runs show. The sequencer correlates the TDC's reading
with a dither of 0.5 / G codes that alternates every cycle over 2048 cycles
and takes the DAC's lag as a fixed 0.7 of an alternating code. Its gain
legs time an excursion of 4 codes. The phase walk of the ring, 4.2 ps a
cycle at tt against a 27.6 ps TDC step, adds to both a random part that the
2048 cycles and the eight legs do not average out, and at tt the measured G
was already low, which makes the dither smaller than meant. Which part
dominates is not settled; no run isolated them.

Fix. The threshold gain is now measured against the fine code that reached
the DAC and three times, each on the gains of the measurement before; the
bandwidth at tt reads 3.40 MHz (doc/failures/threshold_gain_sigma_delta.rst,
which records the attempts). The loop-gain measurement's error under noise
stays listed as gain_calibration_noise in signoff/pending; the near-lock
gains no longer depend on it.
