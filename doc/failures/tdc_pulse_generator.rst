TDC sampling pulse that did not end
===================================

To end the sampling pulse earlier without narrowing it, the NAND and inverter
were replaced by a NOR of divb and a delayed copy of the divider. With four
delay stages the delayed copy had the polarity of divb, so the pulse only began
as it should have ended and stayed high until the divider fell. With three
stages it ended, but the NOR's 6 um series pmos loaded the last delay stage so
heavily that its input ramped over 400 ps and the pulse end moved by 120 ps.

The generator is back to a NAND and an inverter. Two long-channel stages
(L = 0.3) set the pulse width and a full-size third stage gives the NAND a
sharp input. R0 and R1 delay the reference lines instead, so that the range
still centres on the divider edge.
