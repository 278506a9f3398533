Gates open late after a standby exit
====================================

On a standby exit the gates opened only once the lock monitor had held the
lock window for 64 cycles, 0.96 to 1.38 us after the exit in the model
bench's relock runs, while the phase error was within 100 ps by 0.2 to 0.66
us. The lanes got no clock for up to 1.38 us.

The lock monitor now also reports the error held in the window for a short
count, and a relock on retained codes opens the gates on that. At 16 cycles
the gates still opened 0.89 to 1.18 us after the exit at the CI corners and
the ff crossings (development runs of bench/relock.py, seeds 1 and 2). The
traces showed why: after the restart's slew and overshoot the error sat two
to three TDC steps off for some 50 cycles, the tail of the PI zero at beta /
alpha = 0.005 / 0.17, some 34 cycles, before it entered the window.

The step's gains serve only to pull in, and the near-lock gains take over
once the monitor reports lock, so the step's gains now take beta = 0.01,
which halves that tail, and the count is 8 cycles. Over eight seeds at
every corner and crossing (make seeds on fd4d07d, schematic) the gates then
opened 0.49 to 1.00 us after the exit, with the phase error at most 84 ps
at the first edge on which they stood open, and the relock took 0.39 to
0.71 us. The latest opening, at ff with high R and C, -40 C, meets the
1 us with no margin. The bandwidth and peaking
rows judge the near-lock gains and are not moved by the step's.
