Fine tuning by latch current alone
==================================

The first fine DAC set only the tail current of the cross-coupled pairs, with
frequency rising as that current fell. It tuned 6 to 8 % instead of the 15 %
needed (schematic, tt, ideal tail currents). Between transitions no current
flows in the latch, so its tail nodes sit at the rails and the pair starts each
fight with the full strength of its own width. The tail current only decides
the end of the fight.

The DAC now steers each leg either into the main tails (bit 1) or into the latch
tails (bit 0). Frequency rises with the code through both paths, the sum of the
two currents stays constant, and with the band trims the fine range lies
between 26 % and 32 % of frequency at tt.
