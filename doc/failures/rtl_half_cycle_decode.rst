TDC decode in the half cycle
============================

The first loop_filter captured tdc_q and tdc_sign on the falling edge of
clk_ref and then, in the half cycle before the fine register, corrected
bubbles, counted ones and selected one of the 13 candidates. An early
synthesis (Yosys with ABC mapped to the sky130_fd_sc_hd ss_100C_1v60 Liberty,
OpenSTA at a 10 ns period with a 5 % late derate, no placement) put 8.8 ns on
the path from the capture flop to the fine register against about 4.7 ns
available. The count of ones alone took half of it.

The decode now runs in the first half of the cycle, where the TDC outputs are
already static, and the falling edge captures a one-hot select. The half cycle
holds only the one-hot AND-OR, which left 0.7 ns of slack in the same run. The
count of ones was replaced by the number of leading ones after the majority,
which gives the same code on clean thermometer codes and on every code with one
flipped bit.
