Calibration fails with the ring's estimated flicker FM in the plant
==================================================================

The model bench runs the controller's RTL through cocotb on Icarus around
the logic bench's plant, which carried the ring's white FM (a phase walk of
4.25 ps a reference period at tt) and the reading noise, but not the flicker
FM that the noise model carries (corner 1.3 MHz at tt, from
bench/ring_noise.py). With that flicker drawn into the plant as the noise
model draws it (logic_env.Plant.set_flicker), the cold start at N = 8 on
the tt plant of the model bench in the clean-clone CI run of 535b3f0 ended
as follows over seeds 1 to 8 (development runs of bench/relock.py on the
RTL with the three-pass threshold gain):

====== ============ ============================================
Seed   G error (%)  Outcome
====== ============ ============================================
1      -69.9        locked, relock 0.429 us
2      +288         cal_fail
3      -14.8        cal_fail
4      -0.2         cal_fail
5      +93.1        locked, relock 0.869 us
6      -5.6         cal_fail
7      -3.0         cal_fail
8      -22.4        cal_fail
====== ============ ============================================

With the white FM alone the same eight seeds all calibrate, with G 5.9 to
15.1 % low and relock in 0.449 to 0.609 us.

Cause, as far as the runs show. The gain legs time excursions of four TDC
steps with the loop open, about 50 reference cycles each at tt. Flicker FM
at this level moves the ring's frequency over such a leg by a share of the
leg's own one-code step that white FM of the same power does not, since it
does not average out over the leg, and the up and down legs cancel only
the part that stays constant over the eight legs. In the seeds whose G came
out close the calibration still failed on a lock wait (state FAIL from a
lock timeout), which no run has yet traced to its step.

Not fixed. The model bench's rows take the controller's gains from the
plant with the white FM alone, and the bench prints the run with the
flicker FM beside them (flicker_run_* figures; in signoff sim of the model
bench at tt its seed-1 run calibrated with G 72.4 % low). The estimate of the flicker FM is itself high
(ring_noise_two_point_fit in signoff/pending). The item stays in
signoff/pending as calibration_flicker.
