The ring's walk after a standby exit read on a coarse time grid
===============================================================

The model bench judges the relock only while the ring's frequency walks by
at most half the relock band, 50 ps, between the two windows of its ring
run after a standby exit (``ring_run`` in ``bench/model.py``). At ff with
high R and C, -40 C, 1.89 V the earlier design read 43.1 ps. Every change
of the vbn filter then tried read 51 to 54 ps, and the relock there went
unjudged, so its row had no figure.

The run took 50 time steps a ring cycle. With dco_bias as it was and only
the eight Cfilter units changed, the walk read 42.6, 52.9, 43.1, 47.3,
52.9 and 44.8 ps for units of 24, 24.5, 25, 25.5, 26 and 27 um, and the
ring's frequency over each divider cycle moved by about 1e-4 between those
runs. At 100 steps a cycle the earlier design, the mended one and the
24 and 24.5 um units all read 42.3 to 42.5 ps. The scatter was the time
grid's, and the walk itself is the DAC's splitter nodes coming back from
standby (5 mV between the windows), which the vbn filter does not touch.

The ring run now takes 100 steps a cycle. Its other figures (restart
offset, DAC lag, carry steps, analog power) come from the same run and
move with it.
