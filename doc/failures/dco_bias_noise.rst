The bias lines carried the DCO's noise
======================================

The model bench at tt (``signoff sim signoff/agrquad.toml model --corner
tt``, schematic) estimated the free ring's white-FM walk coefficient at
c = 1.60e-14 s^2/s, -78.0 dBc/Hz at 1 MHz from 801.8 MHz, and the closed
loop's jitter at 56 ps rms against the 14 ps row. The controller's gain
measurement read G 0.60 against 0.15 and set cal_fail. By group, the bias
gave 1.33e-14, the ring 2.54e-15 and the DAC 1.4e-16 (bench/ring_noise.py at
band 4, fine 454). The largest devices were the vbn diode (6.8e-15), the
bias core's p mirror diode (3.5e-15) and the 20 uA leg's source Mout
(1.5e-15), all reached through the tail lines, and then the base legs of
dco_core (main_base 1.16e-15). At ff_cold the total was 2.1e-14.

Cause. The ring's tail currents were an 11.1 times copy of the 8.5 uA vbn
diode, whose gate line carried 3 fF of wire and the bases' 2.8 pF of gate,
so the diode's noise, and the noise it mirrored from Mout and the bias core,
reached the tails unfiltered up to about 10 MHz. With that line quiet, the
base legs' own channel noise led: they run in moderate inversion (gm/I of
19 /V at 95 uA), where a mirror gives the most noise for its current.

Fix. Two changes, each an attempt below, together.

The vbn line now has a low-pass of 100 kOhm (res_high_po) and 10 pF
(cap_mim_m3_1) with the bases' gates, a pole near 120 kHz, between the
diode and the line. The resistor carries no DC. A filter capacitor must keep
its charge through standby, so en_dac no longer pulls vbn to VSS. dco_core
has an en_dac input, and the base legs open at their sources; the diode
side opens the filter path and its own leg. Each source switch has a twin
under the vbn diode (always on) and under the vbp sink, of the same width
per ampere, so the mirror ratio holds. The filter path closes again when a
25 ns RC delay (kit resistor and capacitor into an inverter) has run after
en_dac rises, by which time the diode has recovered; a path closed at once
took charge off the line while the diode charged.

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
bench seconds.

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
bases follow their drain less.

STANDBY_TEXT

COLD_TEXT

Open points
-----------

OPEN_TEXT
