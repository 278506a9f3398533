Quadrature bench code under mismatch
====================================

The quadrature bench used 45 CPU minutes for its 33 runs, since every run
simulated agrquad_analog and searched its own 800 MHz code in one to six
runs before the judged run. Two changes were tried to bring it to a third
of that, and both failed as first made.

The ring alone drew other mismatch
----------------------------------

A deck of agrquad_ring alone, without the TDC and the reference buffer, ran
tt sample 1 at band 5, fine 508 at 787.43 MHz, against 800.05 MHz on
agrquad_analog (development runs, schematic, the judged window at 800 MHz).

Cause. The kit draws mismatch device by device in the order in which
ngspice expands the netlist. The reference buffer comes first in
agrquad_analog, so without it every device of the ring took another draw,
and each seed gave another sample.

Fix. The reference buffer stays ahead of the ring, with its input on the
reference and its output loads, and only the TDC, which follows the ring,
is left out. Sample 1 then ran at 800.04 MHz with 1.4305 degrees of ring
spacing, against 800.05 MHz and 1.4319 degrees on agrquad_analog. With the
reference buffer driven, the figures matched agrquad_analog to the fourth
decimal at the same time step, and the judged run took 14.4 CPU seconds
against 28.7.

A judged first run missed its frequency
---------------------------------------

Each run first ran its judged window at the corner's typed-in code (tt:
band 5, fine 510, 799.99 MHz without mismatch). A run more than 1 % off was
followed by one run at the code that dco_sweep's typical law, scaled to the
frequency measured, gave for 800 MHz. Over the 30 samples at tt the first
runs read 746.7 to 852.9 MHz, a standard deviation of 2.7 %, and 19 were
more than 1 % off. Six of these stayed in band 5 and landed within 0.15 %.
Thirteen moved to bands 3, 4, 6 or 7: six landed 0.44 to 0.61 % high, and
seven failed at 784.1 to 816.3 MHz (development run, signoff sim at tt,
30 samples, schematic). The 31 runs took 14.4 CPU minutes.

Cause. Mismatch moves the ring by several percent at one code, so most
samples need a correction, and the typical law is too coarse across bands
for one. It puts 4.5 % between bands 4 and 5 at one fine code. Sample 6 ran
at 778.05 MHz in band 5, fine 510 and at 784.41 MHz in band 4, fine 468,
which by the nominal gain is about 2.6 % between the bands at one fine
code. A correction that changed the band therefore missed.

Fix. The run starts with a short ring run at the typed-in code, with the
gates closed (3 cycles to settle and 1.3 to measure, 50 steps a cycle). The
fine code then moves once, within the band, by the frequency error over the
corner's nominal gain, and the judged run follows at that code. The gains are
the mean slopes of the corners' fine curves over 100 codes either side of the
typed-in code: 323, 230 and 409 kHz a code at tt, ss_hot and ff_cold. The 30
samples then ran their judged windows at 799.38 to 801.66 MHz, every run
within the 1 % tolerance, in 11.4 CPU minutes for the 31 runs at tt.

Time grid of the nominal figures
--------------------------------

The spacing error at ff_cold without mismatch read 0.0527 degrees on
agrquad_analog and 0.1303 degrees on the new deck at the same code and time
step (band 14, fine 531, 12.254 ps), and 0.0454 degrees on the new deck
with a 12.200 ps step (development runs, schematic). At tt sample 1 the two
decks agreed to the fourth decimal. The nominal figure is the worst of four
spacings that each lie within about 0.1 degrees of zero, so the placement of
the time points alone moves it by about 0.08 degrees at 100 steps a cycle.
