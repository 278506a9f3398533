TDC samplers against a mid-rail reference
=========================================

One attempt kept the single chain and compared each tap with a mid-rail
reference from a res_high_po divider. The reference held its input device on
at all times. With a shared tail and the pulse off, the tap device and the
reference device joined the two latch nodes through the tail and the latch
could not hold. With separate clocked stacks, both sides pulled down during the
pulse, so the latch resolved from two low nodes and the bits were random.

The reference was removed in favour of the two complementary lines, where only
one input device of a sampler is on outside the transition.
