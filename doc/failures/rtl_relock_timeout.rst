No timeout after the first lock
===============================

The lock timeout applied only to the calibration's first lock. With the band
table moved by -20 % during standby, the retained band could no longer reach
the target, and the sequencer stayed in tracking with the gates closed and
cal_fail low. A recalibration command was taken only in the run and fail
states, so one written during the calibration was lost. The logic bench did
not see the first fault, because its plant gave the sign of the nearest
divider edge beyond the TDC's range, which aliases every half period and
never drives the fine code to its end.

The plant's TDC now gives the arbiter's sign beyond range. The arbiter keeps
the order of the edges, so a divider that runs slow stays late however far
its edges fall behind. Every lock attempt has a timeout of 8191 cycles. A
relock on retained codes that runs out reruns the cold start, and a cold
start that runs out sets cal_fail. A recalibration command is held until the
sequencer reaches lock or cal_fail. With the landed controller the logic
bench's standby_band_down case stayed in tracking for the whole 48,192
cycles of the case, and recal_in_calibration never ran the second
calibration. Now standby_band_down reruns the cold start 8199 cycles after
the release and locks with the gates open, standby_band_up relocks on the
retained band, where the code still reaches the target, and
recal_in_calibration finishes the calibration and then runs it again.
