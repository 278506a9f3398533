The ring crept for microseconds after a long clamp
==================================================

With the carry glitch fixed, the loop at tt still missed: the edge wander over
the last 20 reference cycles was 70.6 ps against 50 (loop bench, schematic,
tt, ``signoff sim signoff/agrquad.toml loop --corner tt``). The phase error
held near 120 ps for ten cycles and then fell slowly, which is how the loop
tracks a ramp in the DCO's own frequency: with Ki at 0.057 codes a TDC step a
cycle, a ramp of 0.25 codes a cycle holds the error at about 4 TDC steps.

A 200 ns run of the DCO at fixed codes (band 7, fine 555, tt, from the clamp)
showed the ramp. The period fell from 1258.9 ps at 20 ns to 1256.9 ps at
190 ns, and the only nodes that moved were the plates of the switched-off band
capacitors on ph180 and ph270, from 0.25 V to 0.31 V.

Cause. During the clamp ph180 and ph270 sit at the supply and ph0 and ph90 at
ground. A plate whose switch is off leaks to ground, so the caps on ph180 and
ph270 hold the whole supply across them. On restart those plates swing below
ground, the switch's drain junction conducts on every cycle, and the plates
climb only as fast as that pumping allows.

What stands now. At the aligned restart before lock the ring has run through
the band search and the clamp lasts a few reference cycles, so the plates keep
their charge. The loop bench starts from that state, with no charge across
any off cap. After a long clamp (power-up or standby) the creep remains. A
bias that holds the off plates near 0.7 V was tried with a 140 kOhm pull
(nfet_01v8, W = 0.42, L = 8, to vbp). It loaded the plates through their
junction capacitance, slowed the ring by 8 % and still moved for 100 ns, so it
was not kept. The fix belongs with the standby sequence, and the item is
listed in ``signoff/pending``.

Hold switches. Each off plate is now held at its own ring node by a minimum
p switch (Mhold in ``xschem/dco_core.sch``), so the operating point with
dco_en low, which is the state any long clamp leaves, has no charge across an
off cap. The dco bench releases dco_en from that state through the logic's
1 kOhm with a 60 ps edge and compares the ring frequency over 51 to 67 ns
with its frequency over 185 to 201 ns. At the 800 MHz code (band 0, fine
742) the dco bench at tt (schematic) gave -0.0037 %, against 0.1 % of creep
in 200 ns before the switches.
