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
common offset is not isolated yet, and the row stays unmet at ff_cold. The
same bench on 1.05 x 1.05 um band units gave 33.4 ps there again.
