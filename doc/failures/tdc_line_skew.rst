TDC line skew and odd/even steps
================================

Line B was first driven from refd by a full-size inverter, one stage ahead of
line A, and the two cross-coupled lead stages left B 7 ps early at every tap.
The odd samplers, which take their rising input from line B, then set about
9 ps earlier than the even ones, and a fine sweep gave steps alternating near 20
and 34 ps at tt (DNL near 0.26).

The bench did not see it at first. It placed each threshold from the tap
crossings with one sampler aperture shared by all bits, and reported a DNL of
0.01. The bench now lets odd and even bits take their own aperture when their
decisions allow no common one, and counts any decision that still disagrees by
more than a quarter step as a code error.

B0 was sized down (0.88/2.5 against 2/6) so that b0 switches with a0. The mean
skew between the lines is now within 1 ps at tt, ss_hot and ff_cold. At
0.74/2.1 the skew was right at tt but 2 ps off at ss_hot, where the steps
alternated between 31 and 42 ps, so the size was set across the three corners.
