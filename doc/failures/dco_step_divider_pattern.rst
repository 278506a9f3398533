Carry steps read through half a divider cycle
=============================================

The model bench measures the phase step of the fine DAC's 384 and 512 carries
on the ring at the 800 MHz lock code, in the same run that gives the restart
offset and the lag. Read as the dco_step bench reads it (a period fitted over
the 5 ns before each change and over the last 5 ns of the hold, the settled
error averaged over the last 4 edges), the same change gave steps up to 11 ps
apart within one run and between bands. The table gives the settled steps
of two development runs of the dco_step deck on the tt schematic (20 ns
holds, 80 time steps a cycle, not kept), each read both ways, the changes
that occur twice in the order they came.

============ ====================== ==================== ====================== ====================
change       band 5, 5 ns windows   band 5, whole cycles band 4, 5 ns windows   band 4, whole cycles
============ ====================== ==================== ====================== ====================
384 to 383   -6.9, -7.6 ps          -8.8, -9.3 ps        -6.9, -0.1 ps          -8.7, -9.3 ps
383 to 384   -3.9 ps                -13.1 ps             -10.9 ps               -13.8 ps
512 to 511   -2.9, -2.2 ps          -2.4, -1.8 ps        +2.3, +0.9 ps          -1.9, -2.2 ps
511 to 512   -15.4 ps               -15.0 ps             -11.8 ps               -15.0 ps
============ ====================== ==================== ====================== ====================

Cause. The divider loads ph0 with a pattern that repeats every 8 ring
cycles, 10 ns at 800 MHz, and moves single periods by about 0.5 ps. A 5 ns
window holds half of it, so the fitted periods and the phase at the change
carry part of the pattern, and the extrapolation over the hold multiplies it
by the number of cycles. Which half a window catches depends on the ring's
frequency and on where the change falls, so the error changes from one
change to the next and with the band. The dco_step bench itself, with 9 ns
holds at band 5, gave 2 to 5 ps at tt in the clean-clone CI run of 745050e,
against 2 to 15 ps read on whole cycles.

Fix. ``dco_step.cycle_step_errors`` takes each period over exactly 8 ring
cycles, the phase before the change as the mean over 8 edges, and the
settled error as the mean over the last 8 edges, so the pattern falls out of
all three (tests/test_dco_step.py has a train with a made-up pattern that the
5 ns windows keep and the whole cycles drop). The model bench uses it with
holds of two divider cycles. The dco_step bench and its dac_carry_step row
still use the 5 ns windows, and the logic bench's corners still carry the
steps they gave. Both wait for their own run (``signoff/pending``,
dco_step_windows). Read on whole cycles, every carry moves the ring's phase
early in both directions, by 2 to 15 ps at tt, which the model now carries.
