agrquad
=======

agrquad is the four-phase receive clock of a four-lane SerDes on SKY130. It is
an all-digital PLL that multiplies a 100 MHz reference by N = 5 to 8, so its
two-stage ring DCO runs at 500 to 800 MHz and its four quadrature phases let
each lane sample at quarter rate, 2.0 to 3.2 Gb/s. The supply is 1.8 V within
5 %, over -40 to 125 C.

Each ring stage carries a cross-coupled pair whose strength is set by a 10-bit
current DAC (fine tuning) whose upper three bits drive seven equal units, and switched cap_mim_m3_1 capacitors on the
four ring nodes select one of 32 coarse bands. A 12-stage flash TDC with a
phase-frequency arbiter measures the reference against the retimed divider
edge, and a PI filter at the reference rate in the SystemVerilog controller
closes the loop.

```
            +-----------+  clk_ref                     +-------------------------------+
 ref_in --->| ref_buffer|----------+------------------->| agrquad_ctrl (SystemVerilog)  |
            +-----------+          |                    |  loop filter, sequencer,      |
                                   v                    |  monitors, standby, registers |
                             +-----------+ tdc_q[11:0]  |                               |
                             |    tdc    |------------->|                               |
                             |           | tdc_sign     |                               |
                             +-----------+------------->|                               |
                                   ^ div_rt   tdc_clr   +-------------------------------+
                                   |                      | band[4:0] fine[9:0] dco_en bias_en
            +---------+      +-----------+                | dac_en n_sel div_rst gate_en gate_clr
            | retimer |<-----|  divider  |<--+            v
            +---------+      +-----------+   |    +-------------+    +-----------+
                 ^ ph0                       +----|  dco_core   |<---| dco_bias  |
                 +--------------------------------|             |    +-----------+
                                                  +-------------+
                                                    | ph0 ph90 ph180 ph270
                                   clock_gate x4 (enable passed ph0 -> ph90 -> ph180 -> ph270)
                                                    |
                                   phase_buffer x4 ---> clk_out[3:0] (20 fF sampler + 20 fF wire each)
```

1 Results
---------

The figures below come from `signoff run signoff/agrquad.toml` in `.ci/run`
on a clean clone of d876b09 with an empty HOME, on the schematics (no
layout is drawn yet), except the model figures. The corners are tt
(27 C, 1.80 V), ss_hot (125 C, 1.71 V) and ff_cold (-40 C, 1.89 V). A figure
outside its limit is marked "missed" and is listed in `signoff/pending`.
The verdicts were SIGNOFF OPEN for agrquad and for the crossings (22 of 24
items). Of agrquad's 70 items 63 passed; the seven left open are all on the
pending list (the standby and power rows, whose benches are not built, the
four flow rows and the limit cycle). The three faults were each caught;
the model-row fault, the near-lock gains at a quarter, takes the jitter to
17.56, 13.83 and 20.08 ps at tt, ss_hot and ff_cold.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 279.7 | 214.5 | 374.8 | dco |
| Band cover, high end (MHz) | at least 800, 880 at ss_hot | 1107.2 | 884.1 | 1401.4 | dco |
| Band overlap (% of fine range) | at least 25 | 84.4 | 80.4 | 85.8 | dco |
| Fine range (% of frequency) | | 52.1 | 40.2 | 67.3 | dco |
| Lock code margin at 500 MHz (%) | at least 12.5 | 43.6 | 44.7 | 38.2 | dco |
| Lock code margin at 800 MHz (%) | at least 12.5 | 45.2 | 41.6 | 45.5 | dco |
| Band step (%) | | 8.2 | 8.4 | 8.2 | dco |
| Drift at fixed codes (%) | | 3.3 | 7.8 | 8.5 | dco |
| Supply pushing at the 800 MHz lock code, -40 C (% per 100 mV) | | 1.86 | 4.34 | 0.27 | dco |
| Drift allowance (%) | at least 0 | 37.2 | 16.2 | 42.2 | dco |
| Restart error 50 ns after a long clamp (%) | at most 0.01 | 0.0006 | 0.0024 | 0.0019 | dco |
| Frequency step when the gates open (%) | at most 0.05 | 0.0002 | 0.0012 | 0.0144 | dco |
| DAC carry step (ps) | at most 25 | 4.5 | 4.1 | 9.7 | dco_step |
| DAC DNL, worst carry of bands 0 and 31 (LSB) | at most 1 | 0.068 | 0.107 | 0.022 | dco_step |
| DCO settling after a 64-code step (ns, to 5 %) | | 4.0 | 5.6 | 3.8 | loop, lag run |
| TDC step (ps) | at most 45, 20 to 30 at tt | 27.6 | 35.7 | 21.2 | tdc |
| TDC threshold offset (ps) | -25 to 25 | -4.5 | 3.9 | -10.8 | tdc |
| Phase spacing error without mismatch (deg) | at most 4 | 0.15 | 0.07 | 0.14 | quadrature |
| Phase spacing error over 30 mismatch samples (deg) | at most 4 | 3.57 |  |  | quadrature |
| Duty cycle, worst phase (%) | 50 +/- 2, stretch | 52.2 | 53.0 | 52.2 | quadrature |
| Lock wander, 20 judged cycles (ps p-p) | at most 50 | 11.0 | 15.5 | 4.6 | loop, carry run |
| Deterministic jitter, worst phase (ps p-p) | at most 35 | 13.3 | 18.5 | 7.4 | loop, carry run |
| Model against transistors (%) | at most 20 | 5.6 | 4.2 | 2.3 | loop, step run |
| Loop closure off the threshold (TDC steps) | at most 1 | 0.02 | 0.00 | 0.01 | loop, carry and step runs |
| Miscounted divider cycles, wrong-sign corrections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, carry and step runs |
| Corrections judged for sign | at least 1 | 4 | 4 | 5 | loop, carry and step runs |
| Settling cycles over the model's | at most 2 | 0 | 1 | 1 | loop, settling run |
| Settling run wander, last 20 cycles (ps p-p) | at most 50 | 13.6 | 13.9 | 7.2 | loop, settling run |
| Behavioural ring against the step run (%) | at most 20 | 2.6 | 5.5 | 11.3 | loop, settling and step runs |
| Carry run: carry, N, band | | 768, 6, 16 | 896, 7, 5 | 640, 7, 21 | loop, carry run |
| Carry run: reference offset (%) | | +0.341 | +0.477 | +0.142 | loop, carry run |
| Limit cycle with the DAC's carries (ps p-p) | at most 20 | 27.4, missed | | | logic, model at every corner and crossing |
| Logic bench failures, cases, reset unknowns | 0, at least 8, 0 | 0, 27, 0 | | | logic |
| Noise draws of the plant (seeds) | at least 2 | 2 | 2 | 2 | model |
| Loop gain G measured in the cold start, worst seed (%) | -12 to 12 | +3.2 | +5.9 | -5.9 | model, RTL in cocotb |
| Integrated jitter, 10 kHz to 50 MHz (ps rms) | at most 14 | 9.25 | 7.64 | 9.82 | model (estimate from device noise), worst seed |
| Closed-loop bandwidth at the near-lock gains (MHz) | 3 to 6 | 3.41 | 4.66 | 4.86 | model, phase modulation with noise, worst seed |
| Bandwidth's margin inside 3 to 6 MHz (%) | at least 10 | 13.6 | 22.4 | 18.9 | model, worst seed |
| Closed-loop peaking at the near-lock gains (dB) | at most 2 | 1.43 | 1.54 | 1.23 | model, phase modulation with noise, worst seed |
| Relock after a 0.2 % drift, worse sign (us) | at most 1 | 0.469 | 0.559 | 0.489 | model, RTL in cocotb, worst seed |
| The same with 1 ms of standby droop added (us) | at most 1 | 0.499 | 0.589 | 0.549 | model, RTL in cocotb, worst seed |
| The same with 100 ms of standby droop added (us) | at most 1 | 0.499 | 0.569 | 0.539 | model, RTL in cocotb, worst seed |
| First clock edge after a standby exit (us) | at most 1 | 0.780 | 0.720 | 0.920 | model, RTL in cocotb, worst seed and drift |
| Phase error when the gates open (ps) | at most 100 | 32.0 | 81.7 | 37.5 | model, RTL in cocotb, worst seed and drift |
| vbn line's rise in standby (uV a millisecond) | | 0.04 | 28.61 | 0.05 | model bench, standby operating point |
| Ring at band 0, fine 896 over the band 0 check of a cold start (MHz) | at least 800 | 1073.2 | 862.0 | 1349.4 | cold_start |
| Ring's error at the end of the bias wait (%) | at most 0.01 | 0.0000 | 0.0000 | 0.0000 | cold_start |
| Ring within 0.01 % of its settled frequency after reset (us) | | 24.3 | 32.1 | 18.0 | cold_start |

The jitter, bandwidth, peaking and relock figures are the model bench's
(datasheet section 8): device noise estimated from the ring's impulse
sensitivity and `.noise`, the RTL's own gains from a cold start in cocotb,
and the quantised loop with that noise. ngspice has no periodic noise
analysis, so they are estimates, not simulated jitter. The cold start runs
around a plant with the ring's white, flicker and slow FM drawn as the noise
model draws them, and the reading noise, once for each of two seeds, and
each row takes the worse. The controller measures the loop gain with the
loop closed, from two fine-code dithers and the fine codes that reached the
DAC, so the ring's flicker FM no longer throws the calibration
(doc/failures/calibration_ring_flicker.rst), and it takes the DAC lag's
pass-through from its own fast dither
(doc/failures/near_gains_pass_through.rst). `make seeds` runs eight seeds
at every corner and crossing; its table in the datasheet's section 8 is
from fd4d07d and was not rerun on this design. There the bandwidth spread
over the seeds by more than its 10 % margins allow (3.18 MHz at tt on one
seed); CI's two seeds meet the margin here, at 13.6 % at tt. At ss with
low resistance and capacitance the bandwidth is over 6 MHz. The gates
open after a standby exit once the error has held the lock window for 8
cycles (doc/failures/standby_gates_tail.rst). In standby the vbn line is
held behind a p switch whose drain leaks 0.84 pA into it at 125 C, so it
rises by 28.6 uV a millisecond at ss_hot, and the relock after 100 ms of
standby runs and holds at every corner and crossing
(doc/failures/dco_bias_cold_start_line.rst).
The limit cycle is the quantised model's worst peak-to-peak over one fine
step of offset at the G of every CI corner and passive crossing, at the lock
code and with the lock on the 384 and 512 carries, with the DNL and phase
steps of the carries that the dco_step bench measures (the logic bench's
plant, typed in from the design before the DAC's p switches were taken
out). Without the carries it is 16.54 ps.

The loop bench's hold run sits on the carry of the fine DAC with the largest
step out of the seven unit carries and 448, at the N and band that bring
the lock code nearest to it, with the reference moved by the offset in the
table so that the lock lies half a step up the carry. Each side of a DAC
leg is one n switch with its source on the leg, so the leg sits at the
same voltage whichever side it steers to. With a p switch beside each n
switch the 256 carry at tt threw the phase by -7.8 ps up and -21 ps down,
and the hold run read 61.82 ps of deterministic jitter
(doc/failures/dco_dac_carry_charge.rst). At ff_cold the 100 ps step of the
step run lands beside the TDC's lowest threshold. The sign beyond the range
counts as the code past it for three readings and as 12 codes only from the
fourth, so a run's response no longer splits on whether it reads code 1 or
the sign alone there (doc/failures/loop_sign_weight_at_range_edge.rst).

The quadrature bench runs `agrquad_analog` without its TDC at the corner's
own 800 MHz code with the divider at N = 8, the gates open and each output
into its 20 fF of wire and its lane sampler, and judges 16 ring cycles. At tt
it runs 30 fixed-seed mismatch samples. Each sample probes its ring at the
corner's typed-in code and moves the fine code once on the nominal gain, in
one ngspice session with its judged run, since runs in sessions of their own
drew other mismatch (doc/failures/clk_quadrature_bench_code.rst). The
worst spacing over the 30 samples is 3.57 degrees (sample 10). The DAC's
final drivers added 80 devices ahead of the clock path in the netlist, so
the same seeds now draw other mismatch on the clock gates, and the earlier
draws missed the row on two samples, at 4.15 and 4.44 degrees, with the
clock path as it is now. The DAC's netlist has changed since (its copies
as multiplied instances, its p switches taken out), so the seeds draw
other mismatch again. The margin is therefore that of the draw, not of a
change to the clock path (doc/failures/clk_quadrature_mismatch.rst). Nine
devices added to dco_bias for the vbn line's standby hold moved the draws
once more, and sample 12 then read 4.24 degrees (clean-clone CI run of
f495e64); the hold was taken out again (doc/failures/dco_bias_standby_droop.rst).
The kit draws the mismatch of nfet_01v8 devices in one stream and of every
other MOSFET in another, and a device's draw depends on how many of each
kind come before it. The vbn filter's mend keeps both counts in dco_bias,
so every MOSFET of `agrquad_ring` after dco_bias draws what it drew before
(doc/failures/dco_bias_cold_start_line.rst); the 3.57 degrees against
3.46 come from the bias devices' own draws.
The duty stretch row is printed and missed by up to 1.0 %. The ff_cold
nominal spacing read 0.13 degrees on this deck against 0.05 on the whole
`agrquad_analog`, at the same code; a 0.4 % smaller time step gives 0.05,
so the difference is where the time points fall.

The cold start bench ramps the supply from zero in 20 ns with no initial
condition, releases reset at the ramp's end and holds the pins as the
controller does through reset and the bias wait, with the ring clamped
(`bench/cold_start.py`). It judges the ring at band 0, fine 896 with the
vbn line forced to its level over the band 0 check, the last check of a
band search that finds no band at its search code, against N x 100 MHz at
N = 8, and the ring's error at the end of the 6144-cycle bias wait against
0.01 %. Before the mend the line charged through two nfet_01v8 switches of
10.8 Mohm at ss, -40 C, 1.71 V, and the ring ran 799.36 MHz over the check
(doc/failures/dco_bias_cold_start_line.rst).

The same run holds the DCO and cold start rows at two crossings of the
ranges that no sign-off corner holds. The ss crossing is process ss with
high resistance and capacitance at -40 C and 1.71 V, and the ff crossing is
process ff with low resistance and capacitance at 125 C and 1.71 V.

| Figure | Limit | ss crossing | ff crossing |
|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 214.2 | 451.9 |
| Band cover, high end (MHz) | at least 800 | 881.2 | 1265.8 |
| Band overlap (% of fine range) | at least 25 | 80.4 | 82.2 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 41.0 | 20.1 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 39.2 | 40.9 |
| Drift allowance (%) | at least 0 | 16.1 | 6.2 |
| Supply pushing (% per 100 mV) | | 4.47 | 0.00 |
| Ring at band 0, fine 896 over the band 0 check of a cold start (MHz) | at least 800 | 858.7 | 1234.6 |
| Ring's error at the end of the bias wait (%) | at most 0.01 | 0.0002 | 0.0000 |
| Ring within 0.01 % of its settled frequency after reset (us) | | 43.7 | 19.1 |

The crossings of passives against transistors have their own configuration,
`signoff/crossings.toml` (run by `make crossings`), with the dco, tdc,
DAC DNL and cold start benches at ss devices with low resistance and capacitance and at ff
devices with high resistance and capacitance, and the model bench at every
crossing, with the jitter rows at the two ff crossings, where the ring is
noisiest. Its figures come from the same `.ci/run`. The drift allowance at ss with low resistance and capacitance,
125 C, is missed (doc/failures/dco_drift_ss_low_rc.rst).

| Figure | Limit | ss, low RC, -40 C, 1.71 V | ss, low RC, 125 C, 1.71 V | ff, high RC, 27 C, 1.80 V | ff, high RC, -40 C, 1.89 V |
|---|---|---|---|---|---|
| Band cover, low end (MHz) | at most 500 | 420.5 | 430.5 | 162.3 | 143.2 |
| Band cover, high end (MHz) | at least 800 | 1000.3 | 989.7 | 1145.9 | 1174.4 |
| Band overlap (% of fine range) | at least 25 | 78.3 | 75.9 | 86.6 | 87.6 |
| Fine range (% of frequency) | | 24.9 | 23.8 | 94.3 | 123.0 |
| Band step (%) | | 5.3 | 5.7 | 11.2 | 11.5 |
| Lock code margin at 500 MHz (%) | at least 12.5 | 45.1 | 40.0 | 44.3 | 45.5 |
| Lock code margin at 800 MHz (%) | at least 12.5 | 39.7 | 39.8 | 46.2 | 41.2 |
| Drift at fixed codes (%) | | 9.3 | 9.4 | 11.6 | 10.9 |
| Supply pushing (% per 100 mV) | | 5.15 | 5.18 | -0.21 | -0.92 |
| Drift allowance (%) | at least 0 | 1.10 | -0.61, missed | 60.0 | 89.6 |
| TDC step (ps) | at most 45 | 33.78 | 35.67 | 23.61 | 21.23 |
| TDC threshold offset (ps) | -25 to 25 | -16.5 | 3.9 | -10.9 | -10.8 |
| DAC DNL, worst carry of bands 0 and 31 (LSB) | at most 0.5 | 0.110 | 0.201 | 0.024 | 0.025 |
| Integrated jitter, model (ps rms) | at most 14 | 4.42 | 4.10 | 12.58 | 12.62 |
| Bandwidth at the near-lock gains, model (MHz) | 3 to 6 | 12.78, missed | 10.44, missed | 3.80 | 4.42 |
| Peaking at the near-lock gains, model (dB) | at most 2 | 1.24 | 1.12 | 1.38 | 1.36 |
| Relock after a 0.2 % drift, model (us) | at most 1 | 0.579 | 0.519 | 0.659 | 0.649 |
| Loop gain G measured, worst seed, model (%) | -12 to 12 | -2.1 | +1.5 | +10.9 | +4.7 |
| First clock edge after a standby exit, model (us) | at most 1 | 0.740 | 0.710 | 0.910 | 0.950 |
| Ring at band 0, fine 896 over the band 0 check of a cold start (MHz) | at least 800 | 984.7 | 973.2 | 1094.0 | 1113.1 |
| Ring's error at the end of the bias wait (%) | at most 0.01 | 0.0000 | 0.0000 | 0.0001 | 0.0000 |
| Ring within 0.01 % of its settled frequency after reset (us) | | 34.4 | 19.2 | 30.7 | 29.8 |

The bench CPU time of the same run is given below, bench and simulators
together, as each bench prints it. The machine has 8 cores, and the same
decks took about 1.5 times the CPU there that they took in the clean-clone
run of 464f8d4 on another machine (the loop bench at tt 43.8 CPU minutes
against 30.2, the dco bench 7.8 against 4.9). Both configurations run side
by side, signoff with `-j 6` for agrquad and `-j 2` for the crossings, and
every simulator holds one of 8 machine-wide slots while it runs
(`bench/spice.py`), so no more than 8 simulator threads ran at once. The
sign-off of agrquad took 53 minutes of wall time (50 its rows, 2.8 its
faults), that of the crossings 65, and the whole `.ci/run` 67.7 minutes,
with 427 CPU minutes in all, against 45 minutes; the run of 464f8d4 took
42.6 minutes and about 295 CPU minutes on its machine. Nothing else ran on
the machine. The 45 minutes are missed on this machine and are listed in
`signoff/pending`. The logic bench's plant waits on one plain timer an event
and reads the controller's pins as bit strings, and each cocotb simulation
runs one BLAS thread. The longest bench run was the loop bench at ff_cold,
31 of its 150 minutes. The crossings' dco bench at ff with high R and C,
-40 C, took 26.2 of its 45 minutes, more than half, for 16.1 CPU minutes;
every other bench run took less than half of its time-out (the crossings'
model bench at ff with high R and C, -40 C, 17.8 of 40 minutes), by the
times of their run folders' files. Machines of one kind differ by more than
ten times.

| Bench (CPU minutes) | tt | ss_hot | ff_cold | ss crossing | ff crossing |
|---|---|---|---|---|---|
| dco | 7.8 | 7.7 | 14.5 | 10.7 | 8.2 |
| dco_step | 4.5 | 3.8 | 7.5 | | |
| tdc | 0.35 | 0.25 | 0.35 | | |
| quadrature, nominal run | 0.73 | 0.70 | 0.87 | | |
| quadrature, 30 samples at tt | 21.0 in all | | | | |
| loop | 43.8 | 39.7 | 53.0 | | |
| model | 16.1 | 14.7 | 20.7 | | |
| cold_start | 1.2 | 1.1 | 1.4 | 1.3 | 1.1 |
| logic (once, no corner) | 7.7 | | | | |
| faults: logic rerun, tdc reruns, model reruns | 8.2, 1.07 in all, 2.55 in all | | | | |

| Bench, crossings configuration (CPU minutes) | ss, low RC, -40 C | ss, low RC, 125 C | ff, high RC, 27 C | ff, high RC, -40 C |
|---|---|---|---|---|
| dco | 10.4 | 7.5 | 8.1 | 16.1 |
| dac_dnl | 1.3 | 0.47 | 0.50 | 2.5 |
| tdc | 0.30 | 0.25 | 0.33 | 0.40 |
| model | 16.3 | 13.8 | 15.6 | 23.5 |
| cold_start | 1.15 | 0.93 | 1.13 | 1.10 |

Every transient and operating-point deck runs on ngspice's KLU solver,
which took 0.6 to 0.7 of Sparse's CPU on the same decks; the `.noise`
decks keep Sparse, which KLU refuses. The loop bench's runs run side by
side, one ngspice thread each, and its pre-run and lag run start while it
searches for its carry. The transistor runs take 100 time steps a DCO
cycle, which moved the ring by 52 ppm against 200. The 64-code step up and
back runs once a corner, as the loop bench's lag run, which gives the
ring's time constant to the model and the DCO settling to the table. The
dco bench runs on `agrquad_ring`, the ring with every load it drives,
without the TDC, and splits its band runs over three ngspice sessions; it
stays over the 5 CPU minutes a corner of the plan at ff_cold and at three
crossings (doc/failures/dco_bench_cpu.rst). The logic bench runs each case
and each reset ordering as a simulation of its own, four side by side, and
the model bench keeps its block runs under the hash of the header, the
netlists and the bench and SPICE sources (`bench/memo.py`), so that the
model fault, which changes only the RTL, reruns its controller and its
model and reads the block runs back. The CPU items are listed in
`signoff/pending`. The model bench's two seeds each run a cold start and six
relocks in cocotb and the loop on their own gains, side by side. The
closed-loop deck holds 1081 MOSFETs (the loop
bench's own count through the hierarchy of `agrquad_analog`).

2 Sign-off
----------

The project needs `signoff`, the sign-off command of this design environment,
installed on the machine (`signoff help` describes it). CI runs
`signoff run signoff/agrquad.toml` whole. Only a last line of SIGNOFF PASS is
signed off. Until every row and part of the specification is built and met,
the run ends in SIGNOFF OPEN, and `signoff/pending` lists each open item with
its reason.

3 Getting started
-----------------

The tools come with the machine: ngspice 45 with XSPICE and d_cosim for
Icarus, Icarus Verilog 13, xschem 3.4, Yosys with read_slang, the SKY130 PDK
under `$PDK_ROOT`, and signoff. The Python packages are in `requirements.txt`
(NumPy, SciPy, pytest, cocotb, Matplotlib), installed by `.ci/run`.

Run the closed loop at the typical corner (netlists and logic are built first):

    make loop

Run the tests:

    make test

`make logic` runs the logic bench, the controller closed around the
phase-domain plant with its cases and the reset test. `python3 bench/relock.py
tt ss_hot ff_cold` runs the controller's standby relock around the same plant at
those entries of `tests/cases/logic_corners.json`, with 2 ps of phase walk and
2 ps of white noise, and the model bench calls its `run()` at its own corner.
`make crossings` runs the configuration of the crossings of passives against
transistors alone. `make bench BENCH=cold_start CORNER=ss_hot` runs the cold
start bench at one corner.
`make seeds` runs the model bench on eight noise draws of the plant at every
corner and crossing, two corners at a time, and writes their table to
`doc/model_seeds.rst` (generated by `bench/seeds_table.py`), which the
datasheet's section 8 includes; CI runs two draws a corner.

`.ci/run` installs what it needs, builds everything, runs `make test`, and runs
signoff on every configuration in `signoff/`. The Makefile and `.ci/run` take
`PDK=sky130A` and `PDK_ROOT=/opt/pdk` where the environment does not set
them.

4 Repository
------------

The repository keeps one folder for each kind of source.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one cell a file, netlisted by `make netlist` |
| `spice/` | `agrquad_analog.spice`, the cells joined with wire loads |
| `rtl/` | SystemVerilog controller `agrquad_ctrl` |
| `bench/` | Bench scripts, measurement code and the behavioural cells |
| `model/` | Quantised phase-domain loop model |
| `signoff/` | Configuration, the specification's limits and the pending list |
| `tests/` | pytest and cocotb tests, cases and planted faults |
| `doc/` | Datasheet, design review and design failure notes |
