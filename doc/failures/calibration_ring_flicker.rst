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

With the white FM alone the same eight seeds all calibrated, with G 5.9 to
15.1 % low.

Cause
-----

Two faults, one in the controller and one in the plant.

The gain legs timed excursions of four TDC steps with the loop open, about
50 reference cycles each at tt. Flicker FM does not average out over such a
leg: its Allan deviation at tt (7.8e-5) is 18 % of a one-code step between
adjacent legs, and more legs do not lower it. That sets G's error.

The lock waits that failed were traced in development runs that saved the
plant's readings and the sequencer's states. Once the phase left the TDC's
range (a gain leg, or a dither sized from a wrong G), it stayed some 65 TDC
steps off for the whole 8191-cycle timeout while the fine code cycled. The
plant added the ring's walk to the phase the TDC read but not to the
divider's edges, and the sign arbiter keeps the order of the edges, so
beyond the range it held a sign against the walked phase and the loop
pushed the wrong way. The plant now moves the divider's edges by the walk
drawn since the last edge, at each divider edge, so the arbiter sees the
walk too (tests/test_relock.py, test_walk_moves_the_divider_from_its_next_edge).

Fix
---

G is measured with the loop closed on the safe gains (rtl/sequencer.sv,
S_MEASURE). A slow square dither with halves of 12, 14, 16 and 18 cycles and
a fast one that alternates every cycle run together. Over each slow half the
phase moves by G times the sum of the fine codes that reached the DAC in it,
whatever the loop added, so the readings at the ends of the halves and the
fine codes give G with no open leg. Three passes of 64 halves run, each
sized from the one before and grown at most fourfold, since a dither sized
from the first pass's noisy G at G = 0.08 swung past the TDC's range. The
fast dither gives the DAC lag's pass-through for the near-lock gains
(doc/failures/near_gains_pass_through.rst).

Result
------

The model bench now draws the ring's white, flicker and slow FM into the
plant exactly as the noise model draws them, over two seeds at each corner
and crossing in CI. Every cold start calibrated there, with G at most 8.2 %
off (clean-clone CI run of fd4d07d), and over eight seeds at every corner
and crossing every cold start calibrated, with G -5.7 to +10.1 % off (make
seeds on fd4d07d, schematic; the datasheet's section 8 gives the table).
