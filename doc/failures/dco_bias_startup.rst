Bias held in a wrong state at -40 C and 1.71 V
==============================================

The first dco_bias gave 105 to 125 uA instead of 10 uA at -40 C and 1.71 V (DC
operating point, schematic, tt and ss). Its start-up device was a short
transistor that pulled the mirror gate z low. At low supply the follower's
source x came up only to 0.44 V, below the start-up sense threshold, so the
start-up stayed on and held z low, which starved the follower through its
drain and kept x low.

The start-up device is now 4 um long and cannot hold z against the loop, the
sense device is an lvt part, and the follower is 8 um wide so that the node y
keeps the p mirror out of triode at 1.71 V. A supply ramp at each corner, at
-40 C with 1.71 V and at 125 C with 1.89 V, now settles to the right currents.
