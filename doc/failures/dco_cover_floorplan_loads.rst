The bands stopped short of 800 MHz at ss_hot
============================================

With the ring and plate wire loads from the floorplan of the core and the
plate hold switches in ``xschem/dco_core.sch``, the dco bench at ss_hot
(schematic, ``signoff sim signoff/agrquad.toml dco --corner ss_hot``) mapped
the bands from 220.6 to 709.1 MHz and stopped with "no band reaches
800.0 MHz". The lock rows at ss_hot were not measured.

The dco bench at tt (schematic) mapped 288.0 to 851.4 MHz, where the band
map of the first transistor cells reached 1215.3 MHz. At tt the 800 MHz lock
sits in band 0, the fastest band, at fine 719.5, so the band map has lost
its upper margin everywhere and not only at ss_hot. The architecture asks
for 880 MHz or more at ss_hot.

Cause. Every ring node now carries 12 fF of core wiring inside dco_core
beside the 4 fF route to the divider and gates, plus the junctions of the
hold switches and the plate wires of the off band caps. The fine range is
unchanged in share (27.0 % at tt, 22.1 % at ss_hot), so the whole map moved
down by about 30 %.

What stands now. The ring needs about 25 % more speed at ss_hot, from a
stronger cross-coupled stage or tail, or a lighter core wiring estimate once
the floorplan is drawn. The band_cover_high row is missed at ss_hot until
dco_core changes, and the lock, drift, restart and gate figures at ss_hot
wait for it.
