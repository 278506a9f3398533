TDC codes that moved two at a time
==================================

The second TDC compared adjacent taps of one chain (tap k against tap k + 1) in
nmos-clocked latches. Tap k + 1 is the response of tap k, so an odd sampler saw
the rising input drive the falling one while an even sampler saw the falling
input drive the rising one. The latch decided at a different point of each
geometry, and the codes moved two at a time: bins near 50 ps alternated with
bins near zero.

The chain became two complementary lines (A and B) started together, and each
sampler compares the line that rises at stage k with the line that falls at the
same stage. Both inputs then move at once and every bit sees the same
geometry.
