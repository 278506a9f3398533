Carry steps read through half a divider cycle
=============================================

The model bench measures the phase step of the fine DAC's 384 and 512 carries
on the ring at the 800 MHz lock code, in the same run that gives the restart
offset and the lag. Read as the dco_step bench reads it (a period fitted over
the 5 ns before each change and over the last 5 ns of the hold, the settled
error averaged over the last 4 edges), the same change gave steps up to 9 ps
apart within one run. The table gives the settled steps of two development
runs of the dco_step deck on the tt schematic (20 ns holds, 80 time steps a
cycle, ngspice in signoff's hsa mode, not kept), each read both ways, the
changes that occur twice in the order they came.

============ ==================== ==================== ==================== ====================
change       band 5, 5 ns windows band 5, whole cycles band 4, 5 ns windows band 4, whole cycles
============ ==================== ==================== ==================== ====================
384 to 383   +0.5, +0.2 ps        -1.4, -1.8 ps        -3.3, +1.2 ps        -1.9, -1.8 ps
383 to 384   +7.7 ps              -1.5 ps              +1.7 ps              -0.9 ps
512 to 511   +4.3, +4.3 ps        +4.7, +4.8 ps        +8.2, +2.5 ps        +4.9, +5.3 ps
511 to 512   -3.6 ps              -3.1 ps              -5.0 ps              -2.8 ps
============ ==================== ==================== ==================== ====================

Cause. The divider loads ph0 with a pattern that repeats every 8 ring
cycles, 10 ns at 800 MHz, and moves single periods by about 0.5 ps. A 5 ns
window holds half of it, so the fitted periods and the phase at the change
carry part of the pattern, and the extrapolation over the hold multiplies it
by the number of cycles. Which half a window catches depends on the ring's
frequency and on where the change falls, so the error changes from one
change to the next and with the band, while the whole cycles give the same
step within 0.6 ps in both bands.

Fix. ``dco_step.cycle_step_errors`` takes each period over exactly 8 ring
cycles, the phase before the change as the mean over 8 edges, and the
settled error as the mean over the last 8 edges, so the pattern falls out of
all three (tests/test_dco_step.py has a train with a made-up pattern that the
5 ns windows keep and the whole cycles drop). The model bench uses it with
holds of two divider cycles, and read -1.4 and -0.4 ps (384, down and up)
and +5.7 and -3.1 ps (512) at tt (``signoff sim`` at tt, band 4, 50 time
steps a cycle).

Open. The dco_step bench and its dac_carry_step row still use the 5 ns
windows and 9 ns holds, and the logic bench's corners still carry the steps
they gave. At tt its worst settled step, 4.7 ps, lies near the 5.3 ps that
whole cycles give, but single steps differ by up to 9 ps. Both are listed in
``signoff/pending`` (dco_step_windows).
