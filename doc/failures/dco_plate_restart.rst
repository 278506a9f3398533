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

First attempt, not kept. A bias that held the off plates near 0.7 V through
a 140 kOhm pull (nfet_01v8, W = 0.42, L = 8, to vbp) loaded the plates with
the pull's own channel capacitance, slowed the ring by 8 % and still moved for
100 ns. Until the fix below, the loop bench started every off cap with no
charge across it, a state that the product never guarantees after a long
clamp.

Fix. Each off plate is tied to its own ring node by a minimum p switch
(Mhold, pfet_01v8, W = 0.42, L = 0.15) whose gate is the band bit, so it is on
exactly when the band switch is off. The plate then follows its node at DC:
during a clamp it sits at the node's clamped level, and on release the MIM
carries the node's swing to it, so the plate stays within the rails and the
switch junction never conducts. The p switch conducts only above about 1 V
of node voltage, which is enough to take any leftover offset back within a
few cycles. Its channel and junctions add about 1.3 fF to a ring node for
each off bit, a small share of the node's load next to the 8 % of the long
pull.

A run of agrquad_analog at band 5, fine 512, released at 2 ns from the
operating point with dco_en low (the state of an infinitely long clamp), gave
these periods (development deck, schematic, tt).

=================== ========== ========== ========== ====================
Design              20-30 ns   52-62 ns   210-250 ns error from 50 ns
=================== ========== ========== ========== ====================
plates floating     1145.7 ps  1144.6 ps  1143.4 ps  -0.109 %
plates held (kept)  1524.6 ps  1524.8 ps  1524.9 ps  0.004 %
=================== ========== ========== ========== ====================

The held design runs slower at the same codes because the same commit added
the floorplan wire estimates to the ring nodes and the plates. The dco bench
now measures the restart at every corner (restart_settling in
``signoff/agrquad.toml``).
