The threshold-gain dither was taken to reach the DAC whole
=========================================================

The controller measures the gain on the lock threshold by a dither of
0.5 / G fine codes that alternates every reference cycle, correlated with
the TDC's half-code error over 2048 cycles. It took the alternating code on
the DAC to be the dither, less the proportional path's answer in the
formula K = -2 S / (0.7 M + alpha S).

Cause. The fine code is the first-order sigma-delta of I + r + P + dither,
whose quantisation noise, shaped by 1 - z^-1, peaks at half the reference
rate, the dither's own rate. A fixed fraction of the lock code turns part
of that noise into a tone locked to the dither: for a dither of 3.25 codes
(G about 0.15, tt) the alternating code that reached the DAC was 3.0, 3.3
or 2.5 codes for fractions of 0.0, 0.3 and 0.5 over 2048 cycles (a short
Python run of the sigma-delta alone). In a Python copy of the loop with the
RTL's arithmetic at the model bench's tt plant, with no device noise, the
formula read K = 3.37 where the same correlation taken against the fine code
on the DAC gave 3.08; with a white phase walk of 4.25 ps a cycle, 1.34
against 1.30. In the logic bench the case lock_noise_tt (white reading
noise of 4 ps) read 2.24 against the plant's slope of 1.78, outside the
bench's 25 %, once the loop filter's sign weight changed the case's lock
(doc/failures/loop_sign_weight_at_range_edge.rst); it read 2.18 before.

Attempts and fix, in rtl/sequencer.sv, each judged by signoff sim of the
logic bench at tt and the model bench at the three corners (schematic):

1. The sequencer sums the fine code on the DAC times the dither's sign over
   the same window, F, so that F / M is the alternating code that reached
   the DAC, whatever the sigma-delta and the proportional path took off the
   dither. The phase alternates by 0.35 G F / M codes, the TDC answers with
   -S = 0.7 G K F, and the near-lock gains alpha / (G K) become
   0.7 alpha F / (-S) and 0.7 beta F / (-S), with no measured G in them,
   held between a quarter of the step's gains and the step's as the old K
   of 1 to 4 held them. The quotient is formed by the same restoring
   divider, two bits longer. lock_noise_tt read 2.00 against 1.75 and
   lock_noise_ss_hot 1.40 against 1.53; the bandwidth at tt rose to
   2.95 MHz, still under 3.
2. The correlation measures the threshold's gain K(g) on the gains g it
   runs on, and the phase spreads wider on lower gains, which lowers K: the
   loop settles where g K(g) = alpha, which one window on the step's gains
   does not reach. A second window on the first window's near-lock gains
   took the bandwidth to 3.78, 5.86 and 4.01 MHz at tt, ss_hot and
   ff_cold: with K near g^p, p about 0.5 from the two windows, each window
   leaves -p of the error of the one before, and the second overshot.
3. Three windows, each on the gains of the one before (NEAR_PASSES): the
   bandwidth read 3.40, 5.32 and 3.86 MHz and the peaking 1.52, 1.14 and
   1.25 dB at tt, ss_hot and ff_cold; lock_noise_tt read 2.24 against the
   plant's slope of 1.99 and lock_noise_ss_hot 1.37 against 1.55, and every
   logic case passed. Calibration takes about 4,100 cycles more, 41 us. In
   the clean-clone CI run of ac0dd4f, after the DCO's tail diode was
   widened (doc/failures/dco_bias_noise.rst), the bandwidth reads 3.01,
   5.58 and 3.97 MHz and the peaking 1.14, 1.20 and 1.19 dB: there the
   cold start at tt read G 17.5 % low against 13.0 % before, and the
   near-lock gains follow the dither windows' own noise, about 6 % in the
   threshold's gain a window at tt (bench/relock.py, seeds 1 to 8).

What the fix does not do. The model bench's relock plant carries the
ring's white FM but not its flicker FM, with which the calibration fails
(calibration_flicker in signoff/pending,
doc/failures/calibration_ring_flicker.rst).

Near-lock gains at 0.82
-----------------------

On 0.77 alpha F / (-S) the model bench read 3.61 MHz at tt and 5.35 MHz at
ss_hot on the design of 6ac8c3a (development runs of ``signoff sim``), and
2.98 and 4.28 MHz once the DAC's legs had one n switch a side (clean-clone
CI run of 6485f2c, stopped after the model bench had run), so tt missed its
3 MHz. The gains are now 0.82 alpha F / (-S) and 0.82 beta F / (-S), which
read 3.39 MHz at tt and 5.01 MHz at ss_hot in development runs on the same
design, inside the window at both ends of the spread seen so far. The spread
follows the calibration's own noise and stays open with MR6.
