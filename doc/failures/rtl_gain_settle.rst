Loop gain measurement stalled at low G
======================================

The gain measurement froze the integrator as soon as the lock monitor had
held the error within two TDC codes for 64 cycles. With the safe gains at a
low G the loop is slow and little damped, and a code of integrator error
moves the phase by G codes a cycle, so the window holds while the integrator
is still a code off. A step of one code then barely moves the phase. In the
logic bench (lock_g_0045, ss with low R and C at 125 C, N = 8, TDC step
scaled for G = 0.045) the integrator stood 0.98 codes below its settled value
when it was frozen, the first leg never reached its mark, and the leg
timeout set cal_fail.

The loop now stays closed for 512 more cycles in lock before the integrator
is frozen, about three time constants of the safe gains at G = 0.04. In the
same case the integrator is 0.08 codes off when frozen, and the calibration
finds G 1.0 % low (G is 0.0451). At G = 0.55 (lock_g_055) it is 1.3 % low,
the existing low-G case at ss with low R and C went from -8.9 % to -0.4 %,
every other lock case stays within 8.7 %, and G = 0.036 and 0.66 still set
cal_fail. The wait adds 512 cycles to every cold start.
