Loss flag taken without a synchroniser
======================================

The watchdog's edge sets the hold flop without a clock, since the reference
clock is stopped during a loss. The sequencer, the loop filter and the lock
monitor took that flop directly. When the reference drops for 5 to 7
periods, the watchdog fires after it has returned, so the flop rises at a
divider edge while the reference clock runs. The run-to-lost change flips
three state bits, and a split decision can land in the measure state with a
stale leg count. In the logic bench (holdover_short_gaps, gaps of 3 to 7
periods returned at four phases) the landed controller's loss and lock
inputs of the sequencer, filter and lock monitor changed 27 times between
reference edges.

The hold flop now drives only the ref_lost and locked pins and the holdover
load of the fine register. A second flop on the reference clock takes it,
and the sequencer, filter and lock monitor take only that flop. The hold is
let go once the sequencer holds the ring stopped, so the second flop has
fallen before the aligned restart. In the same case no input of the three
changes between reference edges, and every gap ends in lock with the gates
open, with no gate enabled without lock and at most one restart.
