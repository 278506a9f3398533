Divider first edge one DCO period early
=======================================

The first divider left reset on rst itself, and its reset state made div_rt
rise on the Nth ph0 edge after rst fell. The ring releases with ph0 rising
first, so that edge came (N - 1) DCO periods after the restart. The first
divider edge would then lead the next reference edge by one DCO period less the
control and clock-to-q delays, which is more than the half period the standby
sequence allows.

rst now sets an internal hold at once, and a flop on ck clears it on the first
ck edge after rst falls, so the count starts one edge later. In the latency
bench (schematic, tt, ss_hot and ff_cold) div_rt now rises on the (N + 1)th ph0
edge, one reference period after the first ph0 edge, for N = 5 to 8 and with
the clock stopped at either level. The release is also synchronous to ck, so a
release while the ring runs can no longer leave the flops in a mixed state.
