The top band fell below 800 MHz with the floorplan's wire
=========================================================

With 12 fF of estimated wire on each ring node, the plate wire and the hold
switches of the off band plates, band 0 at fine 1023 ran at 848.6 MHz at tt
and 706.6 MHz at ss_hot (development runs of the dco bench's deck through
``ring_frequencies``, schematic). Band 0 had reached 1215 MHz at tt before the
hold switches and the wire were added. The plan needs 880 MHz or more at
ss_hot, and at ss_hot no band reached the 800 MHz target at all.

Cause. The ring is starved: its speed follows the tail current over the node
capacitance. The wire and the off plates added about a third to the node
capacitance, and the tails were left as they were.

Fix. The main and latch tails are now 3 times their diodes (96 um heads and
feet against 32 um diodes). To keep the low end at ff_cold, the base currents
fell to 2/3 (``Mmain_base`` and ``Mlatch_base`` at 166.4 um), so the main
tails at fine 0 carry what they did at 2:1. The DAC reference went from 12 to
6 diode units, so every leg carries twice its former current and the top of
each band moves up by the DAC's share alone.

The attempts below are development runs of the same deck, band 0 at fine 1023
for the top and band 31 at fine 0 for the bottom. In all but the first, each
to-main p switch had an n switch beside it (see dco_drift_ss_cold.rst).

=============================================== ========== =========== ================
Change                                          ss_hot top ff_cold low band 0 at tt
=============================================== ========== =========== ================
2:1 tails, as before                            706.6 MHz  385.7 MHz   656 to 849 MHz
3:1 tails alone                                 906.6 MHz  668.6 MHz   not run
3:1, base 2/3, DAC 1.5 times (8 diode units)    851.0 MHz  408.0 MHz   737 to 1058 MHz
3:1, base 1/2, DAC 2 times                      842.7 MHz  188.3 MHz   473 to 1049 MHz
4:1, base 1/2, DAC 1.5 times                    920.1 MHz  448.7 MHz   806 to 1156 MHz
3:1, base 2/3, DAC 2 times (kept)               888.1 MHz  394.2 MHz   725 to 1114 MHz
=============================================== ========== =========== ================

The 3:1 tails alone sped up the low codes more than the high ones, because at
fine 0 the main tails carry the base current only, so the bottom band lost
its reach at ff_cold. With the base at 1/2 the latch outweighed the main
inverters at fine 0 and the ring barely ran. The 4:1 mirror put the low end
on the 450 MHz line and doubles the diode nodes' share of the carry charge
against 2:1, so it was not kept.

The dco bench at ss_hot on this schematic gave 886.8 MHz at the top of
band 0 (``signoff sim signoff/agrquad.toml dco --corner ss_hot``), and at
ff_cold the bottom of band 31 at 395.3 MHz. With the band units later
widened to 1.05 x 1.05 um (dco_ring_pushing.rst) the top at ss_hot is
884.0 MHz, so only 0.5 % is left above 880 MHz. The dco_core supply current
at tt was 1.31 mA with the ring at 797 MHz (band 4, fine 414, development
run on 1 x 1 um band units, the core on its own supply source), 2.4 mW
against 4 mW.

The fine range is wider as a result, 41 % at ss_hot and 65 % at ff_cold, so
one fine step near 500 MHz at ff_cold is 0.062 % of frequency against the
step near 0.015 % of the frequency plan. The loop's limit cycle must be
judged again with the wider step.
