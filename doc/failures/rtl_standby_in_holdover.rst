Standby in holdover restarted the ring unaligned
================================================

A standby request during holdover is taken by the divider-domain path, which
closes the gates and clamps the ring and so stops its own clock. When the
reference came back and the sequencer reached sleep, its decoded clamp
cleared that path at once, while the ring register still held the ring
running until the next reference edge, so the ring ran for a cycle in
standby. The watchdog had stopped with its clock at ref_lost, so the hold
flop was never let go after the exit. Tracking then fell into the lost
state, which enabled the gates from cal_done alone, and the gates opened on
an unlocked ring. In the logic bench (standby_in_holdover at tt, N = 8) the
ring ran once in standby and twice after the release, the gates were enabled
for 19 cycles without lock and twice in all, and lock with the gates open
came 140 cycles after the release against 113 for a plain exit.

The divider-domain path is now cleared only by a flop that shows the
sequencer holding the ring stopped, and the watchdog is held cleared by the
same flop, so it cannot keep a loss from before the clamp. The hold flop is
let go from that flop as well, before the aligned restart. In the lost state
the gates stay enabled only where gate_en and gate_st already show them
open. The same case now sees no run in standby, one restart, one gate
enable in lock and lock 114 cycles after the release, against 113 for the
plain exit that the case makes first.
