Restart one edge late in the preset sequence
============================================

The ring register samples the sequencer's decoded enable on the reference
edge. With the enable decoded from the state that the same edge enters, the
ring started one edge after the state S_START, while the arbiter clear fell
on the falling edge after S_START, so the first reading used paired the
reference edge with no divider edge (controller bench, preset_reset_sequence).

The release now takes two states: S_START asks for the ring, which the ring
register takes on the edge that leaves it, and S_OPEN releases the arbiter on
the falling edge after that starting edge. The first reading used is that of
the next reference edge.
