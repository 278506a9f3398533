The bias lines carried the DCO's noise
======================================

The model bench at tt (``signoff sim signoff/agrquad.toml model --corner
tt``, schematic) estimated the free ring's white-FM walk coefficient at
c = 1.60e-14 s^2/s, -78.0 dBc/Hz at 1 MHz from 801.8 MHz, and the closed
loop's jitter at 56 ps rms against the 14 ps row. The controller's gain
measurement read G 0.60 against 0.15 and set cal_fail. By group, the bias
gave 1.33e-14, the ring 2.54e-15 and the DAC 1.4e-16 (bench/ring_noise.py at
band 4, fine 454). The largest devices were the vbn diode (6.8e-15), the
bias core's p mirror diode (3.5e-15) and the DAC leg's source Mout
(1.5e-15), all reached through the tail lines, and then the base legs of
dco_core (main_base 1.16e-15). At ff_cold the total was 2.24e-14. These
group figures are the hand runs of the first table below, which repeat the
model bench's own to the digit at tt.

Cause. The ring's tail currents were an 11.1 times copy of the 8.5 uA vbn
diode, whose gate line carried 3 fF of wire and the bases' 2.8 pF of gate,
so the diode's noise, and the noise it mirrored from Mout and the bias core,
reached the tails unfiltered up to about 10 MHz. With that line quiet, the
base legs' own channel noise led: they run in moderate inversion (gm/I of
19 /V at 95 uA), where a mirror gives the most noise for its current.

Fix. Two changes, each an attempt below, together.

The vbn line now has a low-pass of 100 kOhm (res_high_po) and 10 pF
(cap_mim_m3_1) between the diode and the line. With the bases' gates and
the diode's own resistance it has a time constant of 1.9 us, a pole near
85 kHz. The resistor carries no DC. A filter capacitor must keep
its charge through standby, so en_dac no longer pulls vbn to VSS. dco_core
has an en_dac input, and the base legs open at their sources; the diode
side opens the filter path and its own leg. Each source switch has a twin
under the vbn diode (always on) and under the vbp sink, of the same width
per ampere, so the mirror ratio holds. The filter path closes again when a
70 ns RC delay (kit resistor and capacitor into an inverter) has run after
en_dac rises, by which time the diode has recovered from the charge that
the leg's drain dumps on it; a path closed at once takes charge off the
line while the diode charges.

The base legs, the vbn diode and the vbp sink are degenerated in the same
ratio (1.72 kOhm under each base, gm R near 3 at tt, 0.16 V), which cuts the
bases' channel noise by about 4. The resistor lengths on the diode side were
set on the operating point at tt so that the base current and the vbp
current stay within 0.05 % of the design before.

Attempts
--------

The noise figures are bench/ring_noise.measure as the model bench calls it,
run by hand with the corner header and the schematic netlists of each
variant (tt at band 4, fine 454; ff_cold at the model bench's 800 MHz lock
point of each variant), estimates from the ISF, line gains and .noise. The
DCO rows come from ``signoff sim signoff/agrquad.toml dco --corner tt`` and
``dco_step --corner tt`` on each variant (schematic). CPU is simulator and
bench seconds. The delay went from 25 to 70 ns after these runs; en_dac
is static in all of them.

Walk coefficient c by group in 1e-15 s^2/s, total flicker k in 1e-10 s^2:

=========================== ======= ===== ===== ===== ===== ======= ===== ===== ===== ===== ====== ======
Variant                     tt      ring  dac   bias  k tt  ff_cold ring  dac   bias  k ff  ff     CPU s
                            total                             total                         lock   tt, ff
=========================== ======= ===== ===== ===== ===== ======= ===== ===== ===== ===== ====== ======
design before               16.00   2.54  0.14  13.32 4.34  22.37   3.29  0.21  18.86 8.12  13/481 84, 150
1: vbn filter, held         3.14    2.49  0.15  0.49  5.08  4.19    3.29  0.22  0.69  9.02  13/482 87, 176
2: and base degeneration    1.76    1.40  0.16  0.20  1.19  2.68    2.18  0.23  0.27  2.42  12/463 94, 165
=========================== ======= ===== ===== ===== ===== ======= ===== ===== ===== ===== ====== ======

The first attempt leaves the vbp line's own devices (the sink 0.36, the
diode 0.13 at tt) and the bases (1.16) on top; its flicker figure rises,
because the filter resistor's noise at 10 kHz lies below the pole and the
estimate's two-point fit reads it as flicker. The second cuts the base to
0.06 and the vbp sink to below 0.02 at tt. At ff_cold the feet's mirror
diode main_ndiode (0.90) leads, then the feet (0.68 together) and the
p mirror diode (0.32), all on the ring's own lines.

DCO rows at tt (the 800 MHz lock code is the bench's straight-line code):

=========================== ======== ======= ====== ====== ====== ======= ======= ======= ======= ====== ======
Variant                     cover    overlap fine   margin margin drift   restart gate    pushing step   DNL
                            MHz      %       range  500 %  800 %  margin  %       step %  %/100mV error  LSB
                                             %                    %                               ps
=========================== ======== ======= ====== ====== ====== ======= ======= ======= ======= ====== ======
design before               273.5 to 84.21   51.66  44.45  44.81  33.05   0.0011  0.0004  2.83    4.72   0.542
                            1110.0
1: vbn filter, held         273.3 to 84.22   51.78  44.51  44.83  33.56   0.0000  0.0000  2.72    4.83   0.542
                            1109.8
2: and base degeneration    271.9 to 84.35   52.42  44.59  44.85  36.25   0.0003  0.0002  2.14    4.90   0.543
                            1111.0
=========================== ======== ======= ====== ====== ====== ======= ======= ======= ======= ====== ======

The dco bench used 298, 304 and 311 CPU seconds and the dco_step bench 195,
181 and 172. Every row of both benches holds at tt. The 800 MHz lock code
moved from 458.8 to 459.1 and 459.3. The degeneration keeps the base
current within 0.05 % at the tt operating point, but the bases' drain
voltage falls by 0.16 V, and the output conductance that the diode side
corrects at tt differs at the corners: the fine range widens by 1.5 %, and
the ring at fixed codes moved by +0.3 % (band 0, fine 1023: 883.5 to
886.2 MHz) and +0.8 % (band 4, fine 454) at ss_hot, and by -0.5 % at
ff_cold (band 13, fine 481: 801.3 to 797.6 MHz), where the 800 MHz lock
point moves from band 13 to band 12 (development runs of the ring at those
codes, schematic). The drift at fixed codes falls from 5.09 to 3.85 % and
the supply pushing from 2.83 to 2.14 % per 100 mV, since the degenerated
bases follow their drain less. The dco bench at ss_hot on the second variant
(``signoff sim signoff/agrquad.toml dco --corner ss_hot``, with its
crossings, 863 CPU seconds) met its 21 rows, the top band at 886.9 MHz
against 880 and 884.2 MHz at -40 C against 800.

Standby exit. A development transient of agrquad_ring at tt (band 4,
fine 454, schematic, ``build/dev/standby_run.py``, not kept) runs the ring,
clamps it, takes en_dac low for 1 us, raises en_dac through the logic's
1 kOhm with 60 ps edges, and releases the ring 10 ns later. The frequency
is read over 16 ns windows against the settled ring 370 ns after the
restart.

=========================== ========= ========= ========= ======== ========
Variant                     50 ns     100 ns    200 ns    vbn at   standby
                            after     after     after     50 ns    current
=========================== ========= ========= ========= ======== ========
design before               no edges  -20.8 %   -0.22 %   -106 mV  9.01 uA
1: vbn filter, held         -3.34 %   -0.22 %   -0.005 %  +88 uV   9.35 uA
2: filter path at 25 ns     -4.25 %   -0.24 %   -0.004 %  +163 uV  9.34 uA
2: filter path at 70 ns     -4.25 %   -0.24 %   -0.004 %  +89 uV   9.36 uA
=========================== ========= ========= ========= ======== ========

Before, vbn started from VSS and the 8.5 uA diode charged the bases' 2.8 pF,
so the ring's first edge came 58 ns after the release. The held line now
comes back within 0.1 mV by 60 ns and within 40 uV after 370 ns, where the
ring runs 0.005 % below its frequency before standby. What is left at 50 ns is the DAC: vbp still
starts from VDD (the DAC's feeds are switched by their gates, as before),
the sink's 8.6 uA brings it back in some 60 ns, and the DAC's own diode node
dac0 follows. The standby current rises by 0.35 uA, most likely the off-state leakage
of the bases' 333 um of source switch.

Cold start. A development transient at tt from vbn at 0 V with the leg on
(ring clamped, ``build/dev/cold_run.py``, not kept) brings vbn within 1 mV
of its final 0.8206 V after 12.4 us, within 0.1 mV after 16.7 us and within
30 uV after 19.0 us, which is about 0.01 % of the frequency by the line's
gain at the operating point. The sequencer's bias
wait of 32 reference cycles needs to become about 2,000 (20 us); about
1,300 cycles would leave the band search within 0.4 %.

Loop. The model bench at tt on the second variant (``signoff sim
signoff/agrquad.toml model --corner tt``, schematic, 270 CPU seconds) gave
jitter_rms_ps 13.75 against the 14 ps row: ring 11.23, bias 6.31, DAC 3.03
and TDC quantisation 4.68 ps. The controller's gain measurement now
calibrates (G 0.136 against 0.156, -13.0 %), the relock takes 0.349 us up
and 0.219 us down, and the free ring reads -85.7 dBc/Hz at 1 MHz. The bench
still fails on the relock run's 12 % bound for that gain error, and the
bandwidth with the near-lock gains is 2.69 MHz against 3 to 6, since the
controller found a threshold gain of 1.67 where the plant's slope gives
1.20; both belong to the controller's gain measurement.

At ff_cold (``--corner ff_cold``, 449 CPU seconds, band 12, fine 463) the
bench met bandwidth (4.08 MHz), peaking (1.14 dB) and relock (0.379 us) and
missed jitter at 14.93 ps against 14: ring 12.86, bias 6.01, DAC 3.22 and
TDC quantisation 4.18 ps.

Open points
-----------

- At ff_cold c is 2.68e-15 s^2/s against the 2e-15 that the loop needs,
  and the model's jitter read 15.13 ps against 14 (clean-clone CI run of
  5279f97). The rest lies on dco_core's own tail mirrors (main_ndiode, the
  feet and main_diode), which carry the DAC's steps and take no filter;
  main_ndiode alone gave 1.28e-10 of the ring's 2.42e-10 s^2 of flicker.
  See the third attempt below.
- The standby exit missed 0.01 % at 50 ns by 4.25 %, set by vbp and the
  DAC's internal nodes coming back from off. The sequencer now waits 20
  reference cycles (WAKE_CYCLES) from the DAC leg on to the restart, by
  which time the ring is within 0.004 % (the development transient above
  at 200 ns), and the model bench's ring run leaves a standby the same way.
  The bias wait of a cold start is now 2048 cycles (BIAS_CYCLES), for the
  filter's 19 us.
- The held vbn loses charge to the junction of Mfilter_late in a long
  standby, which no run here covers. A leakage of 1 pA moves the line's
  12.9 pF by 78 uV a millisecond (about 0.03 % of the frequency, an
  estimate); the filter brings it back with its 1.9 us time constant after
  the exit, which the relock takes as drift.
- The ff_cold 800 MHz lock point moved from band 13 to band 12, and the
  loop bench has not run on this design.
- bench/ring_noise.py fits each line device's noise with two points, 10 kHz
  and 10 MHz. A pole between them leaves the 10 kHz point whole, so the
  filter resistor's white noise there is read as flicker and carried to
  every offset. The degeneration resistors in dco_core fall outside the
  estimate's line-path device names and are read on the ring-node path.

Third attempt: the main tail's NMOS diode
-----------------------------------------

The model bench at ff_cold (signoff sim, schematic, on copies of the
design) named xdco.xmmain_ndiode as the largest source of the ring's noise,
walk and flicker. Its gate-referred flicker falls with its area, and the
feet it drives carry three times main_diode's current.

- main_ndiode at L = 1 um, W = 64 um (four times the area, same W/L): the
  mirror's ratio moved with the length, and the ring at band 0, fine 0
  gave no rising edge at ff_cold, so the band search stopped. Not kept.
- main_ndiode at W = 64 um and main_copy at W = 64 um, both at their old
  length and finger widths: the ndiode carries twice the current at the
  same density, the feet still carry three times main_diode's current at
  1.5 times the ndiode's, and the ndiode's gate-referred flicker is halved.
  At ff_cold the ring group's jitter fell from 12.89 to 11.18 ps and the
  model's jitter from 15.13 to 13.52 ps, with the lock at the same band 12,
  fine 463, Kdco 458.2 against 457.2 kHz a code, and the analog power from
  4.90 to 5.21 mW. Kept.

Faults for the model row
------------------------

Three slips on the new bias parts were tried as the model-row fault, each
by ``signoff sim signoff/agrquad.toml model --corner tt`` on a patched copy
(schematic). Rfilter drawn a hundred times short (L=1.07 um) left the
jitter at 13.17 ps, since the degenerated vbn diode alone puts the line's
pole near 180 kHz. Cfilter drawn as one cell of eight left it at 13.49 ps,
since the bias noise that is left comes through vbp and the DAC, not vbn.
The standby pull-down moved onto the filtered line stopped the ring run's
restart, so the bench exited and signoff counted no value instead of a
failed row (clean-clone CI run of 535b3f0). The fault kept is the ring's
feet at half their length (tests/faults/ring_feet_half_length.patch), which
takes the jitter at tt from 13.58 to 16.38 ps.

With the ring's tail devices lvt (doc/failures/dco_ring_noise_crossing.rst)
the same patch, moved onto the lvt feet, left the model's jitter at tt at
11.94 ps, under its row, so it no longer showed that the row can fail.
Four more slips were run the same way on the design of 6ac8c3a (schematic):
Rfilter at a tenth of its length gave 10.79 ps and at 1 um 11.19 ps; dco_bias's
p mirror at a quarter of its length and width, W/L kept, gave 8.32 ps; the
main tail's n diode at 0.15 um with its width scaled gave 4.03 ps, with
the fine gain down from 347.5 to 161.4 kHz a code and the loop's bandwidth
up to 5.71 MHz. No single device of the ring or its bias carries enough of
the jitter at tt to take it over 14 ps. The fault kept now is the
sequencer's near-lock gain constants at a quarter of their values
(tests/faults/near_gains_quarter.patch): the bandwidth falls to 1.26 MHz and
the model's jitter at tt rises to 16.72 ps.
