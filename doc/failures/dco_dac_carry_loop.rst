The locked loop on a carry of the fine DAC
==========================================

The deterministic jitter row was judged with the lock code on a carry of
the fine DAC for the first time, and it missed at ss_hot and ff_cold. The
model's limit cycle with the measured carries missed its 20 ps as well. The
records below are the first attempt, on the DAC as it was. The matched
final drivers of dco_dac_carry_glitch.rst then brought the row within its
limit at every corner, and the model's limit cycle fell from 77.3 to
34.3 ps, still over its 20 ps.

Carries in the model and the plant
----------------------------------

The dco_step bench measures two things at each carry. The DNL of the DAC's
current is read at the binary carries of bands 0 and 31, and the settled
phase error of ph0 after a change across the 384 and 512 carries is read at
the 800 MHz band. ``signoff sim signoff/agrquad.toml dco_step`` on the
schematic of be63b94 (run folders ``build/sim_step_tt``,
``build/sim_step_ss_hot`` and ``build/sim_step_ff_cold``) gave the figures
below, which ``tests/cases/logic_corners.json`` now holds.

========================== ============= ============= =============
carry                      tt (band 5)   ss_hot (0)    ff_cold (13)
========================== ============= ============= =============
383 to 384, DNL            +0.46 LSB     +0.39 LSB     +0.63 LSB
511 to 512, DNL            -0.22 LSB     -0.78 LSB     +0.08 LSB
383 to 384, phase          -9.7 ps       -7.7 ps       -13.4 ps
384 to 383, phase          -3.7, -8.1    -0.6, -8.3    -17.8, -11.2
511 to 512, phase          -14.1 ps      -14.0 ps      -20.2 ps
512 to 511, phase          -2.5, -6.6    +2.0, +1.5    -10.4, -10.2
========================== ============= ============= =============

The DNL at 384 equals that of the 128 carry (bit 7) read at bands 0 and 31,
taken straight in the band, to within 0.02 LSB, so the model builds the
DAC from one DNL for each bit. Nearly every change across a carry moves the
phase the same way, so a code that dithers across the carry pushes its
edges early at each crossing.

With these carries the model's worst limit cycle over one fine step of
offset rose from 17.21 ps to 77.34 ps (``signoff sim signoff/agrquad.toml
logic`` on 331b356, model, run folder ``build/sim_logic_final``). Each
point is taken at its lock code as before, and again with the lock on each
carry in the same band, the gains set from G there. The table gives G and
the peak-to-peak limit cycle in ps.

============== === ==== ==== ============== ============== ==============
point          N   band fine at lock code   on 384         on 512
============== === ==== ==== ============== ============== ==============
tt             8   4    450  0.154, 16.07   0.171, 33.54   0.141, 31.43
ss_hot         8   0    605  0.080, 14.63   0.110, 29.93   0.091, 20.93
ff_cold        8   13   479  0.251, 13.89   0.295, 65.65   0.238, 55.46
ss_low_hot     8   5    428  0.064, 14.26   0.067, 26.64   0.058, 20.55
ss_low_cold    8   5    464  0.067, 13.74   0.075, 26.57   0.064, 20.75
ff_high_cold   8   1    403  0.372, 15.63   0.388, 71.40   0.298, 57.89
ff_high_room   8   2    461  0.269, 16.52   0.313, 66.27   0.247, 53.53
ff_cold        5   31   372  0.289, 15.85   0.282, 64.38   0.227, 53.21
ff_high_cold   5   10   469  0.435, 17.21   0.542, 77.34   0.394, 63.00
ff_high_room   5   11   440  0.337, 15.64   0.383, 72.88   0.291, 58.68
ss_low_hot     5   28   447  0.066, 15.27   0.072, 26.43   0.061, 21.40
============== === ==== ==== ============== ============== ==============

At tt, N = 8, the lock on 384 gives 33.5 ps, of which the DNL alone gives
20.9 ps and the phase steps alone 30.6 ps. With a perfect DAC the worst
point, ff with high resistance and capacitance at -40 C, N = 5, on 384,
still gives 21.3 ps, because G at code 384 of its band is 0.54 against
0.43 at its lock code.

Carry runs on transistors
-------------------------

The loop bench now holds its hold run on the carry with the larger step,
at the N and band that bring the lock code nearest, with the reference
moved so that the lock lies half a step up the carry. The figures are from
``signoff sim signoff/agrquad.toml loop`` on the schematic of 350b3ff, with
the folders under ``build/``.

============================== ================ ================ ================
figure                         tt               ss_hot           ff_cold
============================== ================ ================ ================
run folder                     sim_loop_tt2     sim_loop_ss_hot  sim_loop_ff_cold
carry                          384              384              384
N, band                        5, 17            5, 9             8, 11
DNL at the run's band (LSB)    +0.41            +0.35            +0.65
reference offset (%)           -0.319           +0.038           +0.429
codes in the judged window     382 to 384       382 to 384       382 to 384
crossings of the carry         6                7                5
lock wander (ps)               30.87            45.29            33.74
deterministic jitter (ps)      34.23            48.67            36.50
loop bench CPU (minutes)       25.1             23.2             30.0
============================== ================ ================ ================

In the tt run the error falls by 18 to 21 ps in each period in which the
code rises from 383 to 384, and by about 8 ps in the period in which it
falls back, where the ring at 383 alone would move it up by about 3 ps. It
then climbs at 4 to 6 ps a cycle until the next crossing.

The ff_cold run shows the same sawtooth, with falls of 20 to 23 ps in
single periods. The model at each run's G, step and DNL, with the dco_step
phase steps of its corner, takes the worst over 16 offsets and 256 settled
cycles. It gives 34.5 ps at tt against the run's 30.9 ps of wander over 20
cycles at one offset, 28.6 ps at ss_hot against 45.3 ps, and 62.9 ps at
ff_cold against 33.7 ps. The phase steps it takes were measured at 800 MHz
in the dco_step band, while the ss_hot and tt runs sit at 500 MHz in bands
9 and 17.

The dco_step deck run at each carry run's band and speed (development runs
on the same schematic, with 16 ns holds at 500 MHz, not kept) gave larger
phase steps than at the dco_step band. The table lists the settled error
of each change in the order the deck makes them.

============== ================ ================ ================
change         tt, band 17      ss_hot, band 9   ff_cold, band 11
============== ================ ================ ================
383 to 384     -16.5 ps         -15.9 ps         -24.8 ps
384 to 383     -10.1 ps         -12.1 ps         -18.5 ps
383 to 384     -16.5 ps         -14.7 ps         -18.2 ps
384 to 383     -9.8 ps          -11.4 ps         -10.6 ps
============== ================ ================ ================

With these steps the model gives 52.0, 52.1 and 74.8 ps at the three runs'
settings, more than the transistor runs show over their 20 cycles. The
model therefore does not understate the carries, and the figure of the
logic bench, which takes the steps of the dco_step band for every N, may
understate them at 500 MHz.

Cause
-----

Two things add at a major carry. The DNL reads +0.1 to +0.3 LSB onto bits
3 to 5 and +0.3 to +0.7 LSB onto bits 6 and 7 at every corner and band, so
the split currents of bits 0 to 5 together fall short of a unit by 0.4 to
1.1 per cent, and the carries onto bits 6 and 7 step by 1.3 to 1.7 codes.
And every leg whose switch pair changes puts its handover charge on the
diode nodes, which dco_dac_carry_glitch.rst traces, so a carry of eight
legs moves the phase by up to 18 ps, nearly always early. The sigma-delta
modulator dithers the code across the carry every few cycles, and each
crossing throws the phase early by about the settled error of dco_step.
The loop then recovers at the rate of its fractional code, which makes a
sawtooth of 30 to 50 ps.

Mending
-------

The plan names unary upper bits so that no carry switches more than one
unit. With the upper four bits unary, the 384 carry still turns the six
legs of bits 0 to 5 off and one unit on, seven legs against eight, and
every 64-code carry does the same. If the phase step follows the count of
legs, as the attempts of dco_dac_carry_glitch.rst found, it falls by about
an eighth at 384.

The model puts numbers on what a mend must reach. At its worst point (ff
with high resistance and capacitance at -40 C, N = 5, on 384) today's DNL
with no phase step gives 30.5 ps, a quarter of today's DNL with 2.5 ps
steps 28.5 ps, and a perfect DAC 21.3 ps. A mend therefore needs switch
pairs that hand over without leaving charge on the diode nodes and splits
that hold their share of a unit, not only fewer legs. The loop's limit
cycle at G 0.54 stays over 20 ps with any DAC.

The unary upper bits were not drawn. A development deck then traced the
common part of the phase steps to the gate drive of the switch pairs, and
the attempts below mend that instead (dco_dac_carry_glitch.rst).

Matched final drivers
---------------------

The second and third attempts keep the DAC's legs and switches and give
both gate lines of every leg the same final inverter, with a weak
cross-coupled pair between them (dco_dac_carry_glitch.rst). The carry steps
of dco_step fell to 2 to 7 ps, and the phase steps no longer take one sign.
``signoff sim signoff/agrquad.toml loop`` on the schematic (development
runs on this machine, the carry run as above) gave the figures below. The
second attempt had final inverters with p devices of 1.26 um. The third
attempt ran ff_cold with 0.84 um, and again with 1.26 um and no
cross-coupled pair.

============================== ========= ========= ========= ========= =========
figure                         tt        ss_hot    ff_cold   ff_cold   ff_cold
============================== ========= ========= ========= ========= =========
final inverter p (um)          1.26      1.26      1.26      1.26      0.84
cross-coupled pair             yes       yes       yes       no        yes
crossings of the carry         14        8         10        12        15
lock wander (ps)               18.79     28.42     18.31     20.59     13.46
deterministic jitter (ps)      22.82     32.09     23.91     24.08     16.06
model against transistors (%)  3.4       4.8       27.3      27.3      14.6
settling run against step (%)  5.7       4.5       27.5      27.7      16.4
============================== ========= ========= ========= ========= =========

With 0.84 um and the pair, the same runs at tt and ss_hot gave 12 and 8
crossings, a lock wander of 21.92 and 29.76 ps, a deterministic jitter of
24.85 and 34.80 ps, a model agreement of 3.3 and 4.8 % and a settling fit of
5.3 and 4.5 %. The ss_hot figure lies 0.2 ps under the row.

The deterministic jitter meets its 35 ps in every run. With 1.26 um the step
run at ff_cold missed the model agreement and the fit of the settling run,
which the DAC as it was met at 10.6 and 14.2 %. The cycle before the step
sat at -8.1 ps, against -11.1 ps on the old DAC, and the 100 ps step put the
error at -109.3 ps. The transistor TDC read code 1 there, and the model,
whose TDC steps by the tdc bench's 21.23 ps from the loop's threshold,
reads code 0, the sign alone, which kicks the fine code by 24 half codes
instead of 9. The settling run's step landed beyond the range as well. The
old DAC's step put the error at -114.0 ps, where all three read code 0. At
ff_cold the 100 ps step is five TDC steps, so it lands within a few
picoseconds of the TDC's lowest threshold, and the side it takes follows
the limit cycle in the cycle before the step. The loop's threshold is
placed by eight readings over two TDC steps, about 6 ps apart, so the model
cannot place that threshold closer. The third attempt's 0.84 um final
inverters, whose carries lie within the deck's scatter of 1.26 um, put the
step run's error on the same side for transistors and model and were taken.
The row of the step comparison at ff_cold stays on the TDC's edge, which is
listed in signoff/pending.

With the carries of the new drivers (dco_step at tt, ss_hot and ff_cold as
above) the logic bench's model gives a worst limit cycle of 34.31 ps, at ff
with high resistance and capacitance, 27 C, N = 5, on the 384 carry at G
0.38 (``signoff sim signoff/agrquad.toml logic``, development run), and the
clean-clone CI run of f1f2b46 gave the same. The carry steps of the 1.26 um
drivers gave 39.22 ps at the same point. Its DNL of +0.6 LSB there, which
the drivers do not touch, and the high G set it, so the row stays missed
after three attempts (the DAC as it was, 77.34 ps, and the two driver
widths). A further attempt must bring the DNL at the binary carries down.
