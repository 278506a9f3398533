Carry steps read through half a divider cycle
=============================================

The model bench measures the phase step of the fine DAC's 384 and 512 carries
on the ring at the 800 MHz lock code, in the same run that gives the restart
offset and the lag. Read as the dco_step bench reads it (a period fitted over
the 5 ns before each change and over the last 5 ns of the hold, the settled
error averaged over the last 4 edges), the same change gave steps up to
15 ps apart within one run. The table gives the settled steps of two
development runs of the dco_step deck on the tt schematic (20 ns holds,
80 time steps a cycle, ngspice in signoff's hsa mode, not kept), each read
both ways, the changes that occur twice in the order they came.

============ ==================== ==================== ==================== ====================
change       band 5, 5 ns windows band 5, whole cycles band 4, 5 ns windows band 4, whole cycles
============ ==================== ==================== ==================== ====================
384 to 383   -7.2, -6.1 ps        -9.1, -8.7 ps        -10.5, -5.8 ps       -9.4, -8.8 ps
383 to 384   +1.9 ps              -13.1 ps             -10.8 ps             -13.4 ps
512 to 511   -3.3, -3.5 ps        -3.0, -3.0 ps        +0.1, -5.1 ps        -3.1, -2.3 ps
511 to 512   -15.5 ps             -15.0 ps             -16.6 ps             -14.4 ps
============ ==================== ==================== ==================== ====================

Cause. The divider loads ph0 with a pattern that repeats every 8 ring
cycles, 10 ns at 800 MHz, and moves single periods by about 0.5 ps. A 5 ns
window holds half of it, so the fitted periods and the phase at the change
carry part of the pattern, and the extrapolation over the hold multiplies it
by the number of cycles. Which half a window catches depends on the ring's
frequency and on where the change falls, so the error changes from one
change to the next and with the band. The dco_step bench itself, with 9 ns
holds at band 5, gave +2.3 to +4.7 and -3.0 to -1.8 ps at tt in the
clean-clone CI run of 745050e, where whole cycles read -15 to -2 ps in the
same deck with longer holds.

Fix. ``dco_step.cycle_step_errors`` takes each period over exactly 8 ring
cycles, the phase before the change as the mean over 8 edges, and the
settled error as the mean over the last 8 edges, so the pattern falls out of
all three (tests/test_dco_step.py has a train with a made-up pattern that the
5 ns windows keep and the whole cycles drop). The model bench uses it with
holds of two divider cycles.

Open. The dco_step bench and its dac_carry_step row still use the 5 ns
windows, and the logic bench's corners still carry the steps they gave. The
model bench's own run, with the divider released at the restart and the
gates open as in lock, read the tt carries at -1.4 and -0.4 ps (384, down
and up) and +5.7 and -3.1 ps (512) on whole cycles (``signoff sim`` at tt,
band 4), against -9 to -15 ps in the dco_step deck with the gates closed,
which nothing explains yet. Both are listed in ``signoff/pending``
(dco_step_windows).
