The loop deck's hand-over dipped bias_en
========================================

The transistor hold run at tt closed the loop 13 ps off the threshold, then
drifted to 126 ps early and stayed there for ten cycles with the fine code
still (loop bench, hold run, schematic, tt). The ring's frequency at a fixed
code, taken from its ph0 edges and the code on the pins, rose from 797.7 MHz
at 12 ns to 801.7 MHz at 200 ns. The loop followed a moving ring, so the
error it held was the ring's drift, and the first closed loop's long plateau
after the reference step had the same cause.

The loop deck with the controller held in reset crept by the same 0.45 %
over 100 ns, with or without the off plates set by ``.ic``, at 50 and at 200
steps a cycle. The restart deck of the dco bench, on the same ring and code,
stayed within 0.01 % from 5 ns on at 200 steps a cycle.

Cause. Every pin that the controller drives holds its reset level until the
hand-over and then follows its bridge. The hand-over sat at 3 ps, inside the
60 ps ramp of the bridges' first output event, so every high pin (bias_en,
dac_en and the fine and band bits) dipped to 0.4 V for about 100 ps. The dip
of bias_en disturbed the bias, which recovered over about 100 ns. A product
pin never does this, so the creep belonged to the bench.

Fix. The hand-over is at 0.5 ns, after the ramps. The same open-loop deck
then stays within 0.016 % from 5 ns to 115 ns (795.58 to 795.44 MHz, tt,
50 steps a cycle).
