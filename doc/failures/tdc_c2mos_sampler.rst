TDC samplers with a split complementary pulse
=============================================

The first TDC sampled each tap of one inverter chain with a clocked (C2MOS)
inverter and a weak keeper. The complement of the sampling pulse came through an
always-on transmission gate so that both pulse edges would line up. Into twelve
pmos gates that gate was a slow RC: plsb only reached 0.26 V and rose long after
pls fell. The two series pmos could then not pull a latch node up against the
keeper, so the samplers on falling taps never set and the codes showed only odd
bits.

Single-ended sampling was dropped. Every sampler is now a differential latch
clocked by one nmos pulse, which needs no complementary clock at all.
