The vbn line still charging at the band search's end
=====================================================

A cold start at ss with high resistance and capacitance, -40 C, 1.71 V
never calibrated. The cold start bench (``bench/cold_start.py``) ramps the
supply from zero in 20 ns with no initial condition, releases reset at the
ramp's end and holds every pin as ``agrquad_ctrl`` holds it through reset
and the bias wait, with the ring clamped. On f6eab14 (signoff sim,
schematic) the line was at 0.804 V at the end of the 2048-cycle bias wait
and at 0.854 V over the band 0 check, 64.1 us after reset, against its
operating point of 0.890 V. The ring at band 0, fine 896 then ran at
799.36 MHz against 858.59 MHz settled, so the search ended in cal_fail.

The line charged from vbn_diode through Mfilter_en and Mfilter_late, two
nfet_01v8 of 0.42/0.15 that pass its 0.89 V with 1.71 V on their gates.
At -40 C, with the body effect, they were 10.8 Mohm in series (operating
point), a time constant of some 66 us. The 2048-cycle wait was also short
at every corner with high resistance: with ideal switches the ring came
within 0.01 % of its settled frequency 26 us after reset at ss_hot, and
the bench's error at the end of the wait read 0.066 % at ss_hot and 0.010
and 0.014 % at ff with high R and C, against the row's 0.01 %.

Mend
----

- Mfilter_late, the switch on the line side, is a pfet_01v8_lvt of 3/0.35
  in two fingers, with its drain on the line as the inner diffusion, gated
  by late_b. The delay's RC now hangs on en_dac, so its inverter gives
  late_b directly.
- Mfilter_en is an nfet_01v8 of 1.68/0.35 in four fingers. The family's
  threshold is least near 0.35 um, and the pair is 98 kohm at ss, -40 C.
- The line is 8 MIM units of 40 x 40 um (25.6 pF) behind 47 kohm of
  Rfilter. The time constant is 2.5 us at tt and 4.2 us at ss, -40 C, with
  high R and C.
- The bias wait is 6144 cycles (61.4 us).

In standby at 125 C the p switch's drain leaks 0.84 pA into the line, where
the n switch's leaked 7.2 to 9.9 pA out of it. Most of it is the
diffusion's sidewall at its two short ends, so the inner diffusion of two
fingers leaks about half as much as a single finger's drain and the
finger's width barely matters. An lvt n switch on the line leaked 12.6 to
28 pA, and one 4 um long still 9.7 pA.

The line's capacitance is set by that leak. With the first mend, on the
old 10 pF, the line drooped 65 uV a millisecond upward at ss_hot, so 100 ms
of standby moved the ring by 1.17 %. That relock was then within the
retained codes' reach and ran, and the first clock edge after it came at
1.20 us at ss_hot and 1.12 us at ss with low R and C, 125 C, over the
standby_gates rows. A drift over about 0.9 % runs the phase beyond the
TDC's range before the code catches up. Relocks at ss_hot around the same
plant with the 100 ms droop set to 0.4, 0.6, 0.8 and 1.0 % gave first edges
at 0.65, 0.71, 0.95 and 1.09 us (seed 1). With 25.6 pF the droop is 29 uV a
millisecond, 0.51 % in 100 ms at ss_hot.

Mismatch draws
--------------

The kit's nfet_01v8 takes its mismatch draw in a .param line, and every
other MOSFET in its instance line. The draws of a device depend on how many
devices of each of the two kinds come before it in the netlist, not on
their order (a six-device deck with its first devices swapped between
kinds). The first mend, an lvt n switch and a p switch, took two devices
from the first kind to the second, and every device after dco_bias drew
other mismatch: the quadrature run's sample 15 read 4.21 degrees against
0.84 before. The mend keeps the count of each kind in dco_bias. Mfilter_en
stays an nfet_01v8, and the start-up sense Mstart_sense, an lvt device
before, is an nfet_01v8 of 8/0.5 in two fingers, which holds the start
node under 50 mV at every corner and crossing (operating points), where an
nfet_01v8 of the old 2/0.5 left it at 0.84 V at ff with high R and C,
-40 C. The delvto of all 747 MOSFETs of agrquad_ring after dco_bias matched the earlier
netlist's exactly at sample 15, and the quadrature run read 3.57 degrees at
sample 10, against 3.46.

Figures
-------

The cold start bench's rows are cold_start_check (the ring at band 0,
fine 896 over the band 0 check reaches 800 MHz) and cold_start_bias_wait
(the ring within 0.01 % of its settled frequency at the end of the bias
wait), at every corner and crossing. In the clean-clone CI run of 464f8d4
(schematic) the ring over the check read 858.7 MHz at the ss crossing and
862.0 to 1349.4 MHz elsewhere, and came within 0.01 % of its settled
frequency 18.0 to 43.7 us after reset, the slowest at the ss crossing,
against the 61.4 us wait. Over the same run the model bench read the line's
rise in standby as 28.6 uV a millisecond at ss_hot and 36.0 at ss with low
R and C, 125 C, the relock after 100 ms of standby 0.499 to 0.659 us at
every corner and crossing, and the jitter 9.25, 7.64 and 9.82 ps at tt,
ss_hot and ff_cold (9.78, 7.55 and 10.07 before), the vbn filter's lower
pole taking the bias term at tt from 4.34 to 3.72 ps.
