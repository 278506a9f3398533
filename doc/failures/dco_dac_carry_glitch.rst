Fine-code carries threw the ring's phase by 150 ps
==================================================

The first closed loop on transistors at tt did not lock: the edge wander over
the last 20 reference cycles was 156 ps against 50 (loop bench, schematic, tt,
run folder ``build/loop_dev/tt4``, not kept). The logged fine code showed the
ring losing about 150 ps over some six DCO periods each time the code fell
across a carry, such as 384 to 383.

The DCO step bench (``bench/dco_step.py``) steps the fine code across the
384/383 and 512/511 carries with 60 ps edges through the logic's 1 kOhm and
compares the ph0 edges with ideal edges at the new period. The first column
is the first cut (development run of the same deck, band 6), the other two
are ``signoff sim signoff/agrquad.toml dco_step --corner tt`` on the
schematic, before and after the change to the DAC mirrors described below.

============== ============ ================== ==================
change         first cut    p switches, 8:1    p switches, 2:1
============== ============ ================== ==================
384 to 383     +144 ps      -7.1 ps            -0.4 ps
383 to 384     -27 ps       -20.5 ps           -1.9 ps
512 to 511     +192 ps      -12.9 ps           -10.0 ps
511 to 512     -37 ps       -30.9 ps           -14.9 ps
============== ============ ================== ==================

Cause. Each DAC leg was steered to the main tails by an n switch and to the
latch tails by a p switch, both driven by the bit. The n switch has its
source on main_p, a diode node about 1.1 V up, so with 1.8 V on its gate it
was barely on (Vgs - Vt near 60 mV with body effect). The gate edges put
charge on the leg nodes, and the weak switch and the nanoamp leg currents of
the low bits took nanoseconds to clear it, while the same edges coupled
straight into main_p. A carry that turns on seven low bits and turns off one
high bit moved main_p by 10 mV for about 5 ns, a transient of about 50 codes.

Fix. Both switches of a leg are now lvt p devices with their sources on the
diode nodes, strongly on at 1.1 V of Vsg, one driven by the bit and one by
its complement from a minimum local inverter. A half-width dummy on main_p
and on latch_p, driven against its switch, takes back the gate charge. The
dummy width was set between development runs with none (about +-80 ps on the
carries) and with full-width dummies (about -+60 ps). The charge left on a
diode node moves the ring in proportion to the mirror ratio from that node
to the tails, so the ratio went from 8:1 to 2:1, with four times the DAC and
base currents. That halved both the carry error and the
DAC's settling lag (15 ps against 36 ps after the 129-code step 383 to 512).

Carries after the complementary switches and 3:1 tails
------------------------------------------------------

The complementary switch pairs and the 3:1 tails with the DAC at twice its
unit current (dco_drift_ss_cold.rst, dco_ring_speed_wire.rst) brought the
carry error to 23.1 ps at tt (band 5) and 24.4 ps at ss_hot (band 0), and to
33.4 ps at ff_cold (band 15) against 25 (``signoff sim
signoff/agrquad.toml dco_step``, schematic, with 1 x 1 um band units).

============== ========= ========= =========
change         tt        ss_hot    ff_cold
============== ========= ========= =========
384 to 383     -19.0 ps  -16.6 ps  -27.0 ps
383 to 384     -10.7 ps  -5.8 ps   -24.2 ps
512 to 511     -19.2 ps  -19.3 ps  -24.3 ps
511 to 512     -18.3 ps  -16.9 ps  -33.4 ps
============== ========= ========= =========

Every carry now moves the phase the same way, up or down, so the error is
no longer the charge of one switch edge, which changes sign with the
direction. The diode nodes feed 3 tails instead of 2, which scales any
disturbance of main_p and latch_p by 1.5, and the ff_cold lock sits in
band 15 with a fine step of 0.055 % against 0.043 % at tt. The source of the
common offset is traced in the next section. The
same bench on 1.05 x 1.05 um band units gave 33.4 ps there again.

Handover of the switch pairs
----------------------------

The n switch to main_p and the p switch to latch_p took the bit itself on
their gates, and the other two switches of the leg took fine_b from the
local inverter, one inverter delay later. Every switching leg therefore
changed its two sides at different times. A carry switches 8 or 10 legs at
once, and the switches are the same size in every leg, so the error of a
carry follows the number of bits that change rather than their weight.

A development deck (the dco_step deck cut to 511, 512 and 511 with 6 ns
holds, ff_cold, band 15, not kept) saved main_p, latch_p and the leg nodes
on the schematic as committed and with the pass gates of attempt A below.
It showed the following.

* main_p and latch_p sit at 1.196 V and 1.195 V at these codes, so the
  short between them through the two sides of a leg carries almost no
  charge. The short alone does not explain the offset.
* In both directions main_p is pulled below its new level and latch_p
  above it for 1 to 3 ns. With the static step removed, the integrals over
  3 ns are -3.5 and +2.9 mV ns after 511 to 512 and -2.6 and +2.3 mV ns
  after 512 to 511. The main tails get more current and the latch tails
  less, which speeds up the ring whichever way the code moves.
* Every leg node dips by 100 to 200 mV at a change (leg9 by 106 mV going up
  and by 125 mV going down), so a leg briefly loses its strong switches.
  At ff_cold the n switches have their sources more than 1 V up, where
  body effect leaves them weak, so each leg is expected to hand over
  mainly between its two p switches, whose gates are an inverter delay
  apart.
* The same deck gave -30.8 and -21.3 ps on the committed schematic and
  -19.5 and -20.8 ps with attempt A, from two settled edges per hold.

The attempts below keep the switches, dummies and tails and change only the
gate drive of the switch pairs. Attempt A drives every gate that took the
bit (the n switch to main_p, the p switch to latch_p and their dummies)
from a true copy fine_t, passed by an always-on minimum transmission gate
(n and p at 0.42/0.15), so that fine_t and fine_b move about one inverter
delay after the bit. Attempt B adds to A a local inverter with a higher
threshold (p at 0.84/0.15, n at 0.42/0.3), so that fine_b falls later and
rises sooner. Attempt C keeps the inverter of A and lengthens the pass gate
to 0.42/0.3, so that fine_t lags fine_b in both directions.
Attempt C was stopped before its figures to free the machine for attempt D.
Attempt D adds to B dummies of 0.55 um (from 0.42 um) on the p side.

The figures of the attempts are the settled errors of each change from
``signoff sim signoff/agrquad.toml dco_step`` on the schematic at the
corner named (ff_cold in band 13, ss_hot in band 0, tt in band 5). Each
change is listed in the order the bench makes it.

The following table gives the ff_cold figures.

============== ========= ========= =========
change         A         B         D
============== ========= ========= =========
384 to 383     -26.6 ps  -30.2 ps  -19.0 ps
383 to 384     -11.9 ps  -6.2 ps   -17.2 ps
384 to 383     -24.3 ps  -28.3 ps  -17.0 ps
512 to 511     -23.1 ps  -25.6 ps  -12.9 ps
511 to 512     -21.1 ps  -12.0 ps  -24.8 ps
512 to 511     -23.0 ps  -25.2 ps  -12.4 ps
step_error_ps  26.58     30.22     24.84
============== ========= ========= =========

The following table gives the ss_hot figures.

============== ========= ========= =========
change         A         B         D
============== ========= ========= =========
384 to 383     -17.5 ps  -17.7 ps  -10.8 ps
383 to 384     +4.8 ps   +8.4 ps   +1.4 ps
384 to 383     -25.1 ps  -24.9 ps  -18.1 ps
512 to 511     -21.4 ps  -20.2 ps  -12.5 ps
511 to 512     -2.7 ps   +3.5 ps   -4.1 ps
512 to 511     -15.0 ps  -13.8 ps  -6.2 ps
step_error_ps  25.07     24.89     18.12
============== ========= ========= =========

Attempt A gave 24.86 ps at tt (-20.0, -1.5, -24.9, -19.1, -11.4 and
-24.1 ps in the same order).

A and B moved the changes made mostly of falling bits (383 to 384 and 511
to 512) by 10 to 20 ps toward zero at ff_cold and left those made mostly of
rising bits within 4 ps, and D moved the two groups in opposite directions.
The offset therefore has two parts. One follows the handover timing and has
the same sign either way. The other follows the direction of the bits and
comes from the channel charge of the p switches. A p switch that turns off
leaves most of its charge on the low-impedance diode node rather than on its
leg, so half-width dummies take back too little.

Attempt D is the schematic as committed. It brings the row to 24.84 ps at
ff_cold, 18.12 ps at ss_hot and 17.84 ps at tt. The dco bench at ss, -40 C
and 1.71 V on it kept an overlap of 80.2 % of the fine range and a drift
allowance of 10.27 %, as before, because the static fine range does not
depend on the gate drive and the dummies carry no current (their sources and
drains are tied). The ff_cold figure leaves only 0.16 ps to the limit.

Carries after the split gate
----------------------------

The split gate of dco_dac_split_headroom.rst gave the low segment its full
weight. Before it, a carry such as 511 to 512 also stepped the frequency by
7 to 70 LSB, and the ring's lag after that step put a positive phase error
of a few picoseconds on the carry, which hid part of the negative offset
above. With the low segment fixed, ``signoff sim signoff/agrquad.toml
dco_step`` read 27.61 ps at ff_cold (511 to 512) against 25, and 17.93 ps at
tt.

The table below gives the settled error of each carry from the dco_step
deck cut to its carries (development runs, schematic, ff_cold in band 14,
not kept). The split gate's own node was ruled out first: a 200 fF MIM
capacitor on split_gate or on split1, or a fifth unit in the gate stack,
moved no carry by more than 0.4 ps. Each column then changes one thing
against the first: p dummies of 0.45, 0.5 or 0.65 um, n dummies of 0.84 um,
pass gates of 0.84 um, or the local inverter's n device at 0.42/0.15 or
0.42/0.5.

============== ======== ======== ======== ======== ======== ======== ======== ========
change         as was   p 0.45   p 0.65   n 0.84   pass     inv 0.15 inv 0.5  p 0.5 +
                                                   0.84                       inv 0.15
============== ======== ======== ======== ======== ======== ======== ======== ========
384 to 383     -15.3    -23.4    -4.8     -39.1    -16.9    -11.0    -22.0    -15.0
383 to 384     -21.5    -13.4    -31.7    +3.8     -26.3    -18.4    -26.0    -14.3
384 to 383     -13.2    -21.3    -2.6     -37.0    -15.0    -8.8     -20.0    -12.8
512 to 511     -9.9     -19.1    +2.2     -37.5    -11.9    -5.8     -16.1    -10.3
511 to 512     -26.8    -17.9    -38.7    +1.6     -32.4    -24.6    -30.5    -20.0
512 to 511     -13.5    -22.5    -1.5     -40.9    -15.4    -9.6     -19.8    -14.0
============== ======== ======== ======== ======== ======== ======== ======== ========

The dummies trade the carries up against the carries down by about 9 ps for
each 0.1 um, and the shorter inverter moves every carry by 2 to 5 ps toward
zero. The last column is the schematic as committed: p dummies of 0.5 um
and the inverter's n device at 0.42/0.15. The p dummies of 0.5 um alone gave
22.4 ps at worst. The same deck on the committed schematic gave 13.9 ps
at worst at tt (band 5) and 13.2 ps at ss_hot (band 0).

Matched final drivers
---------------------

The carries that remained after the split gate still threw the phase early
by 10 to 33 ps at every corner, and in the locked loop each crossing of the
384 carry pushed the edges the same way (dco_dac_carry_loop.rst). A
development deck (the dco_step deck at ff_cold in band 13, started at the
carry code itself, with the currents of the two diodes and of the switches
of legs 7 and 8 saved, not kept) traced the cause.

* Each change between 255 and 256 drew 2.1 to 2.2 fC more than its share
  from the main diode and 2.3 to 3.7 fC less from the latch diode, whichever
  way the legs switched. Every main p switch passed 0.3 to 0.6 fC of that,
  turning on or off.
* The transfer did not follow the voltage between the diode nodes. At 512
  main_p and latch_p sat within 0.1 mV of each other and the main diode
  still gave 1.8 to 2.7 fC extra. At 768, where main_p sits 28 mV under
  latch_p, it gave 0.4 to 2.0 fC.
* Bits 0 to 2 toggled alone at 448 gave settled errors within the deck's
  scatter of about 4 ps (a constant code read between -4.0 and +4.2 ps),
  while every carry of 7 to 10 legs moved the phase by 7 to 25 ps on
  average. The error follows the number of legs that switch.
* Finer time steps (160 and 320 a cycle) and a tighter tolerance moved the
  256 carry by about 3 ps, so the step is not the integration's.
* Without the dummies the carries read -44, +12, -40, -42, +11 and -40 ps,
  so the dummies trade the carries up against the carries down but do not
  set their common part. Without the n switches they read -7 to -16 ps
  against -10 to -20 ps.

The two sides of a leg are the same devices, so they can only move charge
one way in both directions if their gates do not move as mirror images. The
main p switch and the latch n switch took fine_b from an inverter, whose
edge is sharp, and the other two took fine_t from the pass gate, whose edge
is an RC slope. Every handover therefore left the main side conducting a
little longer than the latch side in both directions.

Fix. The inverter and the pass gate now drive drive_b and drive_t, and each
feeds a final inverter of the same size with the same load (p 0.84/0.15,
n 0.42/0.15), one giving fine_t and one fine_b. A weak cross-coupled pair
(0.42/0.5) between fine_t and fine_b holds their edges together. The table
gives the settled errors of the development deck at ff_cold in band 13, in
the bench's order of changes, for the drivers as they were, matched
inverters of p 0.84 um alone, and the same with the cross-coupled pair.

============== ========= ========= =========
change         as was    matched   + pair
============== ========= ========= =========
384 to 383     -17.1 ps  +1.3 ps   -2.6 ps
383 to 384     -15.6 ps  +2.8 ps   +2.9 ps
384 to 383     -11.8 ps  +6.6 ps   +2.7 ps
512 to 511     -10.0 ps  +7.9 ps   +5.3 ps
511 to 512     -20.6 ps  -0.8 ps   -2.4 ps
512 to 511     -9.9 ps   +8.1 ps   +5.6 ps
============== ========= ========= =========

The same deck at the 800 MHz bands of the corners and crossings, and at the
500 MHz bands of the loop bench's carry runs (16 ns holds), gave the worst
settled carry below. Every figure has the cross-coupled pair. An empty cell
was not run. The p width of the final inverters trades the 384 carries
against the 512 carries at ff, and wider p devices (1.68 to 2.52 um) moved
the ff corners back up to 12 to 20 ps. The widths of 0.84 and 1.26 um lie
within the deck's scatter of each other. The loop bench ran both, and
0.84 um was taken (dco_dac_carry_loop.rst).

================ ====== ========= ======== ======== ========
corner           band   as was    p 0.84   p 1.26   p 1.68
================ ====== ========= ======== ======== ========
tt               5      17.9 ps   7.5 ps   5.6 ps   4.5 ps
tt               17     19.0 ps   6.8 ps   4.5 ps   3.5 ps
ss_hot           0      14.9 ps   8.1 ps            5.9 ps
ss_hot           9      16.1 ps   14.4 ps  12.4 ps  11.3 ps
ff_cold          11     22.0 ps   9.0 ps   8.0 ps   11.9 ps
ff, high RC, -40 1      32.9 ps   13.3 ps  11.7 ps  15.4 ps
ff, high RC, 27  2      32.0 ps   8.8 ps
ss, low RC, -40  5      5.2 ps    4.7 ps
ss, low RC, 125  5      5.6 ps    3.5 ps
================ ====== ========= ======== ======== ========

``signoff sim signoff/agrquad.toml dco_step`` on the schematic with the new
drivers then read 4.72 ps at tt, 6.72 ps at ss_hot and 5.26 ps at ff_cold
(development runs of the command on this machine), against 14.1, 14.0 and
20.2 ps before. The DNL, which is static, is unchanged.
