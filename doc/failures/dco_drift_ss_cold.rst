The DAC's p switches starve at ss, -40 C and 1.71 V
===================================================

After the DAC legs moved to p switches and the mirrors to 2:1 (see
dco_dac_carry_glitch.rst), the drift allowance went negative at ss_hot: the
fine range less the band step and twice the drift at fixed codes was -8.9 %
(dco bench, schematic, ``signoff sim signoff/agrquad.toml dco --corner
ss_hot``, -8.8 % with the units kept). At the 800 MHz lock code the ring ran at 758.5 MHz at -40 C and
1.71 V against 805.2 MHz at the corner, so the drift was 9.1 % where the
first cut had 4.9 %. The fine range at ss_hot was 17.5 %.

Cause. A p switch has its source on main_p or latch_p, which sit one diode
drop below the supply. At ss, -40 C and 1.71 V that is about 0.9 V, so the
switches have about 0.25 V of overdrive, and the fine[9] leg at four times the
first cut's current (54 uA) needs more than its 0.84 um switch can pass. The
DAC current then falls with the supply, and the ring with it.

Attempts, each at ss_hot's process over -40 to 125 C and 1.71 to 1.89 V:

========================================== ===== ============ ================
Change                                     drift drift margin carry 511 to 512
========================================== ===== ============ ================
first cut, n and p switches, 8:1 mirrors   4.9 % 2.2 %        -37 ps at tt
p switches, 2:1 mirrors, 1 um units (kept) 9.1 % -8.8 %       -14.9 ps at tt
as above with 4 um units                   9.2 % -8.9 %       not run at tt
wide switches on fine[9:6], 16 to 2 um     4.8 % not run      -52 ps at tt
========================================== ===== ============ ================

The drift figures of the first three rows come from the dco bench, the carry
figures from the dco step bench, except the first cut's carry and the whole
last row, which come from development runs of the same decks (band 2, fine
524 for the drift, band 6 for the carries, not kept). Wider units left the
drift as it was, so the 1 um units stay. Wide
switches bring the drift back but carry their gate charge into the carries
of the top bits, so they were not kept. The row stays unmet at ss_hot and is
listed in ``signoff/pending``. The next step is to raise the diode nodes
(wider diodes at the same current, so main_p sits higher) or to give each
leg a complementary switch pair, and to judge both with the dco and dco step
benches at every corner.
