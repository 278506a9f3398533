Fine range 1.7 times wider in the low bands
===========================================

With a fixed DAC scale the fine range grew from 22.7 % in band 0 to 38 % in band
31 at tt, and to 46 % at ff_cold (dco bench with stand-in loads, schematic). In
the high bands the ring is partly limited by its own switches, in the low
bands it is fully starved and follows its tail currents. The fine step at the
bottom reached 0.045 % of frequency.

Each band bit at 0 now switches in a small p feed of the DAC reference, so the
DAC scale falls with the band code. With the real cells as loads the fine range
at tt now lies between 26 % and 32 % over the bands, and the step near 800 MHz
is 0.026 % of frequency.
