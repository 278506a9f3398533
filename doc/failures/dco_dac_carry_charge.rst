A unit carry threw the ring's phase by 21 ps
============================================

With the fine DAC's upper bits as seven equal units (dco_dac_unary_split.rst),
the loop bench's hold run takes the carry with the largest step out of the
seven unit carries and 448. At tt that was the 256 carry, locked at N = 6 in
band 9 with the reference 0.525 % fast. The run missed its rows: 61.82 ps of
deterministic jitter against 35 and 57.97 ps of wander against 50
(``signoff sim signoff/agrquad.toml loop --corner tt``, schematic, design of
6ac8c3a). The fine code wandered from 253 to 256 and the TDC from 4 to 6,
where the quantised model at the same G (0.2019), N, TDC step and lag gives
17 ps.

A development deck of the dco_step bench held band 9 at tt and stepped the
code across one carry and back with 20 ns holds, reading the settled phase
error of ph0 after each change (``dco_step.cycle_step_errors``, schematic,
not kept). Each figure is the second change of its direction, since the
first follows the long start hold.

======== ========= ========= ===============================
carry    up        down      bits that change
======== ========= ========= ===============================
256      -7.75 ps  -21.01 ps unit 2, fine[8:7] and fine[6:0]
384      -2.69 ps  -9.46 ps  unit 3, fine[7] and fine[6:0]
448      -3.09 ps  -0.55 ps  fine[6:0]
512      +0.14 ps  +1.78 ps  unit 4, fine[9:7] and fine[6:0]
640      +2.84 ps  +5.85 ps  unit 5
768      +3.99 ps  +10.58 ps unit 6
======== ========= ========= ===============================

The quantised model with the 256 steps in its plant gives 65.0 ps peak to
peak, against 61.82 ps on transistors, so the steps account for the miss.

Cause. Each side of a leg had an lvt p switch and an lvt n switch in
parallel. The p switch is well on, so the leg node sat at its side's diode
voltage, and main_p and latch_p differ by the code's share of the DAC
current: at code 255 the unit's node read 1.080 V on latch_p and 1.110 V on
main_p. A leg steered onto main_p draws the charge that lifts its node from
main_p, which raises the tails' current for a few nanoseconds, and a leg
steered off latch_p stops drawing from latch_p as its node falls, which
weakens the latch tails. At a unit carry one side of that happens for the
unit and the other for the binary legs, so both directions ran the ring
fast at low codes, slow at high codes and about evenly near 600. Moving the
edges of fine[9:7] by 100 ps against the binary bits shifted the two
directions by 7.8 ps in opposite senses and left their sum near -29 ps, so
the step was not a timing skew.

Tried on the same deck.

=========================================================== ========= =========
change                                                      256 up    256 down
=========================================================== ========= =========
final drivers p 0.42, n 0.84 um                             -26.72 ps -11.16 ps
final drivers p 1.68 um                                     -4.15 ps  -19.44 ps
cascodes 1.5 or 2.5 um long, W/L kept                       -3.24 ps  -13.21 ps
cascodes 0.5 um long, W/L kept                              -1.43 ps  -10.73 ps
unit and fine[6] cascodes lvt, 0.5/0.5 um                   -5.21 ps  -18.62 ps
p switches and p dummies taken out                          -1.34 ps  -9.39 ps
=========================================================== ========= =========

The short cascodes cut the legs' capacitance, but their Vgs no longer
matched the splitters', and the DAC's DNL at ss with low R and C, -40 C,
1.71 V read -2.16 LSB (0.5/0.5 um) and 0.772 LSB (lvt units) on
``signoff sim signoff/crossings.toml dac_dnl``.

Fix. The p switches and their dummies are taken out, so each side of a leg
is one lvt n switch with its source on the leg node. The on switch holds
the leg at VDD less its Vgs whichever side it steers to. The 768 carry then
read +0.86 ps up and +0.87 ps down. The n switch had been added for the
drive that the p switch lacked at ss, -40 C and 1.71 V
(dco_drift_ss_cold.rst), so the DAC keeps its reach there: the crossings'
DNL reads 0.097 LSB at ss_low_cold, 0.201 at ss_low_hot and 0.025 at
ff_high_cold, and the dco bench at ss_hot tops at 884.15 MHz (880 needed).
The hold run at tt now takes the 640 carry at N = 8 in band 6 and reads
15.01 ps of deterministic jitter and 12.14 ps of wander, with the model's
agreement at 5.6 % (same bench, schematic, this design).
