Near-lock gains on a fixed DAC pass-through
===========================================

The near-lock gains are NEAR alpha / (G K), with K the TDC's gain on the
lock threshold. The controller reads p G K from a dither of 0.5 / G codes
that alternates every cycle, and p, the part of an alternating code that
the DAC lag passes to the phase, was taken as a fixed 0.63. The measured
lags give p of 0.688, 0.589 and 0.742 at tt, ss_hot and ff_cold (p = 1 -
(2 tau/T) tanh(T / 2 tau) with tau of 1.565, 2.092 and 1.292 ns), so the
loaded loop gain was off by x0.92 to x1.18 before any noise, half of the
window of 0.75 to 1.22 that keeps the bandwidth within 3 to 6 MHz.

Attempts
--------

1. K from the slow dither's reading differences at a small swing, with
   halves of about 16 cycles, where the lag matters little. In a NumPy
   recurrence of the quantised loop with the ring's white and flicker FM
   (development prototype, not kept) this read K near 1, well under the
   threshold's gain that the model fits, and the bandwidth came out at 7.6
   to 12.3 MHz at tt and ss_hot. The threshold's gain depends on the
   dither's rate and swing, and only the dither that alternates every
   cycle read the gain the loop sees.
2. p G from the fast dither of the gain passes, 0.5 / G codes on top of the
   slow one, whose triangle spreads the readings over the TDC's grid, with
   p = 2 Q / (Q_A corr). Over seeds 1 to 4 at tt and ss_hot (development
   runs of bench/relock.py on the model bench's blocks) p read 0.52 to 0.71
   against 0.69 and 0.59.
3. The fast dither doubled to 1 / G codes and summed over the last two
   passes, and the slow swing lowered from six to five TDC steps so that
   both stay in the TDC's range: p read 0.62 to 0.69 at tt and 0.55 to 0.60
   at ss_hot, and G 0.1 % low to 6.3 % high.

The third is kept. With NEAR = 1.1 the model bench read 3.66 to 4.28 MHz at
tt, 4.77 to 5.29 at ss_hot and 4.62 to 5.37 at ff_cold over two seeds
(development runs of signoff sim, schematic), high of the window's centre.
At 1.05 it read 5.00 and 5.42 MHz at ss_hot, and at 1.0, kept, eight seeds
read 3.18 to 4.05 MHz at tt and 3.67 to 5.35 at ss_hot (make seeds on
fd4d07d): the spread over seeds is wider than the 10 % margins at both
ends allow, whatever the scale.

At ss with low resistance and capacitance the bandwidth reads 7.0 to 11.6
MHz. The phase noise there is about 0.11 TDC steps rms, less than the
dither's own swing of about 0.15 steps, so the dither spreads the phase and
reads the threshold's gain at 2.2 to 2.4 against the 3.5 to 3.6 that the
model's response fits. A dither of 0.375 / G read 6.1 to 7.1 MHz there and
2.83 to 3.15 at tt, and one of 0.25 / G 5.07 to 5.64 there and 2.47 to
3.14 at tt (development runs of bench/relock.py on the model bench's
blocks, two seeds each), so no single size serves both, and 0.5 / G is
kept.
