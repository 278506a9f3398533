TDC samplers that kept their last state
=======================================

With the two lines in place the sweep still disagreed with the tap timing by up
to 15 ps, and only on cycles whose divider edge was early and followed a late
one. The latch (0.42/0.15 devices) was as strong as the input pair, and the
6 fF logic load sat on one latch node, so the pair needed most of the pulse to
overwrite the previous code. Near a threshold the old state won.

The latch nmos now return to ground through one shared footer (MFOOT) that is
off while pls is high, so during the pulse the pair only has the small latch
pmos to overcome. Each bit is buffered by its own inverter so that the logic
load stays off the latch. A fine sweep with the divider edges in random order
then showed no history effect beyond the 2 to 3 ps of the simulator's own
spread. A shorter pulse (three normal delay stages) brought the effect back,
so the pulse is kept near 250 ps at tt.
