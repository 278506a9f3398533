TDC sign arbiter timing
=======================

The first arbiter sampled UP on the divider edge, and UP took 170 ps to rise
through its flop and a slow NOR, so the sign changed about 300 ps after the
code centre. The second version took the sign as !dn on a delayed reference
edge but left UP clocked by ref. The PFD reset then cleared dn before the sign
flop sampled it, and the sign read 1 for every early divider edge. One trial
also took the sign clock from a1, which has the polarity of !ref, so the flop
sampled on the falling reference edge.

UP is now clocked from the same delayed node (sclk) as the sign flop, so the
PFD reset always comes several gates after the sign sample. sclk is taken from
refd, which has the polarity of ref, through two 0.35 um inverters. This puts
the sign threshold 10 to 35 ps below the step between codes 5 and 6 at every
corner, well inside the range.
