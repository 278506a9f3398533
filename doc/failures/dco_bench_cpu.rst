The dco bench stays over 5 CPU minutes a corner
================================================

The dco bench used 12.0, 10.4 and 19.8 CPU minutes at tt, ss_hot and
ff_cold, and 14.0 and 13.2 at the two crossings (clean-clone CI run,
schematic), against 5 a corner. Four attempts are recorded here; after the
fourth it uses 3.4 to 8.4, and the item stays in ``signoff/pending`` as
``dco_bench_cpu`` for ff_cold and three crossings.

Where the time goes. Ten band-map runs of the CI deck, run again alone with
``rusage`` (schematic):

============================  ===========  ===========
                              tt           ff_cold
============================  ===========  ===========
session set-up (expansion)    12.5 s       12.2 s
operating point, a run        0.5 s        2.5 s
Newton iterations, a run's
operating point               115          365
transient, a run of about
2.8 cycles at 50 steps        2.9 s        3.1 s
============================  ===========  ===========

A bench run at a corner is about 80 runs, each started from its own
operating point, 22 000 time steps in all, and four sessions. At ff_cold the
operating points alone are close to half of the map's time. They need
dynamic gmin stepping: a deck of dco_bias and dco_core alone, at ff and
-40 C with the fine code 0, does not converge by plain Newton iteration,
even with every node of the whole ring set by ``.ic``; with the fine code
1023 it converges in 75 iterations. Over three runs at ff_cold the
operating points took 1213 iterations; ``rshunt`` at 10 Gohm or 1 Gohm gave
984 and 975, ``gmin`` at 1e-10 gave 1098, ``itl1`` changed nothing, and
``noopiter`` saved the 100 iterations of the failed plain attempt, about 7 %
of the runs' time. None of these is taken into the bench.

Attempt 1, kept: the TDC out of the deck. The bench ran agrquad_analog with
the TDC's 297 MOSFETs, which do not load the ring. The ring runs now use
agrquad_ring; that brought ss_hot from 21 to 10.4 minutes.

Attempt 2, not kept: band steps chained in one run. One transient a DAC end
stepped through the bands with piecewise-linear codes, one cycle to settle
and 1.6 to measure each, so that the map needed six operating points in
place of sixty (development run, signoff sim at tt, schematic). The bench
took 532 CPU seconds at tt, but the band map moved by up to +3.1 % (band 16,
fine 1023) against the runs that start from an operating point: after a band
step the ring does not settle within a cycle. A unit switched off leaves its
plate to the minimum hold switch.

Attempt 3, not kept: only steps that switch units on. The bands were ordered
into the ten runs in which every step adds one band unit, so that each new
plate is grounded at once by its switch (development run, signoff sim at tt,
schematic). The map still moved by up to +6.5 % at band 31, fine 1023, and
-1.8 % at fine 0, and the band step no longer fell at every band, so the
ring also carries a slower disturbance when a unit switches on. Band steps
therefore each start from their own operating point.

Time step. The same runs at 30, 50, 100 and 200 steps a cycle read 719.85,
718.74, 718.30 and 718.23 MHz (tt, band 1, fine 0, schematic): the frequency
reads 0.23 % high at 30 steps and 0.07 % at 50. At 30 steps the gate-opening
figure of the restart run read 0.0136 % at tt and 0.123 % at tt and -40 C,
against 0.0016 % at 50, so the windows of one run no longer cancel the step
error. The bench keeps 50 steps a cycle.

What is left. The runs are as few as the rows allow: both ends of every band,
a lock code and four drift points for each target, and the restart run. The
bench is not the longest part of CI, since its corners run beside the loop
bench.

Attempt 4, kept: KLU. The ring runs of the model bench's fine curve at tt
(seven runs in one session) took 31.3 CPU seconds on Sparse and 21.9 on KLU
(``.option klu``), with the frequencies within 66 ppm of each other, which
is where the time points fall. The loop bench's transistor runs took 0.61
to 0.63 of their CPU on KLU, and its figures moved by no more than the
runs' own spread (development runs of signoff sim at tt, schematic). Every
transient and operating-point deck now runs on KLU; the ``.noise`` decks
set Sparse again, since KLU refuses ``.noise``. The band runs are also
split over three ngspice sessions of up to 20 runs, which costs two more
netlist expansions and cuts the bench's wall time. In the clean-clone CI
run of 2da7b74 the bench used 3.6, 3.4 and 6.9 CPU minutes at tt, ss_hot
and ff_cold, 5.1 and 3.5 at the two crossings of the main configuration,
and 4.9, 3.5, 3.9 and 8.4 at the crossings configuration's four, and took
at most 11.4 minutes of wall time.
