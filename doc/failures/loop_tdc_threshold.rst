The TDC's threshold sat lower in the loop than on the tdc bench
===============================================================

The first loop bench with the controller's aligned restart missed
model_agreement at tt, 32.9 % against 20 (loop bench, schematic, tt). The
hold run closed on the threshold, lost 22 ps in one cycle three cycles later
and then sat 30 to 40 ps early for the 20 judged cycles. After the step the
model came back to the threshold several cycles before the transistors.

Cause. Three effects added up.

- The fine codes on the pins, replayed through the filter's arithmetic, show
  the TDC reading code 6 at -14.0 ps and code 5 at -17.5 ps against the tdc
  bench's threshold, so in the loop the threshold sits about 16 ps lower. A
  deck that runs the ring free and places each reference edge at a chosen
  error read code 5 at -22.0 ps and code 6 at -16.1 ps, and at 300 time
  steps a cycle code 5 at -18.5 ps and code 6 at -13.5 ps, so the time step
  is not the cause. The tdc bench drives div_rt through its own inverters,
  the loop through the retimer. The model, which reads its threshold at the
  tdc bench's, corrected harder than the transistors after the step.
- The pre-run at fine 512 put the lock between 510.5 and 510.7, and the
  loop started at 511. The DAC's step across its major carry is smaller than the mean gain,
  so 511 ran about 0.7 codes above the lock. With the sigma-delta fine code
  the proportional path holds such an offset as a standing phase error, and
  the integrator (beta 0.005) takes it out only over a hundred cycles.
- Each pass of the code from 511 to 512 stepped the phase by about 20 ps.
  In a later run, with the threshold found as below, one such pass early in
  the run took the deterministic jitter to 38.3 ps against 35.

Fix. A threshold run follows the pre-run. The ring runs free again, with
eight reference edges from the closing one placed over one TDC step either
side of the tdc bench's threshold, and the threshold is the midpoint between
the latest error read as code 5 and the earliest read as code 6. The hold and
step runs close on it, and their phase errors are taken against it. The
threshold run runs at the code that the pre-run's frequency gives, so its
own frequency corrects the code a second time, measured on the far side of
any carry that the first correction crossed. The model starts from the
filter's state in the cycle before the step, replayed from the TDC readings
since closure and checked against the fine pins, in place of the code on
the pins with no fraction. At tt the threshold sits at -17.8 ps, the loop
starts at fine 510 and holds 509 to 511, and the same rows read 4.7 % and
13.5 ps. At ss_hot and ff_cold the threshold sits at -20.9 and -10.2 ps, and
the rows read 5.3 and 10.6 % and 17.9 and 15.6 ps.
