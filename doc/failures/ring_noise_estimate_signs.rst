The ring's noise estimate cancelled the main switches and misread filtered lines
==============================================================================

bench/ring_noise.py took each ring-node device's noise current into each
held ring node as a magnitude from the held nodes' .noise, and added
h sqrt(S) over the four nodes with one sign. The main switches of a stage
share its head and its foot, so a switch's channel current leaves one node
and enters its complement, whose ISF has the other sign: the one-sign sum
is about nought where the signed sum is 2 h i. The white and flicker split
of every device was fitted at 10 kHz and 10 MHz only, so a line behind the
vbn filter (pole near 85 kHz) read as flicker where it is white FM behind
a pole.

Fix (commit 75f7b52). Each ring-node device has an AC current source
across its channel in the noise deck; switched on alone, it gives the
signed share of its current that reaches each held node at 1 MHz, and its
channel PSD comes from the held nodes' .noise over the sweep. Every .noise
is swept from 1 kHz to 100 MHz at 5 points a decade; a ring-node device's
white and 1/f levels are fitted over the whole sweep, and the line path is
kept as its swept spectrum (white FM at its least level and a slow table
above it), which the noise model draws as it is. The known-answer tests
are in tests/test_ring_noise.py (opposite currents into complementary
nodes add to 2 h i, a source behind a pole gives its table and no flicker,
a source of known white and flicker levels comes back from the fit).

The new estimate on the schematics of e57253f (``signoff sim`` of the model
bench, development runs, not kept) read higher than the old one:

=============== ============== ============== ==============
corner          old estimate   new estimate   bandwidth, new
=============== ============== ============== ==============
tt              11.61 ps       12.47 ps       2.96 MHz
ff_cold         13.52 ps       14.89 ps       3.55 MHz
ff_high_cold    16.86 ps       17.77 ps
=============== ============== ============== ==============

The main switches still add little: their heads and feet degenerate them,
and the largest devices at ff with high resistance and capacitance, -40 C
were the main tail's n diode (48 % at 1 MHz), the feet (18 %) and the main
p diode (11 %), all on the tail lines. The DCO core's work that follows is
in doc/failures/dco_ring_noise_crossing.rst.

Two further faults of the estimate showed once the DAC had its unary units.
The DAC pattern of bench/ring_noise.py did not know the units' sinks and
cascodes (xmunit, xmcasc), so they were scored in the ring's group. And a
cascode's noise rises with frequency, since its source node's capacitance
takes over from the sink under it: at ff with high resistance and
capacitance, -40 C, one unit cascode gave 0.08 Hz^2/Hz of frequency noise at
100 kHz, 18 at 10 MHz and 149 at 100 MHz. The line split took the level at
the top of the sweep as white FM at every offset, so each of the 14
cascodes counted 149 Hz^2/Hz down to 10 kHz. The split now takes the least
level of the sweep as white FM and keeps the rest as the slow table, so
that the two add up to the sweep at every point (known-answer test on a
rising spectrum). With both mended the jitter at that crossing read 12.36
ps against 13.78 (ring 10.33 against 12.33, DAC 3.97 against 2.63), and at
tt 9.67 against 9.86 (``signoff sim`` of the model bench, schematic,
development runs, not kept).

A ring-node device whose bound, the sum of |h| |t| sqrt(S) from the sizes
of its held-node currents, is among those that add up to under 1 % of the
walk and of the flicker now takes that bound without its transfers, which
errs high; at that crossing 27 of 76 devices took transfers and the
ring-node flicker read 4.3459e-12 s^2 against 4.3425e-12 with all 76.
