The ring moved more than its fine range at fixed codes
======================================================

With the codes held, fine 13 of band 31 ran at 432.3 MHz at -40 C and 1.89 V
and at 499.8 MHz at 125 C and 1.71 V at process ff, a drift of 15.6 % (dco
bench at process ff, schematic, with the floorplan's wire, before the
changes below). The same figure was
9.1 % at ss and about 4.6 % at tt. The fine range at ff was 17.9 %, so the
drift allowance needed about 36 %. At ff, 125 C and 1.71 V the lowest band
started at 498.7 MHz, which left the 500 MHz lock code 1.3 % of the fine
range from the DAC's end against 12.5 %.

Cause. Frequency fell by 8 % as the supply rose from 1.71 to 1.89 V at ff
and -40 C, and rose by about 7 % from -40 to 125 C at 1.71 V. At fine 13 the
whole DAC runs the latch tails and the main tails carry only the base
current. Between transitions no current flows in the latch, so its tail
nodes rest at the supply and each fight opens with the latch at the full
strength of its own width. A higher supply strengthens the latch and not
the starved main inverters. The 500 MHz target sat at that end of the DAC
because the lowest band barely reached it at ff.

Fix. The low end and the fine range were moved together with the tail
change of dco_ring_speed_wire.rst. The base currents at 2/3 through 3:1
tails keep the main tails' current at fine 0, and the DAC at twice its unit
current widens the fine range to 40 to 65 % over the corners. At ff_cold,
500 MHz then locked at fine 302 of band 31 (1 x 1 um band units), where the
main inverters carry about a third of the DAC as well as the base, and the
supply moved the ring there by -2.4 % at -40 C instead of -8 %.

At ff, 125 C and 1.71 V the lowest band still started at 471.6 MHz, which
left the 500 MHz lock code 11.1 % of the fine range from the DAC's end
(dco bench at that crossing). The band units went from 1 x 1 um to
1.05 x 1.05 um, which lowered the bottom of band 31 there to 442.0 MHz and
put the lock code at fine 240, 23.5 % from the end. The top of band 0 at
ss_hot moved from 886.8 to 884.0 MHz with it.

The table gives the dco bench's figures on the kept schematic (``signoff sim
signoff/agrquad.toml dco``, the crossings with ``--corner ss_hot --at
temp=-40 --at vdd=1.71`` and ``--corner ff_cold --at temp=125 --at
vdd=1.71``). Every row holds a drift margin above 0 and both lock margins
above 12.5 %.

======= ========== ========= ======= ============ ========== ==========
Run     fine range band step drift   drift margin margin 500 margin 800
======= ========== ========= ======= ============ ========== ==========
tt      50.8 %     8.4 %     6.2 %   30.0 %       43.8 %     43.8 %
ss_hot  41.4 %     8.6 %     10.4 %  12.0 %       38.6 %     41.1 %
ff_cold 65.0 %     8.5 %     6.1 %   44.3 %       39.1 %     44.2 %
ss_cold 39.5 %     7.9 %     10.7 %  10.3 %       44.6 %     35.5 %
ff_hot  40.9 %     6.7 %     10.3 %  13.6 %       23.5 %     42.1 %
======= ========== ========= ======= ============ ========== ==========

The largest drift is now at ss, at the 800 MHz lock code in band 0, where
the ring rose by 10.3 % from 1.71 to 1.89 V at -40 C (ss_hot, 1 x 1 um
units). There the main tails carry most of the DAC and the ring runs near
the speed of its own devices, so it follows the supply. The fine range holds
it, and the pushing itself is not removed.
