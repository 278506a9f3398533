The sign's 12-code weight made a step at the TDC's range edge a coin toss
=======================================================================

The settle_fit row (loop bench, schematic) read 20.9 % at ff_cold against
its 20 % in the clean-clone CI run of 535b3f0, after the vbn filter of
dco_bias had moved the ff_cold ring; it read 16.4 % before, and 29.7 % and
27.5 % in two earlier designs (doc/failures/loop_preset_tdc_edge.rst,
doc/failures/dco_dac_carry_loop.rst).

Cause. At ff_cold the TDC step is 21.2 ps, so its lowest threshold lies
105.6 ps below the lock threshold (tdc bench), and the 100 ps step of the
loop bench lands beside it from anywhere in the lock's wander. Beyond the
range the controller counted the sign alone as 24 half codes, against 9 for
code 1, so the first correction after the step took one of two values
2.7 times apart. In that CI run the transistor step run stepped from
-11.5 ps and read the sign alone, then code 1 at -109.4 ps (fine 486 to
479, then 484); the settling run stepped from -18.1 ps and read the sign
alone twice. The first returned with the loop's linear response (-53,
-43 and -29 ps in cycles 3 to 5 after the step), the second with the
12-code kicks (-36, -16 and -6 ps). The behavioural ring did not cause the
difference: the settling run held to its own model within 10.0 % and the
step run to its own within 15.8 %. A quantised model of the loop at that
run's ff_cold blocks, stepped from -20 to -14 ps against -10 to -4 ps, with
both fractions of the fine code and the TDC's edge moved by up to 6 ps,
gave fits of up to 32.6 % between such pairs.

Attempts.

1. The fit taken about the loop's threshold, with no pre-step level taken
   off each run, read 9.4, 10.8 and 11.6 % at tt, ss_hot and ff_cold on that
   CI run's records, but 21.1 % on the behavioural pair of
   tests/test_behavioural_loop.py, where it read 4.4 % as it stands. It
   moves the miss rather than its cause and was not kept.
2. The sign counted as the code past the range for its first two readings
   on a side and as 12 codes from the third: the model study's worst pair
   fell to 15.2 % and, in the loop bench at ff_cold (signoff sim, schematic),
   the model agreement to 5.4 % and the settling fit to 19.7 %. There the
   settling run, stepping from -18 ps, read the sign alone a third time at
   -100.3 ps and slewed (-84.6 to -43.3 ps in one cycle), the step run did
   not.

Fix. rtl/loop_filter.sv counts the sign alone as the code it picks, 0 or
12, would count in range (-11 and +13 half codes at lock point 6), until
the sign has held for three used readings on the same side, and as 24 half
codes from the fourth on. The code from a reading governs the period that
ends two readings later, so after a step the first two readings see no
correction and the third sees one; only an error that stays beyond the
range past the first correction slews. The count is registered, so the
candidates are still ready a full cycle ahead of the falling-edge capture.
loop_model, noise_model and the loop bench's replay follow it bit for bit;
the cocotb test sign_slews_from_the_fourth_reading and
tests/test_loop_model.py hold it. In the loop bench at ff_cold (signoff sim,
schematic) the model agreement reads 5.4 % and the settling fit 10.4 %; in
the model study the worst pair fit is 13.4 %, and the model's relock from a
0.2 % drift with restart offsets of -300 to +625 ps moved by -20 to +40 ns.

Cost. A loop that closes just past the late edge settles in the linear
loop's own time: in the tt model of tests/test_loop_model.py, from 150 ps
late, 8 cycles for most lock fractions against 5 with the 12-code kick, and
37 against 31 at the worst fraction (the listed miss
test_offset_settles_within_the_plan).
