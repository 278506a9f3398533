The DAC's p switches starve at ss, -40 C and 1.71 V
===================================================

After the DAC legs moved to p switches and the mirrors to 2:1 (see
dco_dac_carry_glitch.rst), the drift allowance went negative at ss_hot: the
fine range less the band step and twice the drift at fixed codes was -8.9 %
(dco bench, schematic, ``signoff sim signoff/agrquad.toml dco --corner
ss_hot``, -8.8 % with the units kept). At the 800 MHz lock code the ring ran at 758.5 MHz at -40 C and
1.71 V against 805.2 MHz at the corner, so the drift was 9.1 % where the
first cut had 4.9 %. The fine range at ss_hot was 17.5 %.

The crossing itself showed the fault directly. The dco bench at process ss,
-40 C and 1.71 V with resistance and capacitance high gave a fine range of
7.9 % against a band step of 8.0 %, so adjacent bands overlapped by 2.7 % of
the fine range against 25 %. A development run of the same deck at that
crossing (band 0) put main_p at 0.85 V, leg9 at 0.04 V and leg8 at 0.08 V, so
the unit sources of fine[9] and fine[8] sat deep in triode.

Cause. A p switch has its source on main_p or latch_p, which sit one diode
drop below the supply. At ss, -40 C and 1.71 V that is about 0.85 V, and with
its body at the supply the switch sees 0.86 V of body bias, which raises its
threshold, so the switch has about 0.25 V of overdrive. The fine[9] leg at
four times the first cut's current (54 uA) needs more than its 0.84 um switch
can pass, and the switch pulls its leg node down until the unit sources leave
saturation. The DAC current then falls with the supply, and the ring with it.

Fix. Each side of a leg is now a complementary pair: an lvt n switch
(W = 0.84, L = 0.15) beside each p switch, driven by the opposite phase of
the bit. The n switch has its source on the leg node, near ground exactly
where the p switch starves, so it has about 0.9 V of gate drive there. Its
gate edge is opposite to that of the p switch beside it, and a half-width
lvt n dummy on main_p and on latch_p, driven against it, takes back the rest
of its charge, as the p dummies do.

Attempts, each judged at ss_hot's process over -40 to 125 C and 1.71 to
1.89 V. The carry column is the 511 to 512 change, or the worst carry where
the dco step bench gives it.

============================================ ====== ============ =================
Change                                       drift  drift margin carry
============================================ ====== ============ =================
first cut, n and p switches, 8:1 mirrors     4.9 %  2.2 %        -37 ps at tt
p switches, 2:1 mirrors, 1 um units          9.1 %  -8.8 %       -14.9 ps at tt
as above with 4 um units                     9.2 %  -8.9 %       not run at tt
wide switches on fine[9:6], 16 to 2 um       4.8 %  not run      -52 ps at tt
complementary pairs, 3:1 tails (kept)        10.4 % 12.0 %       -23.1 ps at tt
============================================ ====== ============ =================

The drift figures of the second, third and last rows come from the dco bench,
the carry figures from the dco step bench, except the first cut's carry and
the whole fourth row, which come from development runs of the same decks
(band 2, fine 524 for the drift, band 6 for the carries, not kept). Wider
units left the drift as it was, so the 1 um units stay. Wide switches bring
the drift back but carry their gate charge into the carries of the top bits,
so they were not kept. An n switch on the to-main side alone (development
run at the crossing, band 0) widened the fine range there from 9.9 % to
19.0 %, and the latch side still starved, so both sides carry the pair.

The kept design also has the 3:1 tails, the doubled DAC and the
1.05 x 1.05 um band units of dco_ring_speed_wire.rst and
dco_ring_pushing.rst, which widen the fine range to 41.4 % at ss_hot. Its
carry figure was taken with 1 x 1 um units, which the DAC does not see. Its
worst carry at ff_cold was -33.4 ps, over the 25 ps limit
(dco_dac_carry_glitch.rst). The
drift at ss_hot is now set by the ring and not by the DAC
(dco_ring_pushing.rst). At the crossing the dco bench gave a fine range of
39.5 % against a band step of 7.9 %, an overlap of 80.2 % of the fine range
and a drift margin of 10.3 % (``signoff sim signoff/agrquad.toml dco
--corner ss_hot --at temp=-40 --at vdd=1.71``).
